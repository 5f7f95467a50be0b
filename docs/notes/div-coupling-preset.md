# Preset charged the coupling capacitors

The first divider benches started the CML outputs with `.ic` at 1.8 and 1.4 V to break the
divider's symmetry. With AC-coupled lane buffers a 12 ns run judged from 6 ns then read 24 to
30 deg of quadrature error over six tt samples, where the same buffers started near their
running mean read 3 to 8 deg.

Cause: `.ic` holds the nodes during the operating point, so each coupling capacitor charged
to the preset level rather than to the running mean of its CML output, and the offset left
only with the bias time constant of a few ns (3.5 ns in the present buffer).

Fix: the benches start the outputs within 10 mV of their running mean (VDD - 0.32 and
VDD - 0.34 V for ip and in, VDD - 0.33 V for qp and qn), and judge the lanes from 12 ns, by
which time a nominal run reads under 0.01 deg. A loop bench that presets the divider should
do the same.
