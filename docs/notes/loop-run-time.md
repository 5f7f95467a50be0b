# Loop bench: run time of the whole transistor deck

## What we saw

With the first cut of every block (about 900 MOSFETs with the lane loads), the whole deck ran
at 5.9 s of CPU a simulated nanosecond at tt (schematic, 80 ns run, trap, steps of at most
6.25 ps, seven other simulations on the machine). About 4 Newton iterations a step and about
9 ms an iteration, three quarters of it in device evaluation. At that rate the 370 ns that
lock needs would take over 36 minutes.

## Cause

Model evaluation of each BSIM4 device dominates, and the step is held at 6.25 ps by the
3.2 GHz VCO, so the cost goes with the device count times the simulated time. KLU,
`bypass=1` and looser tolerances (reltol up to 3e-3, abstol, vntol) changed the run time by
less than 10 % on an 8 ns slice of the same deck.

## Fix

- The PFD went from 46 to 24 devices, the lock sampler from 26 to 13 and the monitor from
  180 to 68, with their bench figures kept (`docs/notes/pump-design.md`).
- The filter's big capacitor is preset below the lock voltage by the amount that cancels the
  slow tail of the type-II response (`model/settle.py`), so the skews settle in about 130 ns
  and the run stops at 380 ns.
