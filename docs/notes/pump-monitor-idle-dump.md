# Monitor: idle source and sink nodes dumped charge into pn

## What we saw

Without a pulse on its bus, the source ran its node to VDD and the sink to ground. With the
four PFDs running and no skew (tt, schematic, `pump_monitor.sp`), vmon fell 20 to 31 mV a
reference cycle; a single event pair took 2 to 3 fC from `pn`.

## Cause

At each pulse the source node and the bus behind it (about 4 fF) fall from near VDD to `pn`
and the sink side rises from ground, and both dump that charge into `pn`. The two sides were
far from equal. Chopping cancels the mean, but the cap runs out of range, and the charge that
`pn` carries from cap A to cap B at the swap grows with the drift.

## Fix

Clamp transistors take the idle current: a PMOS from the source node to ground with its gate
at 0.14 VDD and an NMOS from VDD to the sink node with its gate at 0.53 VDD, both from the
reset ladder. They hold the idle nodes near 1.2 V and 0.15 V, about equally far from the
levels they take during a pulse, and hand the current to the bus as it conducts (the source
clamp is down to 2 uA by the end of a 300 ps pulse). One event pair now moves 0.14 fC, and
the drift is -0.5 to -1 mV a cycle at tt and -4 mV a cycle at ss.
