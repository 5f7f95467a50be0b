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
| ten cycles | tt | × 0.674 | 37.08 % | 17.92 % | 16.92 % |
| ten cycles | ss | × 0.784 | 24.41 % | 11.47 % | 11.51 % |
| ten cycles | ff | × 0.717 | 31.75 % | 15.32 % | 15.58 % |

The settling run agrees. The whole deck's ten cycles do not: the run's error hardly moves in
the first cycle (133 ps to 133 ps at tt, the model 130 ps) and its correction comes about a
cycle late. The pump node rises about 8 mV after the first 130 ps up pulse where the model's
0.91 pF takes about 35 mV. Two causes were ruled out and one found to fit:

1. The pump's charge. One PFD with its pump branch, monitor and lock sampler, out held at
   0.9 V (tt): 130 ps of skew gives 32.0 fC (32.5 ideal), 1 ns gives 238 fC (250).
2. The VCO's gain and its load on vctrl, from the same ten cycles: Kvco 70.4 MHz/V from the
   feedback periods against vctrl (model 71.8), and the charge through R2 over vctrl's rise
   1.24 to 1.26 pF (model 1.30).
3. The pump node's capacitance fitted to the tt ten cycles: 3.9 pF, against 0.56 pF from the
   AC run of the idle pump, brings the bandwidth gap to 1.4 % and the whole gap to 2.1 %.

So the pump node in the whole deck holds about four times the charge that the idle pump's AC
capacitance gives. The settling run, with the same `ribspur_loop`, does not show it. Why
the whole deck does is not found yet; `model_agreement` stays in `signoff/pending` with these
figures until it is.
