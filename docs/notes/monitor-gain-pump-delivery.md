# Monitor: the gain still moves with the corner after the switched-capacitor reference

## What we saw

With the pump current from the switched-capacitor reference (`monitor-gain-reference.md`),
the monitor's gain over 16 cycles is 0.485, 0.302 and 0.687 mV/ps at tt, ss and ff (schematic,
`benches/monitor_gain.py`, branch wip-mon-gain), -38 % and +42 % about tt. The resistor-biased
pump gave 0.48, 0.29 and 0.73, -40 % and +52 %.

## Cause

The current is no longer the part that moves. With the monitor alone and clk running, the
reference leg carries 14.6 uA at tt and 15.5 uA at ss, and per volt of x it follows the MIM
(43.1 and 48.6 uS, the kit's cap high at ss being +11.5 %), so I/C is within a few percent at
both corners; the pump source's own current is 16.7 and 17.8 uA. What moves is the charge a
pump pulse delivers for each picosecond it lasts: against the 16 I dt / C of an ideal pump,
the gain is about 0.36 of it at tt and 0.24 at ss, and about 0.5 at ff if the ff current
follows the MIM as the others do (not measured).
A skew on f2 moves the end of PFD 2's up pulse, so the gain is the current through the four
NMOS switches at the end of a pulse of about 300 ps. The source and sink nodes start each
pulse from their clamp levels, and at ss the clamps and the switch chain have not handed the
current over by the time the pulse ends.

## Fix

Not made. Either the pump must deliver its full current before a pulse ends at every corner
(switch overdrive, idle levels nearer the in-pulse ones), or the logic must take the gain from
the same run, against one trim LSB, as V7 allows. The reference stays: it removes the
current's share of the spread and makes the remaining cause visible.
