# Delay lines, DLL detector and phase buffers

The reference drives the master `vcdl`; `dll_pd` compares its last tap with the next reference
edge and sets `vdl`, which the slave `vcdl` on the feedback clock shares. Each tap feeds a
`phase_buf`, whose output goes to a PFD input. The master buffers sit at code 16; the slave
buffers carry the skew trim.

## Design

**Line (`vcdl`).** Four stages of two inverters. Each inverter has a starving NMOS (W=20,
L=1.5, gate on `vdl`) under its switch and a 0.3 pF MIM on its output; its PMOS is not starved.
A rising edge crosses a stage as a slow fall of `mid` and a fast rise of the tap, a falling
edge the other way round, so both edges take the same time and the duty cycle holds along the
line. All devices are at least 0.3 um long. The MIM sets most of the line's 0.9 mW, which the
jitter budget asks for (both lines at least 1.5 mW).

**Detector (`dll_pd`).** Each input passes through an inverter pair into one of two dynamic
flip-flops with D tied high. The tap side's first inverter trips near 0.7 V, so that the slow
tap and the pump's turn-on charge leave the line within 20 ps of one period
(`dll-detector-offset.md`). `dll_pd_dummy` copies that pair on the slave's last tap. Up and
down drive a source-switched pump of about 45 uA each way, biased from a `res_high_po`
reference inside the block, onto 3.6 pF of MIM. `rst` clears the flip-flops and pulls `vdl` to
VDD, where the line is shortest.

**Buffer (`phase_buf`).** Two small inverters sharpen the tap; a PMOS restores the ramp node
`a` while the tap is low; on the tap's rising edge a switch under a mirrored NMOS (W=19, L=0.5)
discharges `a` at about 300 uA into 0 to 31 MIM units of 3.6 fF, each grounded by its bit's
switch; an output inverter drives the PFD. The buffer's share of `ib` (10 uA) goes to the
mirror diode and to a long triode NMOS that takes 45 to 77 % of it depending on the corner,
which holds the LSB against the MIM and the bias current (`dll-trim-lsb-corners.md`).

## Start and lock

`rst` leaves `vdl` at VDD, where the line's delay is below one period at every corner
(3.1 ns at ff, 6.4 ns at ss). The sequencer releases `rst` from the reference clock, just after
a ref edge. The next event the detector sees is then a tap edge, one short line delay later,
so it pumps down and the line lengthens. The loop is first order and its gain stays below 0.3
a cycle, so the delay rises without overshoot and stops at the first lock point, one period.
Two periods would need the delay to pass through one period first.

The release must come after the ref edge and before the tap's next edge, 3.1 ns later at ff.
Released after that tap edge, the detector would see ref first and hold `vdl` at VDD.

The line stops passing edges once a stage would take more than about 4.5 ns (below about
0.85 V at every corner, `dll-tuning.png`). Should `vdl` ever start there, the detector sees
only ref edges, holds up on and raises `vdl` until the tap runs again, then locks as above.
A run at tt with `vdl` preset to 0.6 V and `rst` low did so: the tap ran again after 50 ns and
the line settled at 9.842 ns, the same point as from `rst` (schematic, the lock deck of
`benches/dll.py` with `.ic v(vdl)=0.6`, by hand, on the detector before its input change).

The detector settles within 20 ps of one period at tt, ss and ff; see
`dll-detector-offset.md` for the cause of the earlier offset and its fix.

## Results

Schematic, by hand, `python benches/dll.py` at each corner (`SIGNOFF_CORNER` set; headers from
`benches/corners.py`). The line bench loads the master taps with four buffers and a spare
detector; the lock run closes `dll_pd` on the master line alone; the trim run holds both lines
at the corner's `vdl_lock_v` with eight buffers on the bias block and four `pfd` loads, and
steps the slave code. Mismatch: `python benches/dll.py --mismatch 3`, eight lines side by side,
three samples (seeds 1 to 3), 96 stages. The stage sigma and the mean step from code 0 to 14
are from the runs before the detector's input pair changed, which touches neither. The rest
is from runs on the circuits of commit 5dbe986, read as `benches/dll.py` of commit f233a21
reads them.

