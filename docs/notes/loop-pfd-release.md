# Loop bench: PFD 4 started a cycle away

## What we saw

The first whole-deck run at tt (schematic, `benches/loop.py` with an 80 ns stop) released the
four PFD resets at times computed from an even T/4 spacing of the master taps. PFDs 1 to 3
saw their reference edge first and pulsed up for about 1.7 ns. PFD 4's reference edge r4
came 0.24 ns before its release, so the PFD saw f4 first and pulsed dn for 7.8 ns until the
next r4. vctrl fell from 1.05 V to 0.3 V within 10 ns and the VCO slowed by 2 %.

## Cause

The master taps were not T/4 apart in that run: the line's control was a guess, so the line
was about 0.5 ns short, and the release of PFD 4 landed after r4. A PFD released between
its two edges takes the later one as the first, which is the wrong-cycle state of review case
S1.

## Fix

The pre-run now reads each tap's own delay behind its input edge (reference to r_k and
feedback to f_k) and releases PFD k 1.5 ns ahead of its own reference edge. The DLL control
comes from `benches/dll.py` `locked_vdl` at the corner. The sequencer will need the same rule
(see `pfd-wrap.md`).
