# Monitor: NMOS switches could not pass the source current at VDD/2

## What we saw

In the 68-device monitor every switch between the PMOS source and `pn` is an NMOS (input
switch, two tree levels, chopper). With the caps reset to VDD/2, one 300 ps pulse on `up1`
moved no charge from the source (tt, schematic, monitor alone): the source node stayed at
1.22 V and its clamp carried 10 of the 15 uA through the pulse.

## Cause

The source current flows up the chain from `pn`, so each NMOS has its source at `pn` or
above. At 0.9 V, with body effect, the gate overdrive of the upper switches was under 0.15 V,
and four in series could carry only a few uA before the clamp took the current.

## Fix

The caps, and so `pn`, sit at 0.28 VDD (a tap of the reset ladder), which leaves 0.5 V or more
of overdrive. The comparator has a PMOS input pair for that common mode; its strobe needs an
inverter. The same pulse now pulls the source node down to 1.03 V by its end, when the clamp carries
2 of the 15 uA; a pulse 10 ps longer adds charge at 12.4 uA.
