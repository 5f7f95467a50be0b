# Monitor bench: first pulse of an unselected PFD after a short reset

## What we saw

With `rst` released at 6 ns, before PFDs 3 and 4 had pulsed (tt, schematic,
`pump_monitor.sp`, pair (2, 1)), vmon fell 19 mV during the first pulse of PFD 3 and the
result at zero skew was -4.5 mV.

## Cause

The input switches of the unselected PFDs still join `pn` to their x nodes, which float with
the idle half of the tree. Until each has pulsed once, those nodes hold whatever the start of
the run gave them, and the first pulse shares that charge with the cap. Afterwards they stay
within tens of millivolts of `pn` and each pulse moves little, the same in both halves.

## Fix

The bench holds `rst` until 16 ns, so that every PFD pulses at least once in reset, and
changes `rst`, `swap` and `strobe` on the edge of r3, between the pulses of the pair. The logic
must do the same (`pump-monitor.md`, Timing).
