# Lane buffer skew

The lane buffer went through five forms before the present one. With the sine-driven deck of
the time (divider, four buffers and lane loads, no TSPC) at tt and six or more mismatch
samples, the per-lane delay spread (CML crossing to lane edge) and the worst quadrature error
were:

| form | delay spread rms | worst quad |
|---|---|---|
| self-biased inverter on each side, cross-coupled | 2.7 ps | 5.5 deg |
| complementary self-biased amplifier (both pairs, tails from one output) | 3.0 ps | 6.4 deg |
| complementary pair with output common-mode tails | 6.2 ps | 9.6 deg |
| self-biased inverter on one side only (8/16) | 1.5 ps | 2.6 deg |
| self-biased inverters on both sides, interpolated at e (present) | 0.79 ps | 1.55 deg |

Causes: the CML edges at the buffer inputs are slow, about 5 mV/ps on each side, so any
threshold or pair offset of a few mV is a picosecond; the amplifiers that steer a tail
current have slow outputs at a few hundred uA, which hands the error to the next inverter;
cross-coupling the two self-biased sides makes their feedback loops fight over one duty
cycle; and one side alone carries the divider's single-ended asymmetry, which reached 1.5
to 3 deg of its own against 0.3 to 1.2 deg for the differential crossings.

Fix: each side keeps its own feedback, and the two are joined only at the interpolator, which
averages the inp and inn crossings. Widening the input PMOS from 10 to 16 um, the largest
share in a sum of each device's skew sensitivity times its threshold spread, then cut that
sum by 13 % for 3 % more current. The residual spread still misses the 2 deg limit in one
ss sample (div-design.md).

## Lower power, same spread

The buffer above took 3.0 mW a lane at tt, 1.3 mW of it in the lane load, against a budget of
2.5 mW. We looked for a form that keeps its spread at about 2.3 mW a lane at ss. Each form
below was first judged at ss, schematic, on the nominal divider outputs of the div bench
played back into copies of the buffer, each with a 10 mV offset on one gate; the spread is
the sum of each device's delay change times the kit's threshold spread for its size. For the
old form this sum (0.757 ps) agreed with 24 mismatch copies (0.753 ps).

| form | spread (ps) | mW a lane, ss | duty |
|---|---|---|---|
| old form | 0.757 | 2.76 | 0.50 |
| input inverters at L = 0.3 um | 1.19 | 2.64 | 0.45 |
| smaller output taper (6/12, 14/30), 400 fF coupling | 0.752 | 2.53 | 0.50 |
| the same with the later stages ratioed for the rising edge | 0.680 | 2.53 | 0.58 |
| three stages after the inputs, ratioed | 0.674 | 2.30 | 0.59 |
| the same with the d side's turnover AC-coupled and self-biased | 0.573 | 2.37 | 0.59 |
| the same, smaller (4/14, 6/12 inputs, 4/4 halves, 14/28 output) | 0.627 | 2.29 | 0.57 |
| present form (div-design.md) | 0.538 | 2.32 | 0.63 |

- Longer input devices made the first stage slower, so every later stage saw a slower edge
  and the sum rose by half.
- The quadrature row times rising lane edges only. Sizing each device for the edge on the
  rising path, and keeping the other device of each inverter small, takes current out of the
  off edge and moves the duty cycle above one half.
- The d side's turnover, AC-coupled and self-biased, no longer reads the trip point of the
  first inverter on that side, which was the largest single term.

The playback misses what the divider's own mismatch does to the single-ended edges. The
buffer reads one rising and one falling CML edge, and over the ten ss samples of a sign-off
run of the old form the rising edges' crossings moved by about 1.1 ps rms against 0.45 ps
for the falling ones. The smaller three-stage form, with its two inputs weighted one half
each, read 2.23 deg in one of the ten ss samples of its own sign-off run. Moving two thirds
of the interpolator's weight onto the falling edge of inn (NMOS halves 6 and 3 um) brought
that sample to 2.05 deg, and widening the devices on the rising path (a side 6/18, c side
8/10) and trimming the off-edge ones (interpolator PMOS 3 um, output NMOS 12 um) to 1.86 deg.
The present form's two inputs now move the lane by 0.31 and 0.69 of their own shift, and 5 %
more input swing moves it by -1.1 ps (the old form: -1.85 ps).
These last steps were judged on the sign-off run's own samples, so the margin they show there
is larger than on other draws. Over hand-run seeds 1 to 10 at ss, with the divider at
1.44 mA, the present form read a mean of 1.53 deg and a worst of 3.43 (two samples over
2 deg), the form with equal weights 1.71 and 3.66 (three over) and the old form 1.70 and
2.88 (three over). The worst of these seeds is set by the divider (`div-clock-imbalance.md`).
