# Multiplicity hides the mismatch of a mirror

We first built the phase buffer's mirror as `m=64` copies of the diode's own 0.42 um
device, which matched the diode's current ratio exactly at every corner. The kit's FET
subcircuit draws its threshold mismatch once per instance and scales it by
`1/sqrt(l*w*mult)`, where `mult` is a subcircuit parameter that `m=` does not set. A mirror
written with `m=64` therefore takes the mismatch of a single 0.42 x 0.5 um device, about
20 mV, and all 64 copies move together. In a mismatch run that reads as a 10 % spread of the
buffers' currents, several times what the layout would have.

A single wide device takes the mismatch of its whole area. Its ratio to a narrow diode moves
with the corner, though: 0.42 um against 27 um changed by ±20 % from ss to ff, because the
narrow device's threshold follows the corner differently. A finger count (`nf`) did not help
with 0.5 um fingers.

Fix: no `m=` on any device whose mismatch matters (mirrors and starving devices of the lines
and buffers); the buffer's diode is 1 um wide, where the ratio to a wide mirror holds within
±4 % over corners. `m=` stays on the trim switches, whose mismatch only changes a unit's
series resistance.
