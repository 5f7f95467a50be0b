# Monitor: auto-zeroed comparator

## What we saw

The chopper cancels the pump's offsets but not the comparator's. With vmon and vmb driving
the StrongARM directly, its offset referred to vmon - vmb was 4.1 to 4.5 mV sigma over our
seeds 301 to 316 (table below), about 9 ps at the tt gain of 0.48 mV/ps. With the comparator
alone, only 3 of 16 draws at tt and at ss read the right sign for both +5 and -5 ps at the ss gain (1.45 mV). The
latch also remembered its last decision: the threshold moved by up to 1.7 mV between a round
after a high and a round after a low sign.

## What we built

Three resistor-loaded low-Vt PMOS stages now sit between the caps and the StrongARM, each
coupled to the next through a pair of 72 fF MIMs, which store each stage's output offset.

- Each stage is a `pfet_01v8_lvt` pair, 6/0.5, with a 10 uA tail and about 96k loads to
  ground, so its outputs sit near 0.5 V. The low-Vt pair leaves the tail 0.67 V of headroom
  at a 0.5 V input; the regular PMOS left 0.33 V. L = 0.5 rather than 0.35 raises the output
  resistance from 210k to 340k, and with 96k loads rather than 81k a stage's gain goes from
  3.6 to 5.0 at tt (`monitor-preamp-gain.md`).
- The gain from vmon - vmb to the latch inputs is 96 at tt, 92 at ss and 106 at ff, so the
  StrongARM's offset counts about a hundredth (`ngspice -b benches/blocks/monitor_gain.sp` from
  the worktree root, with its tt include changed for ss and ff; schematic, no mismatch).
- The tails are mirrored from a 2.4 uA diode leg that runs VDD - Vsg over an `xhigh_po`, so
  the drop on the loads, and the gain, track the loads over process and temperature.
- While `rst` is high the caps are at vcm, and six matched minimum NMOS switches hold the
  inputs of stages 2 and 3 and of the latch at `vaz`. Each coupling cap then stores its stage's
  output offset, and no switch touches vmon or vmb.
- `vaz` has its own divider (1.7 uA). On vcm, the stored nodes kept vcm moving at the
  release, and the threshold depended on the previous round (`monitor-autozero-vcm.md`).
- The switches open on the same `rst` edge as xra and xrb. Stage 1 takes nanoseconds to follow
  the step that the release leaves on vmon - vmb, so that step stays in the result, which the
  swap-charge balance of xrb needs (`pump-monitor-swap-charge.md`).
- The StrongARM, its clear devices and the output latch are unchanged. Three inverting stages
  give an inverted output, so the last coupling caps cross and `sign` keeps its sense.

The monitor now has 84 MOSFETs (68 before).

## Sensitivity sum

Estimates of what is left, referred to vmon - vmb at tt:

| source | at its node | referred |
|---|---|---|
| StrongARM offset, 4.1 mV sigma | latch input | 0.04 to 0.05 mV |
| charge of the stage 2 switches, about 30 mV Vt mismatch on 0.3 fC | 0.09 mV on 90 fF | 0.02 mV |
| the same at stage 3 and the latch | | under 0.005 mV |
| stored outputs still settling, 11 time constants of 6 ns in 70 ns | | under 0.001 mV |
| vcm moving at the release, xra and xrb unequal | | 0.01 to 0.06 mV, the side column below |

Their root sum of squares is under 0.07 mV. The committed monitor measures 0.12 to 0.13 mV
sigma (below), about twice that. On an earlier cell that is not the committed one (b4aec57, see
below) we reran two draws at tt (seeds 306 and 304, -0.28 and +0.23 mV on that cell) with one
trial at the threshold of the side after a high sign, and probed the stage inputs just before
the strobe (copies of the bench's decks, build/monitor_offset/probe).

| seed | at the stage 2 inputs, against the gain's share of vmon - vmb | referred | latch inputs at the flip | referred |
|---|---|---|---|---|
| 306 | -0.60 mV | -0.13 mV | -13.9 mV | -0.14 mV |
| 304 | +0.90 mV | +0.20 mV | +2.6 mV | +0.03 mV |

So both the stored zero of stage 1 and the StrongARM count, each several times our estimate.
The StrongARM's tail edge lifts its floating inputs by about 0.27 V as it fires, which lowers
its pair's drive and raises its offset. What leaves 0.6 to 0.9 mV on the stage 2 inputs at the
release we have not found; the switches' charge mismatch alone should give about 0.1 mV.
More gain in stage 1 would divide both.

@@RUN@@
## Not run

- On the committed monitor: the 30 draws at ss, the zeroing in 40 ns and the preset's load.
  Their figures above are of the b4aec57 cell.
- A pump running during the integration. The inputs here are idle, so the common-mode drift of
  vmon and vmb in a half (up to 30 mV at ss and ff) is not in the figures, nor is its
  conversion in stage 1.
- Noise. The switches sample about 0.2 mV of kT/C on each 90 fF node. Referred through stage 1,
  with stage 1's own noise at the strobe, we estimate about 0.1 mV rms, which changes from
  strobe to strobe. This is an estimate, not a simulation.
- The sign-off's draws, the crossed corners, pairs other than (2, 1), and the pump bench's
  trim at ss.
