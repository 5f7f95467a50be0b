# Bias: slow settling after enable

## What we saw

The first cut of `bias` put 0.8 pF on the VDD/2 reference node to filter the divider's
noise. In `benches/blocks/bias_ss.sp` (schematic, ss, 1.71 V, 125 C) the output currents
overshot to about 1.6 times their final value at start-up, fell back, and then crept up by
7 % over 600 ns. At 0.6 us after `en` rose, ib_cp was still 2 % low, which eats the whole
BIAS state of the start-up sequence (50 reference cycles).

## Cause

The reference divider is four 100 kohm `res_xhigh_po` segments, so vref sees about 100 kohm.
With 0.8 pF and the resistors' own poly capacitance the node settles with a time constant
near 150 ns, while the OTA loop and the mirrors settle in tens of nanoseconds. The creep was
vref, not the feedback loop (pbias showed no ringing).

## Fix

The capacitor is now 0.2 pF (10 x 10 um). With the final mirror sizes (see the note on
mismatch) the currents are within 1 % of their final value 0.28 us after `en` at tt,
0.39 us at ss and 0.21 us at ff, inside the BIAS state. The divider noise corner moves to about
8 MHz. That noise is 40 nV/rtHz on 0.9 V, or about 0.02 % rms of every output current up to
the corner, so it is small beside the mirrors' own noise.

## Overshoot

The start-up device pulls pbias down until the tail diode turns it off, and the OTA then
slews the 13 pF mirror gate node back with its 10 uA tail. The outputs overshoot to 2.5 to
3 times their final value for about 75 ns. We tried a weaker kick (L = 4 um), which only
delayed the start by 0.25 us, and a 20 uA tail, which pulled pbias down harder and raised
the overshoot to 4 times. Neither was kept. The consumers are idle during BIAS, so the
overshoot is a brief supply current pulse and nothing more.
