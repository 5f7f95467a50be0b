# Monitor: offset in the loop's wiring

## What we saw

The monitor deck (`benches/monitor.py`, schematic, no mismatch) read an offset in vmon - vmb
of -2.6 mV at tt, -1.3 mV at ss and -5.2 mV at ff, about -5 ps of skew, against -0.6, -0.1 and
-1.7 ps on the block bench `benches/blocks/pump_monitor.sp` (`monitor-deck.md`). The reading
is vmon - vmb where the strobe rises through 10 % of VDD.

## How we looked

Diagnostic copies of the deck at tt, branch wip-mon-offset on the monitor of commit 04c2378,
base MIMs on both taps of phase 2 (no injection), every internal node of the monitor saved.
A script split vmon - vmb at the strobe into the step of each event between rst falling and
the strobe (each event owns the time up to the next). The block bench was run the same way
at 0 ps. Run folders `build/work/mon-offset/tt` and `build/mon-offset` (not kept).

"Settled" is vmon - vmb 0.3 ns ahead of the strobe's 10 % point, before PFD 3's reset pulse;
"at the strobe" is the deck's reading at that point.

| run | fb's source moved (ps) | f - r at the taps (ps) | up - dn a cycle (ps) | settled (mV) | at the strobe (mV) |
|---|---|---|---|---|---|
| deck | 0 | -35.0 | -61.5 | +0.33 | -2.44 |
| deck | +35 | +0.8 | -24.5 | +2.54 | -0.43 |
| deck | +70 | +37.0 | +12.5 | +4.36 | +1.48 |
| deck, swap high first | 0 | -35.0 | -61.5 | -2.67 | +0.11 |
| deck, swap high first | +70 | +37.0 | +12.5 | +0.53 | +3.41 |
| block bench | | 0 | -20.2 | -0.42 | -0.42 |

## Cause

- **rst, swap and strobe arrive inside PFD 3's reset pulse.** The flops clock on tap_r3 and
  their outputs change about 0.3 ns after r3, when PFD 3's up and dn fall. PFD 3 is not in
  the pair, but its input switches still couple into `pn` and so into the cap on it: `pn`
  and that cap rise about 3 mV while PFD 3's pulse is high and come back as it ends. On the
  block bench the controls change before PFD 3's pulse.
  - At the strobe's 10 % point the integrating cap (vmb) sits 2.8 to 3.0 mV high on this
    transient, which is most of the -2.6 mV that the deck read. The comparator decides on
    the transient too.
  - The swap leaves +2.1 to +3.8 mV on vmon - vmb (its step grows with the lead below, as PFD
    3's trailing edge moves against the swap), where the block bench's swap leaves -1.4 mV.
    The release of rst also falls in the pulse (+1.4 mV against +2.1 mV). `xrb` is twice
    `xra` to offset the swap as it was on the block bench's edges, so in the deck the two no
    longer cancel.
- **The deck's fb is not where the loop locks it.** ref and fb come from equal sources in
  step, but ref and fb carry different loads, and the slave taps lead the master taps by
  35 ps at tt (36 ps in the first cycles). In the loop the pump holds the mean of f - r over
  the four PFDs near zero (0.0, 0.7 and 2.3 ps of static error, `pump-static-error.md`). With
  f 35 ps early every PFD pulses dn 61.5 ps longer than up, against 20 ps at f = r (the PFD's
  own up and dn outputs differ by that much; the pump sees upb and dn, which are matched).
- **The monitor does not fully reject a lead common to both PFDs of the pair.** The settled
  vmon - vmb moves 0.054 mV per ps of common up - dn, about 0.11 ps of reading per ps. Split
  by event, the half with swap high reads the lead, and the half with swap low barely does:
  per ps over 8 cycles, dn1's tail gives 0.454 mV on the source and dn2's 0.451 mV on the sink
  with swap low, but dn2's 0.469 mV on the source and dn1's 0.437 mV on the sink with swap
  high. The runs with swap high first show the same split, so it follows the chopper state,
  not time.

In the first deck the common lead of -61.5 ps happened to bring the settled difference near
zero (+0.33 mV), and the reading's -2.6 mV was mostly PFD 3's transient at the strobe.

## Fix in the deck

The deck now reads the slave side's lead in a short run (monitor in reset, cycles 2 and 3,
mean of f - r over the four phases) and moves fb's source by it, as the loop would. The
pair's skew does not depend on it. The deck also reports `vdiff_settled_mv`, vmon - vmb
0.6 ns ahead of the strobe's 10 % point, before PFD 3's pulse. The pump's own static error is left out, and so is the
1.2 ps by which the injection moves the mean of the four phases.

