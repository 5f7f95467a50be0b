# PFD: upb and dn apart after the cut to 24 devices

## What we saw

The 24-device PFD takes `upb` from the ref flop through two inverters and `dn` from the fb
flop's state node through one. With equal flops and hand sizes (tt, ss, ff, schematic,
`benches/cp.py` loads), `upb` fell 84 ps after `dn` rose at tt. The first reset NOR, with
0.5 um gates, also stretched the pulse to 646 ps at tt. After shrinking the fb flop's output
pair by hand, the leading edges met within 4 ps but the trailing edges were +12 ps at ss and
-13 ps at ff.

## Cause

`upb` has one inverter more than `dn`, so the fb side must lose that delay somewhere else.
A weak pull-up on `dnb` driving the large `dn` inverter gives a slow edge, and how long the
inverter takes to switch on a slow edge depends on its threshold against VDD, which moves
between ss (1.71 V, 125 C) and ff (1.89 V, -40 C).

## Fix

The reset NOR is minimum length (pulse 223 to 401 ps). The ten widths of the three output
inverters and the two flop output pairs were fitted together: finite-difference sensitivities
of the six skews (leading and trailing, tt, ss, ff) to each width, then damped least-squares
steps. The worst skew is now 1.6 ps (tt), 2.2 ps (ss) and 1.4 ps (ff). Every size moves tt
between ss and ff, so the last 2 ps between tt and the other two corners is left. The fit
holds only for the present loads: without the wire estimates, or with twice them, the skew at
tt is -8.0 and +11.1 ps.
