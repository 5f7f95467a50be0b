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

## Not fixed

The offset is not removed. Neither change below is built or run:

- Keep the unselected PFDs off `pn`: join each PFD's two input switches at a node of their
  own, and that node to `pn` through a switch that only the selected pair closes. Control
  edges on r3 (or r1) then fall in a quiet time for the integrator, and the floating x nodes
  no longer share charge with the caps. The other way, moving the control edges out of PFD
  3's pulse, needs a delay that no tap edge gives (every tap edge starts some PFD's pulse),
  so it belongs in tapctl only with a delay cell.
- With the controls out of the pulses, set `xrb` against `xra` again on the loop's edges, and
  find which of bus c and bus d passes the dn tail more strongly with swap high; the chopper
  after the selection cannot cancel that (review finding R5).