This makes the monitor worse, not better, in the deck: the settled difference now carries
+2.58, +2.21 and +2.77 mV (+5.1, +7.3 and +3.6 ps) at tt, ss and ff, and the sign of -5 ps is
wrong at tt and ss (`monitor-deck.md`, and `monitor_sign_tt` in `signoff/pending`). The size reads within 30 % at tt, but only because
the reading falls on PFD 3's transient.

## What we built

All in `spice/monitor.spice`, in the input switches, pair selection, chopper, cap steering and
reset; the pump, its reference, the preamplifier and the comparator are as they were.

- **Only the selected pair reaches `pn`.** Each PFD's two input switches join at a node of
  their own (`p1` to `p4`), and that node reaches `pn` through a pair switch that only the
  pairs using that PFD close: PFD 1 on `s1b`, PFD 3 on `sel1`, PFD 2 on sel1 xor sel0 and
  PFD 4 on its complement, the last two from transmission gates on `sel1`. The four pair
  switches are equal (0.84 um), and each PFD output still drives one minimum gate.
- **The idle PFDs pulse into `pn_idle`.** The other two PFDs' nodes reach `pn_idle`, a
  200 fF integrator of the caps' unit, reset with them and read by nothing. Every PFD's
  switches now sit on a bus (sel0 alone routes them), so each source serves one pulse
  every quarter period whatever the pair. Without this, a source rested 7.5 ns before PFD
  k-1's pulse and 2.5 ns before PFD k's, and the charge it delivered per ps of pulse
  differed by about 3 % between the two (the split by event above). That turned the
  PFDs' own up-dn lead of about -20 ps into an offset of about -0.8 mV at tt, once the
  pulses of PFD 3 were off `pn`.
- **Break before make, with dummies.** A second inverter makes `swd`, swap one gate later.
  Cap A's switch opens on `swb`, cap B's closes on `swd`, so the caps never share charge
  through `pn`. Each steering switch is two fingers of 0.42 um, and each cap carries one
  finger as a dummy, drain and source on the cap, switched the other way.
- **Equal reset switches.** `xra` and `xrb` are now equal (two fingers each), each with a
  one-finger dummy on its cap closed by `rstb`, in place of `xrb` = 2 `xra`.

The monitor has 128 MOSFETs (107 before) and one more MIM. Its supply at tt in the gain
bench below is 196.0 uW, against 198.1 uW before (averaged over the integrating halves of
the five segments).

## What was run

All schematic, nominal (no mismatch), on branch wip-i20-o. The gain bench now moves rst,
swap and strobe 0.3 ns after r3's edges (`--control-delay`, default 300 ps), as tapctl's
flops do in the loop, so they change inside PFD 3's reset pulse. It reads vmon - vmb
0.1 ns before the strobe (on that pulse) and 0.6 ns before it (`settled_mv`, ahead of it).

```
.venv/bin/python benches/monitor_gain.py --corner C --skews 0,-5,5,-20,20 --gain 0.48 --out build/o/gain/LABEL/C
```

80 reference cycles of reset, then one segment a skew in the order given. Before is the
monitor of commit 8cba582; the intermediate rows were cell files passed with `--monitor`:
`isol` has the pair switches with the old steering and reset, `steer` adds the steering and
reset above (commit 26baf0d), and after is this branch's cell. Run folders
`build/o/gain/{before,isol,bbm_d,fill,after}/C` (`bbm_d` is `steer`, `fill` is after at tt).
The plot `monitor-loop-offset.png` shows vmon - vmb at -5, 0 and +5 ps of these runs.
The offset is vmon - vmb at 0 ps, and in ps at the design's 0.48, 0.30 and 0.77 mV/ps; the
sizes are vmon - vmb over 0.48 mV/ps.

| run | vmon - vmb at 0 ps (mV) | settled at 0 ps (mV) | offset (ps) | gain, line through 5 skews (mV/ps) | -5, +5 ps (mV) | size of -5, +5 ps at 0.48 (ps) | sign of -5, +5 ps |
|---|---|---|---|---|---|---|---|
| before, tt | +0.79 | +2.58 | +1.6 | 0.482 | -1.72, +3.11 | -3.6, +6.5 | 1 (wrong), 1 |
| before, ss | +1.39 | +2.17 | +4.6 | 0.302 | -0.46, +2.50 | -1.0, +5.2 | 1 (wrong), 1 |
| isol, tt | -0.80 | -0.79 | -1.7 | 0.481 | -3.25, +1.56 | -6.8, +3.3 | 0, 1 |
| steer, tt | -0.14 | -0.13 | -0.3 | 0.486 | -2.61, +2.25 | -5.4, +4.7 | 0, 1 |
| steer, ss | +0.16 | +0.16 | +0.5 | 0.305 | -1.55, +1.46 | -3.2, +3.0 | 0, 1 |
| steer, ff | -0.32 | -0.31 | -0.4 | 0.682 | -3.76, +3.07 | -7.8, +6.4 | 0, 1 |
| after, tt | +0.12 | +0.11 | +0.25 | 0.525 | -2.55, +2.71 | -5.3, +5.7 | 0, 1 |
| after, ss | +0.32 | +0.32 | +1.1 | 0.338 | -1.55, +1.80 | -3.2, +3.7 | 0, 1 |
| after, ff | +0.06 | +0.05 | +0.07 | 0.725 | -3.62, +3.65 | -7.5, +7.6 | 0, 1 |
| after, ss, 120 cycles of reset | +0.10 | +0.11 | +0.33 | 0.339 | -1.61, +1.78 | -3.4, +3.7 | 0, 1 |

