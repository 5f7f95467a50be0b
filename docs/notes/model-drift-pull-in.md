# Lock wait: the pull-in reads as drift

## What we saw

The first cold-lock model opened its lock windows at pump on and judged drift from the count
at pump on. With the counts of `rtl/ribspur_pkg.sv` of that time (75-cycle windows, drift of
2 counts over 150 cycles), 29 of the 45 starts at tt, 25 at ss and 30 at ff tripped the drift
check in a band that was right (model, `benches/fit.py`, run folders `build/work/fit/CORNER`).
In the logic a drift steps the band, so these starts would have left a good band and spent a
retry.

## Cause

- After the PFDs are released, the first few cycles pull the feedback in by up to half a
  period. From 5 ns late the error is inside 1 ns after 10 cycles and inside 50 ps after
  136 (tt, no frequency error).
- That pull-in is a phase change of two or three quarter cycles. Judged from zero at pump
  on, it alone meets DRIFT_COUNTS at the second window.
- A start within about a quarter period of lock moves the count by one quarter or less and
  passes.

## Fix

The fix is in the logic. `rtl/seq.sv` now opens its first lock window PULL_IN_CYCLES (30)
after the release, and at the end of each window judges drift over the last DRIFT_CYCLES of
windows, from the second window on. The model follows it in `lock_wait` of
`model/coldlock.py`, which opens the windows where the RTL opens them and reads the count and
`late` at the cycles where the sequencer reads them.

With the block figures of `docs/model.md` (model; tt from `benches/loop.py model` in
`build/work/model/tt`, ss and ff from the logged block figures of `build/work/fit/CORNER`),
none of the 45 starts trips the drift check or the pairing-fault rule at any corner, and
every one locks at the fourth window. The test `test_lock_wait_pull_in_is_not_drift` holds a
start 3 ns late to that.

A wrong band must still drift fast enough to be caught. Over two 75-cycle windows the check
needs a VCO error of 10.7 MHz, and a slower drift is left to the timeout (`docs/model.md`).
