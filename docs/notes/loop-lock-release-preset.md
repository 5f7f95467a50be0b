# Loop bench: release, equal loads and the vctrl preset

The first whole-deck runs did not lock (`loop-first-runs.md`). A rerun at tt with the PFD
outputs saved showed why: PFD 4 was released 89 ps before r4, missed it, took f4 as its
first edge and settled a cycle away. Three PFDs then pulsed up 1.7 to 2.8 ns and PFD 4 dn
8 to 9 ns every cycle (review case S1), and vctrl fell to 0.31 V. Below are the three
causes we mended and the runs that followed. All runs are `benches/loop.py` on the
schematic of every block, trap with steps of at most 6.25 ps.

## Causes and fixes

- **Release from the wrong taps.** The release times came from a pre-run that started
  from a lower vdl than the main run (the DLL detector's preset dn pulse droops it until
  the first reference edge), so its master taps read up to 1.4 ns late. The bench now runs
  a second short pre-run, `loop_start`, from exactly the main run's start, with the pump
  off and the PFDs in reset, and reads r_k and f_k of the first compare there. PFD k is
  released half-way between the earlier of those two edges and the later edge of the pair
  before, so (T - |e|)/2 from both, at least T/4 for any error under T/2. The PFD itself
  misses an edge that comes 0.11 to 0.13 ns after release (`docs/blocks.md`).
- **Unequal loads.** r2 alone carried the lock sampler's clock and 4 fF more wire, and s4
  lacked the DLL detector's input load that m4 carries, so PFD 2 settled about 33 ps below
  the others. `lksamp` now samples every PFD on the next master tap, with equal gate load
  on all four taps and all four PFDs (`lksamp-four-samplers.md`), and `dll_pd_dummy` puts
  the detector's input on s4. In every run below the four skews at the end of the run lie
  within 2 ps of each other, so the four line intervals match to the same figure.
- **vctrl preset below lock.** The preset came from the VCO bench, whose load and
  start-up differ from the whole deck's. The first pre-run, `loop_pre`, now holds vctrl at
  the VCO bench's value with the filter's capacitor at the same voltage, and reads the lane
  clock's frequency. That frequency still rises for about 100 ns after start-up (by about
  2 MHz at tt, with a time constant of 40 to 60 ns), so the bench fits the settling and
  takes the frequency it tends to. vctrl is then preset by the VCO bench's Kvco. We have not
  found the node behind the slow rise: the varactor bias ladder moves with the same time
  constant, but a run started with the ladder settled read the same frequency (run 3).

A PFD that still ends up a cycle away shows as an up or dn output high for more than half
of every period in the lock window; `analyse` reports it (`wrong_cycle_pfds`) and such a run
is never locked.

## Runs at tt, ss and ff

| run | preset vctrl (tt / ss / ff) | end of run | locked |
|---|---|---|---|
| 1: frequency read with the filter offset applied | 1.024 V at tt | stopped in the pre-run: the big capacitor, preset 90 mV low, pulled vctrl down while the frequency was read | - |
| 2: frequency read with vctrl held, 12 to 32 ns | 0.968 / 0.953 / 1.161 V | skews -57.6 / -73.2 / -44.2 ps and still moving; vctrl step 3.0 / 5.7 / 1.8 mV; vctrl settled near 0.941 / 0.915 / 1.142 V | 0 / 0 / 0 |
| 3: as 2, with the varactor ladder preset settled | 0.969 V at tt | stopped after the pre-run: the frequency read the same, so the ladder is not what rises | - |
| 4: settled frequency from a fit over 12 to 64 ns, 460 ns main run | 0.933 / 0.917 / 1.137 V | worst skew in the window -43.8 / -56.0 / -54.9 ps, end skews -34.4 / -39.7 / -39.5 ps (PFD 1); vctrl step -0.02 / -0.14 / -0.75 mV | 1 / 0 / 0 |

Run 2 shows what a preset error does. Started 27 mV (tt), 38 mV (ss) and 19 mV (ff) above
where the loop settled, the filter's big capacitor has that much charge to lose after the
first correction, and it loses it through the loop's slow zero (R C = 0.53 us): the skews
overshoot to -80 ps (tt) and creep back at a few picoseconds every 100 ns. The skews of run
2 went from 1.0 ns to zero in about 170 ns at every corner, close to the 131 ns that
`model/settle.py` predicts for a correct preset.

Run 2 took 49, 47 and 53 CPU minutes for its 500 ns main runs at tt, ss and ff (three runs
at a time on the machine), about 6 s of CPU a simulated nanosecond.

## Run 4

Run 4 is the clean-clone run of the sign-off (`.ci/run` on commit ce30518); `make loop` at
tt on the same commit gave the same figures and `docs/plots/lock_transient.png`. The fitted
settling frequency put the preset within about 8 mV of where the loop settles, and the
skews went from 0.85 ns to inside +-50 ps in 0.17 us at tt, and the worst skew in the window
was -43.8 ps.
At ss and ff they took 0.34 us, so the 20-cycle window (260 to 460 ns) still starts at
-55 ps. The four skews end within 2.2 ps of each other at every corner and settle near
-34 ps (tt) and -40 ps (ss, ff), the pump's and PFDs' static offset, which we have not
traced yet. The main runs took 58, 57 and 62 minutes at tt, ss and ff, one thread each, on
the 8-core machine with the other benches of the sign-off.

Still open: lock at ss and ff (a longer run or a faster settle at those corners), and the
run time, which is twice the 30 minutes a corner after which the specification asks for
its two-run split.
