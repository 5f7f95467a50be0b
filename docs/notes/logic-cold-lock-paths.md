# Cold lock over every path of the sequencer

## What was wrong

`cold_lock()` counted one schedule: the band search, one wrong band caught at the first drift
judgement, the slowest right-band lock and the trim. It gave 15.69 us at every corner and did
not move with the pump current. The sequencer can take longer paths. A wrong band that drifts
too slowly for the drift check is left at the timeout, a target below band 1 adds band 0's
own probe, and the timeout may keep the band and try again. With the old counts (DLL_CYCLES
200, PLL_TIMEOUT_CYCLES 500, BAND_RETRIES 2, PAIRING_RETRIES 3 at any window) the new
`cold_lock()` puts the longest path that the counts allow at 2930 cycles (29.3 us): band 0's
probe, three pairing re-releases and two timeouts ahead of the lock. That path and every
other one with two timeouts passes the specification's 20 us.

## How the bound is made now

`cold_lock()` builds every path from the release of rst_n to LOCKED in reference cycles:

- a right band, with and without band 0's probe, locking at the slowest of the 45 starts that
  the search can leave (lock counts from its declaration or from settling within 50 ps,
  whichever is later)
- every sequence of steps that the counts allow, spelt out from them alone: up to
  PAIRING_RETRIES re-releases, then up to BAND_RETRIES band steps, each a drift at its first
  judgement, `late` held at the last window before the timeout, or the timeout, then the
  right-band lock, all with band 0's probe
- wrong bands followed through a mirror of the sequencer (`follow`) on the corner's VCO band
  curves: the target lies beyond the middle band's reach by 1/8, 1/4 or 1/2 of the band step
  at either end of the pump's swing, which is where the pump's current falls to half of Icp
  on its output curve, so a drift from about 2 MHz to 9 MHz is followed. Every judgement,
  pairing re-release, band step and retry is taken as the RTL takes it, and the attempt after
  a band step is tried at three feedback phases.

Paths that end in PLL_FAIL, and wrong bands declared locked that never settle, bound no path.
They are counted in the model bench's log and printed as `wrong_band_failed` and
`wrong_band_unsettled`. The bench logs the worst path's name and steps, and every path.

A count is now taken six cycles after its window closes rather than five. The logic bench
showed one band search a cycle longer than the old model, because the echo through the
feedback flops depends on the feedback's phase.

## What changed in the RTL

| count or rule | was | is | why |
|---|---|---|---|
| DLL_CYCLES | 200 | 100 | the DLL locks in 0.19 to 0.64 us at the corners |
| PLL_TIMEOUT_CYCLES | 500 | 342 | right after the fourth window's judgement, where every right-band start locks |
| BAND_RETRIES | 2 | 1 | two timeouts cannot fit, and a second wrong band needs the VCO to move by two bands after the search |
| PAIRING_RETRIES | 3, per band | 1, over the whole lock | a re-release by the same rule clears a PFD that took the wrong edge |
| pairing fault | any window | only ahead of the first drift judgement | later, `late` held is a band that cannot reach the target, and re-releasing it only adds time |
| relock | acts at the loss event only | also when set while the loss is held | see `docs/logic.md` |

The drift check and the lock windows are unchanged: DRIFT_COUNTS over DRIFT_CYCLES, and
LOCK_WINDOWS holding windows of LOCK_WINDOW_CYCLES.

## Paths with the new counts

From `signoff sim signoff/ribspur.toml model --corner tt` (schematic, this change). The ss
and ff figures are `cold_lock()` of this change on the blocks of the clean-clone CI run of
commit 6e72dc4 at those corners (its logged block figures and its run folders' VCO and pump
sweeps). No new simulation was made for them.

| path | cycles | tt | ss | ff |
|---|---|---|---|---|
| right band | 1273 | 12.73 us | 12.73 us | 12.73 us |
| right band, band 0 probed | 1449 | 14.49 us | 14.49 us | 14.49 us |
| one drift step, band 0 probed | 1651 | 16.51 us | 16.51 us | 16.51 us |
| one timeout step, band 0 probed | 1803 | 18.03 us | 18.03 us | 18.03 us |
| a pairing re-release and a timeout step, band 0 probed (worst) | 1922 | 19.22 us | 19.22 us | 19.22 us |
| worst wrong band followed through the sequencer | | 18.03 us | 16.95 us | 18.01 us |

The slowest right-band start locks at window 4 (338 cycles after pump-on at all three
corners) and has settled within 50 ps after 164 cycles at tt, 218 at ss and 127 at ff. None
of the 45 starts trips the drift check or holds `late`. The bound is set by the counts alone,
so it is the same at every corner: the pump current moves only where lock settles, and that
stays under the fourth window's judgement. The worst path leaves 0.78 us, or 3.9 %, under
20 us.

## What is not met

- A wrong band whose VCO runs a few MHz fast at the low end of the swing is declared locked
  while its phase runs off. The lock sampler flags a feedback edge more than T/4 late, but an
  early one only past 3T/4, so a slowly gaining feedback holds four windows in lock. The model
  finds it for a band 1/8 band step fast at tt, ss and ff, and 1/4 step fast at ff. The logic
  bench's slow_wrong_band_timeout and two_timeouts cases show the same on the plant: lock in
  the wrong band with the mean PFD error at -12.9 ns, where a timeout was meant. The lock
  detector flags the loss later, and with relock set the search runs again. It cannot be
  fixed by counts: it needs a two-sided lock sampler or a longer judgement.
- After a step down to a band in which the target lies near the low end of the swing, the
  pull-in from vsearch can trip the drift check or the timeout again, and with no retry left
  that ends in PLL_FAIL (tt: 2 ways, ss: 2, ff: 1, for bands 1/4 and 1/2 step fast). At ss a
  band 1/4 step fast also reaches the timeout with no drift, keeps its band, and fails at
  its second timeout (2 ways). With BAND_RETRIES 2 the second step of the first kind went by
  the same false drift to a band further off, so these were not met before either.
- A target within a quarter band step of the next band's end of swing was tried too (a band
  3/4 step fast). After the step the loop settles within 50 ps only about 8 us after its
  release, long after lock is declared, and the path reaches about 21 us at tt and ss. Those
  targets lie outside the VCO's characterised range of 0.4 to 1.4 V in both bands, and the
  sweep stops at half a band step.
- The wrong-band runs extend each VCO curve straight beyond 0.4 and 1.4 V, and take the
  pump's current as full up to the ends of its swing.

## Cost

The model bench at tt spent 24.5 s of CPU in the model, against 15.8 s in the clean-clone CI
run, with the same ngspice runs (298 s here, 296 s there), so the bench is about 9 s longer
a corner.