Before, the settled +2.58 and +2.17 mV are the deck's +2.58 and +2.21 mV, so this bench
shows the loop-wiring offset; -5 ps read the wrong sign at tt and ss, as in the deck. With
the controls on r3's edge the same bench had read +1.67 ps (`monitor-gain-reference.md`).
After, the reading at the strobe and the settled one agree within 0.02 mV: PFD 3's pulse no
longer reaches the caps. The gain at tt rose from 0.482 to 0.525 mV/ps, since PFD k-1's
pulses now also follow a pulse 2.5 ns earlier and deliver what PFD k's did. The half with
swap low drifts -7.1 mV at 0 ps at tt, against -14.6 mV with the old selection.

At ss the 0 ps segment comes first, and after 80 cycles of reset the reference is still
starting (the supply is 107.9 uA in that segment and 108.4 to 108.5 uA in the others). With
120 cycles (`build/o/gain/after/ss_r120`) the 0 ps reading is +0.10 mV, +0.33 ps, and the
other segments move by at most 0.06 mV. So the offset at zero skew is +0.25, +0.33 and +0.07
ps at tt, ss and ff, within 0.5 ps; before it was +1.6 ps (tt, +5.4 ps settled) and +4.6 ps
(ss, +7.2 ps settled).

With the PFDs held in reset (no pulses, tt, `build/o/steps/tt/{orig,isol,bbm_d}`, a copy of
the gain bench in the run folder), the control edges alone leave vmon - vmb at +0.27 mV
before, -0.02 mV with the pair switches and the old steering, and -0.31 mV with the
steering above. The dummies do not cancel the swap fully: with break before make, cap A's
switch opens with 200 fF on one side and only `pn` on the other, so more than half of its
channel charge lands on vmon. Make before break with the same dummies left +2.32 mV.

## The deck

`.venv/bin/python benches/monitor.py --corner tt --jobs 1 --warmup-cycles 70`, schematic,
nominal, this branch, run folder `build/work/monitor/tt` (its figures kept in
`build/o/deck/tt.txt`; `make test` later ran the deck without warm-up in that folder). The new option holds `rst` 70
reference cycles longer, so that the pump's reference has started before the pass (without
it the deck reads 0.06 of the gain, `monitor-deck-startup.md`). fb's source moved 40.65 ps.

| figure | +5 ps | -5 ps |
|---|---|---|
| skew at the taps (ps) | 5.29 | -4.86 |
| skew at the PFDs' outputs (ps) | 5.68 | -4.88 |
| vmon - vmb at the strobe (mV) | +2.902 | -2.523 |
| vmon - vmb settled (mV) | +2.901 | -2.524 |
| size at 0.48 mV/ps (ps) | 6.05 | -5.26 |
| size error against the taps (%) | +14 | +8 |
| sign | 1 | 0 |

The gain between the cases is 0.534 mV/ps, and the line through them crosses zero at
-0.14 ps (+0.07 mV at 0 ps). Both signs are right and both sizes within 30 %, against
+2.58 mV of settled offset and a wrong sign for -5 ps before (`monitor-deck.md`). The reading
at the strobe and the settled one agree within 1 uV.

With the pump reference's faster start-up merged (`monitor-gain-reference.md`) the deck now
holds `rst` 10 cycles longer by default and sizes against one trim LSB of the same run; on
that cell the line through the +5 and -5 ps cases crosses zero at +0.07, -0.07 and -0.02 ps
at tt, ss and ff, every sign right (`monitor-deck.md`, The repaired monitor).

## Not done

- The gain still moves with the corner (-35 % and +37 % in the deck); the pump's delivery is
  the cause (`monitor-gain-pump-delivery.md`), and the deck reads the size against one trim
  LSB of the same run.
- Pairs other than (2, 1) and controls on r1 (pairs 3 and 4); the crossed corners.
- The steering's residual of the swap alone (-0.31 mV at tt with no pulses) was not run at
  ss and ff on its own; with pulses the whole offset is within 0.5 ps at the three corners.
- `power_loop.sp` was not rerun.
