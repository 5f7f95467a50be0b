# Loop: why the transistor loop reads slower than the model, and the filter's R

## What we saw

The loop bench fits the model to each transistor run (`model/agreement.py`) and prints the
fitted loop's bandwidth (`loop-bandwidth-rows.md`). With the pump of five-finger bias legs,
the enable on the switches alone and the force buffer (R = 6.6 kohm), the three runs of
`signoff sim signoff/ribspur.toml loop --corner CORNER` (schematic, this note's parent commit
with R = 6.6 kohm, run folders `build/signoff/loop0_*`) read:

| figure | tt | ss | ff |
|---|---|---|---|
| model bandwidth (MHz) | 3.815 | 3.605 | 3.981 |
| settling run: fitted pump current, series R (x model) | 0.868, 1.110 | 0.859, 1.113 | 0.942, 1.026 |
| settling run: fitted bandwidth (MHz) | 3.662 | 3.422 | 3.824 |
| ten cycles: fitted pump current (x model) | 0.885 | 0.884 | 0.958 |
| ten cycles: fitted bandwidth (MHz) | 3.295 | 3.138 | 3.783 |
| model_agreement (%) | 13.62 | 12.96 | 4.97 |

All three locked. The ten cycles at tt and ss and the settling run at ss sat under 3.4 MHz.

## Where the gain goes

The model takes Icp from `pump_gain.measure_gain`, the charge a cycle against a common skew of
-20 to +20 ps through bias, four PFDs and `cp4` (`model-pump-gain.md`). To see what the pump
gives inside the loop, `benches/loop_charge.py` reads the settling run's waveforms: the charge
of each reference cycle as the sum of C dV over the filter's nodes, against the sum of the
four PFDs' tap skews (tests in `tests/test_loop_charge.py`). On the runs above:

| figure | tt | ss | ff |
|---|---|---|---|
| model's Icp (uA) | 1010 | 808 | 1262 |
| in the loop, small skews (fit from 230 ns, under 60 ps a PFD) (uA) | 1021 | 757 | 1305 |
| in the loop, first whole cycle, about 1.15 ns a PFD (uA) | 899 | 786 | 1186 |
| in the loop, cycles of 0.4 to 1.0 ns a PFD (uA) | 919 to 1032 | 702 to 828 | 1195 to 1284 |

- The pump's small-skew gain in the loop is the model's to within 1 % at tt and 3 % at ff; at
  ss it reads 6 % low, on skews of only 10 to 40 ps and an offset of -9 fC a cycle.
- During the pull-in, with about a nanosecond of skew a PFD, each cycle delivers 10 to 13 %
  less charge a picosecond at tt and 2 to 13 % less at ff; at ss 13 to 25 % less, and still
  17 % less at 116 ps a PFD. One-sided events for tens of cycles move the pump's decoupled
  bias gates (`pump-cp4-bias-kick.md`, `model-pump-gain.md`), and the long pulses move the
  pump node by up to a few hundred millivolts. The linear model fitted to the whole settling
  run takes that as a lower pump current and a larger R.
- The ten cycles start 133 to 140 ps out, from a pump that was idle until `pump_en`, and the
  PFDs are released one after another. The first whole cycle delivers 103 fC for 534 ps of
  summed skew at tt (0.77 of the model's Icp), the next ones 0.95 to 1.06. The whole deck's
  VCO reads about 68.5 MHz/V over those cycles (feedback period against the cycle's mean vctrl,
  hand reading of the tt run) against the VCO bench's 71.85. Ten compares of such a start fit
  a gain 4 to 12 % under the model's.

So the model's small-signal loop stands, and both runs read lower because they begin with the
pump's start-up and pull-in. A loop whose fitted bandwidth must stay at 3.4 MHz or more has to
be centred above the model's 3.6 to 4.0 MHz.

## Fix

The proportional resistor of `lpf` goes from 2 x 13.1 um to 2 x 14.8 um of `res_high_po_1p41`
(R from 6.6 to 7.4 kohm at tt). The loop's bandwidth rises about 1.15 times, its peaking falls,
and the model's bandwidth stays under 5 MHz at ff. The filter fault's patch halves the new R.

## Runs after the fix

See the table in `doc/design_review.rst` (V13) and the README (Closed loop): the same three
`signoff sim` runs of the loop and model benches at tt, ss and ff on the commit that adds this
note (run folders `build/signoff/loop1_*` and `build/signoff/model1_*`).
