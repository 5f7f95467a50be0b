# Logic bench plant: the pump at the end of its swing

## What we saw

On this machine the logic bench failed two of its 19 cases, `frequency_step` and
`wrong_band_retry`, at the landed commit and at 259dc2f alike (`benches/logic.py --case
frequency_step --case wrong_band_retry`, and `signoff sim signoff/ribspur.toml logic` on a
clean clone of 13a9621: `logic_bench` missed, 2 failures). The clean-clone CI of that commit
had printed 0 failures. Both cases push the VCO beyond its band's reach and expect the logic
to see the loss of lock and search again; here the logic stayed LOCKED in the same band with
a steady PFD error of -2.53 ns.

## Cause

A trace of the plant (`model/plant.py`, one line a cycle) showed vctrl held on the low end of
the pump's swing (0.2 V) with the pump still on. The plant stops the pump when vctrl is at
an end and the error pushes further into it, but judged "at" with an exact `vctrl <= 0.2`.
The clamp sets vctrl to the end through the filter's modes (`ZLoop.reset`, an
eigenvector round trip), which returns it within rounding, above or below the end depending
on the last bits of the eigenvectors. Above, the pump stayed on; each cycle its
proportional kick through R pulled the VCO back for the length of the pulse, the clamp reset
the filter, and the loop sat at the pulse width where that kick cancels the VCO's 51 MHz
offset. `late` is not raised for a feedback 2.5 ns early (it needs 7.5 ns), and the count
does not drift, so the logic saw lock. Whether a run passed hung on those last bits. Why the
CI run's bits fell the other way was not found; it was not rerun.

## Fix

The plant judges an end with a tolerance of 1 uV (`SWING_TOLERANCE`). With it both cases
pass (`benches/logic.py --case frequency_step --case wrong_band_retry`, 0 failures).
Tests in `tests/test_model.py` put the plant on each end through its own clamp and check
that the error then moves by the VCO's offset alone, and that the pump still acts when it
pushes back from an end or sits 1 mV inside it; the low-end test fails on the old plant.
