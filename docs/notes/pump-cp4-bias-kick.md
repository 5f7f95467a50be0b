# Pump: switching sources kick the shared bias

## What we saw

With smaller branch devices the current still peaked at only 160 uA inside a 350 ps pulse
(tt, schematic, pulses from a 200 ohm source). `pb` rose 80 mV when an up switch closed and
`nb` fell 65 mV when a dn switch closed, and both took several nanoseconds to recover.

## Cause

Closing the switch moves the source transistor's source by about 0.35 V, and its Cgs couples
that step onto the shared gate. The bias diodes carry 25 uA, so the gate lines are a few
kilohms with a picofarad of gates on them.

## Fix

1.8 pF MIM capacitors on the four bias nodes: two on `nb` and `pb`, one on `ib` and `pcas`,
each to the rail its transistors' sources sit on. The current at the end of a 350 ps pulse
rose to 232 to 240 uA at every corner. The kick that remains is a few mV and has the opposite
sign at switch-off, so its net charge per pulse is small.
