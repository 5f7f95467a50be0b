# Start-up and lock logic

The logic is not written yet. This page holds the rules that it must keep, found in review
and in the behavioural runs, so that the RTL and its bench start from them.

## Sequence

RESET, then BIAS (50 cycles), DLL (rst, at most 200 cycles), BAND, PLL, TRIM and LOCKED. In
BAND the pump is off and vctrl is forced to vsearch while a 4-bit search finds the highest
band whose count stays below the target. In PLL the pump is on, and lock is declared when
`late` stays low and the cumulative feedback-minus-reference count holds for four windows.

## Rules from review

- **PFD release at pump-on.** The PFDs run free during BAND and wrap, and one can wrap a
  few cycles after the others. Released together, that PFD settles a whole cycle away from
  the others, and the loop holds a stable false lock with about 2.5 ns of static error
  (`docs/notes/pfd-wrap.md`, behavioural run). Each PFD therefore has its own reset
  (`pfd_rst1` to `pfd_rst4` on `ribspur_top`). The sequencer holds all four in reset through
  BAND and releases PFD k ahead of its own reference tap r_k, in tap order and T/4 apart,
  at a time when the sampled slave phases show feedback well away from that reference edge.
  Lock needs all four PFDs to agree; `lksamp` samples each PFD on the next master tap and
  raises `late` when any of them is still pulsing there.
- **Band count alignment.** The fine part of the count is read from the slave phases
  sampled at the window's reference edges, while the whole part starts when a level crosses
  into the feedback domain, later by the synchroniser and the clock tree. A feedback edge in
  that gap is counted by the fine part and missed by the whole part, so the count is one
  feedback cycle low (about 21 MHz at a 150-cycle window) and a band 20 MHz too high is
  accepted. The counter therefore counts on two opposite feedback phases, and the sampled
  slave phases choose the count that was stable at each window edge. The logic bench sweeps
  feedback phase and crossing delay, since RTL simulation has no such delay.
