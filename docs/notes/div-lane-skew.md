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
