# m= multiples carry one mismatch draw

With its tails written as 24 copies (m=24) of a 4 um device and its clock switches as four
copies of 8 um, the divider alone gave up to 1.09 deg of quadrature error over ten tt
samples (sine-driven, 0.4 V a side, gate loads on the outputs).

Cause: the kit's MOSFET is a subcircuit whose threshold offset is drawn once per instance and
scaled by 1/sqrt(l w mult). A multiplier on the instance copies that one draw to every copy,
and `mult` stays 1, so an m=24 tail matches like a single 4 um device instead of a 96 um one.

Fix: every matching-critical device is one wide device (tails now 128 um, clock switches
32 um). With nothing else changed the worst of the same ten samples fell to 0.57 deg.
`lane_load` had the same fault as seven m= inverters, which would move the whole 210 fF load
together; it is now one 56 um and one 112 um device.
