# PFD: upb and dn edges apart at the pump

## What we saw

With hand sizes (first inverter 2 um / 1 um, drivers 6 um / 3 um, gate 1 um / 2 um) and the
top level's loads, `upb` fell 6.7 ps after `dn` rose at tt, and at ss the trailing edges
were 6.4 ps apart (tt, ss, ff schematic, `benches/cp.py`). Scaling the first inverter moved
both edges together but left a 7.6 ps spread between ss and ff at the trailing edge.

## Cause

`upb` comes from two inverters and `dn` from an always-on gate and one inverter. At the
trailing edge `upb` rises through an NMOS then a PMOS, `dn` falls through the gate then an
NMOS, so the two paths weigh PMOS and NMOS differently, and the ss corner (125 C) slows the
NMOS more. The loads differ too: `dn` carries the pump's NMOS switch, the monitor and
`lksamp`, `upb` only the PMOS switch.

## Fix

The three inverters and the gate of each side were sized together: three Gauss-Newton steps
on the six skews (leading and trailing, tt, ss, ff) from the PFD bench of `benches/cp.py`,
each step a linear fit to 20 % changes and a least-worst solution within 30 % of the last
sizes. The first inverter is skewed (4.3 um / 0.86 um), the `upb` driver is 11.4 / 3.3 um
and the `dn` driver 7.4 / 2.06 um. The worst skew is now 0.9 ps (tt), 1.3 ps (ss) and
0.5 ps (ff). The fit holds only for these loads: without the wire estimates, or with twice
them, the trailing skew at tt is +5.3 and -6.1 ps. The sizes must be fitted again when the
PFD-to-pump routes are drawn.

## Later

The 24-device PFD replaced this one and was fitted the same way (`pump-pfd-lean-skew.md`).