| figure | tt | ss | ff |
|---|---|---|---|
| `vdl_lock_v`, one period (V) | 0.943 | 1.015 | 0.897 |
| stage delay at lock, mean (min, max) (ns) | 2.500 (2.476, 2.524) | 2.500 (2.397, 2.551) | 2.500 (2.464, 2.519) |
| line delay at `vdl` = VDD (ns) | 4.52 | 6.40 | 3.14 |
| master line power at lock (mW) | 0.90 | 0.91 | 0.88 |
| stage sigma, mismatch (%) | 0.35 | 0.31 | 0.42 |
| lock time from `rst` (us) | 0.33 | 0.64 | 0.19 |
| line delay, first cycle after `rst` (ns) | 4.56 | 6.44 | 3.17 |
| highest line delay in the run (ns) | 9.991 | 9.993 | 10.007 |
| settled line delay (ns) | 9.991 | 9.993 | 10.007 |
| detector error, settled minus one period (ps) | -9.2 | -6.8 | +7.5 |
| `vdl` where the detector settles, mean over a cycle (V) | 0.942 | 1.015 | 0.897 |
| LSB, codes 14 to 18, mean (min, max) (ps) | 14.6 (14.3, 14.8) | 15.9 (15.3, 16.2) | 15.9 (15.7, 16.1) |
| mean step, codes 0 to 14 (ps) | 15.5 | 17.1 | 16.7 |
| trim range, code 16 to 31 (ps) | +217 | +240 | +238 |
| trim range, code 16 to 0 (ps) | -247 | -272 | -266 |
| buffer delay at code 16 (ps) | 691 | 840 | 667 |

Plots: `dll-tuning.png` (line delay against `vdl`) and `dll-trim.png` (slave buffer delay
against code), made by `python benches/dll.py --plots DIR` before the detector changed, and
`dll-lock.png` (line delay and `vdl` after `rst`), drawn by `dll.plot_lock` from the lock runs
of the table.

Lock time is counted from the release until the line delay stays within 10 ps of where it
settles. The highest delay in each run equals the settled one: the line approaches from below
and stops where it settles, within 10 ps of one period. Both lines together take 1.8 mW at
tt; the eight buffers take about 0.5 mW (estimate from a run with four of them switching).

## Sizes for the loop deck

| block | MOSFETs | MIM | resistors | instances in the loop |
|---|---|---|---|---|
| `vcdl` | 24 | 8 | 0 | 2 |
| `dll_pd` | 49 | 4 | 1 | 1 |
| `phase_buf` | 16 | 32 | 0 | 8 |

Nodes that hold state, for `.ic` presets (inside `xmaster`, `xslave`, `xdllpd`, `xpbr*`,
`xpbf*`):

- `vcdl`: `xstage1`..`xstage4`, each with `mid` and `out` (the taps) and the starving drains
  `s1`, `s2`.
- `dll_pd`: `vdl`; the flip-flops `xu`, `yu`, `xd`, `yd` (dynamic); `both`, `rb`, `rr`, `upa`,
  `upb`, `dn`; the pump bias `nb`, `pb` and source nodes `su`, `sd`.
- `phase_buf`: `ib` (shared; settles about 9 mV above its DC value with a 20 ns time constant
  once the buffers switch), the mirror source `x` (0.01 to 0.2 V over a cycle), the ramp node
  `a`, `y`, `z`, and the trim plates `g0`..`g4`.

## Not run

- No layout or extraction of these blocks; every figure is schematic.
- Jitter and phase noise of the lines and buffers are not estimated yet.
- The lock run has one line on `vdl`; with both lines the gain is about 20 % lower.
- Mismatch at three samples a corner only; the buffers' and the detector's mismatch is not
  run here.
- The crossings (slow and cold, fast and hot at low supply) are not run.
