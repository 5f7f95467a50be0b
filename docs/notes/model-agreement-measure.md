# Model agreement: a measure that sees the loop, and the ten cycles it fails

## What we saw

`step_error_pct` was the largest gap between the run's mean PFD error and the model's, as a
share of the first error. Model against model on the tt values, from the settling run's
1.08 ns step with its preset of C, a loop with R × 0.7 (2.52 MHz, outside 3 to 5 MHz) stayed
17.6 % from the model, R × 1.4 18.5 %, Icp × 0.8 13.6 % and Kvco × 0.7 18.3 %. A loop 30 %
off in bandwidth passed the 20 % limit. The preset of C shapes the step so that most of the
gap hides in a few cycles.

## Fix

`model/agreement.py` fits the model to a run and compares the fitted loops:

- The model runs from the run's own state at its first compare: the mean error, the pump
  node, the series capacitor and vctrl (its mean over 1 ns either side, through the VCO's
  ripple), the VCO's frequency offset, and each PFD's charge time read from its master tap.
- Two factors are fitted by least squares to the run's error sequence, one on the pump
  current (loop gain) and one on the series resistor (damping), and the same two to the
  model's own sequence. The bandwidth gap is the fitted loops' bandwidths apart, from the
  python-control loop; the damping gap is zeta = R/2 sqrt(Icp Kvco C / N) apart.
- The ten cycles are too short to tell damping from gain: a fit of both on the tt run went
  to R × 5.6. There the resistor factor stays 1 and only the gain is fitted.
- The figure is the largest of the bandwidth gap, the damping gap and the old whole-run gap.

`tests/test_agreement.py` holds the known answers: the model against itself reads under
0.5 %; R × 0.7, R × 1.4, Icp × 0.8 and Kvco × 0.7 each read over 20 %, the fit finds R × 0.7
within 0.02, a loop 5 % low in gain passes, and a ten-cycle run 30 % low in gain fails.

The loads on the filter's ends now come from the corner's own AC run (`fit.filter_loads`:
the idle pump's output and the VCO's control input at the lock point, plus `cw_cp_out` and
`cw_vctrl`) in place of the tt figures of the lpf budget.

## Result

Read again from the waveforms of the clean-clone CI run of 6e72dc4 (schematic) with this
bench code (`benches/loop.py` analysis functions on `settle_main.txt` and `locked_main.txt`):

| run | corner | fitted pump current | bandwidth gap | damping gap | whole gap |
|---|---|---|---|---|---|
| settling | tt | × 0.876 (R × 1.061) | 8.25 % | 0.73 % | 7.64 % |
| settling | ss | × 0.822 (R × 1.139) | 7.23 % | 3.30 % | 6.61 % |
| settling | ff | × 0.934 (R × 0.998) | 7.97 % | 3.52 % | 6.91 % |
| ten cycles from the first compare | tt | × 0.674 | 37.08 % | 17.92 % | 16.92 % |
| ten cycles from the first compare | ss | × 0.784 | 24.41 % | 11.47 % | 11.51 % |
| ten cycles from the first compare | ff | × 0.717 | 31.75 % | 15.32 % | 15.58 % |
| ten cycles from the second compare | tt | × 0.813 | 21.85 % | 9.81 % | 9.59 % |
| ten cycles from the second compare | ss | × 0.878 | 13.72 % | 6.29 % | 6.66 % |
| ten cycles from the second compare | ff | × 0.864 | 15.81 % | 7.05 % | 6.56 % |

The settling run agrees. In the ten cycles the error hardly moves in the first cycle (133 ps
to 133 ps at tt, the model 130 ps). The charge into the filter, from the pump node's rise and
the currents through R and R2 in the tt run, is 56 fC in the first cycle and 122 fC in the
second, against about 133 fC for four 133 ps pulses. The pump's four branches sit idle while
the PFDs are held in reset before the release, and their first events come short while the
branches' inner nodes recover (`pump-cp4-dynamics.md`). The bench therefore holds the model
to the ten cycles from the second compare.

From there the transistor loop still corrects more slowly than the model: its fitted pump
current is 0.81 to 0.88 of the model's in the ten cycles and 0.82 to 0.93 in the settling
runs, and tt misses the 20 % limit by 1.85 %. What was tried, all at tt:

1. The pump's charge per event, one PFD with its pump branch, monitor and lock sampler, out
   held at 0.9 V: 130 ps of skew gives 32.0 fC (32.5 ideal), 400 ps 95.8 fC, 1 ns 238 fC.
   One branch alone gives 249.7 uA up and 250.1 uA dn at 0.9 V, a quarter of Icp.
2. The VCO's gain and its load, from the same ten cycles: Kvco 70.4 MHz/V from the feedback
   periods against vctrl (model 71.8), and the charge through R2 over vctrl's rise 1.24 to
   1.26 pF (model 1.30 pF).
3. The pump node's load with all four PFDs running in lock and out ramped 20 mV up and down:
   0.78 pF, against 0.54 pF from the AC run of the idle pump, so the switched inner nodes add
   little. The same pump deck puts the centroid of each event's charge 0.9 to 1.0 ns after
   the reference edge; moving the model's charge times that much later brings tt from
   21.85 % only to 20.51 %.

The cause is not found. In the clean-clone CI run of commit 1352d57, with the PFDs released
by the RTL, the loop bench read the settling runs at 6.53/6.65/6.39 % (bandwidth gap, the
largest of the three) and the ten cycles from the second compare at 19.00/11.65/12.82 % at
tt/ss/ff (fitted pump current × 0.839/0.896 and × 0.89 at ff), so `model_agreement` was met
there, with 1 % to spare at tt. That run's loop decks ran at `xtrtol=3` and its ten cycles
at tt and ff started out of lock. With the decks back at `xtrtol=7`, the clean-clone CI run
of commit 7936860 read the settling runs at 7.17/6.65/6.34 % (the largest of the three gaps)
and the ten cycles at 18.89/11.40/12.74 %, with every run locked: met, with 1.1 % to spare
at tt.
