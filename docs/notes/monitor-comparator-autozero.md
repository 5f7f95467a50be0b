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

Their root sum of squares is under 0.07 mV. The committed monitor measures 0.12 to 0.16 mV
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

## What was run

`benches/monitor_offset.py` runs the whole monitor (pair 2, 1) with its eight PFD inputs held
low through 1k. `rst`, `swap` and `strobe` come through 1k with 50 ps edges, and their timing
comes from the RTL: 16 cycles of integration with `swap` rising after 8, a strobe of one cycle,
then `rst` high for the sign wait and the settle cycles (3 + 4 cycles, 70 ns). `clk` runs from
a 100 MHz source behind 200 ohm with 40 ps edges into 60 fF of wire, and rises 1.5 ns after
each control change, as ref does after tapctl's retiming in the loop. `vmb` is a net of its
own with nothing else on it, as `mon_vmb` in `ribspur_loop`. `sign` drives the kit's
`dfxtp_1`, as the logic's synchroniser, clocked by ref, over 30 fF of route; the flop has a
supply of its own, so the power below is the monitor's. An 8 fF MIM from a source behind 1k
presets vmon 2 ns after the release, about 40 mV of vmon - vmb a volt of source. Each trial is
one round. Before it, a short round presets about 24 mV, strobes and resets, which leaves the
stages overdriven and the latch holding one sign. ngspice bisects the preset in the control
block, 14 trials a side over +-0.9 V of source (+-36 mV), for each sign of that round. The
bench reads vmon - vmb 0.2 ns before the strobe and `sign` 9.5 ns after it. The threshold is
midway between the highest input read low and the lowest read high, and a draw's offset is the
mean of the two sides. `side` is their difference. The runs below used `reltol` 1e-4. The
bench's default is now 1e-5 (`--reltol` sets it), since two ff draws moved with the tolerance;
a rerun of ss at 1e-5 had not finished when these figures were written.

### On the committed monitor

Command, schematic, mismatch on our seeds 301 to 316, 2 runs at once, one thread each, on
`spice/monitor.spice` as committed (last changed in dfba6ae), reports in
build/monitor_offset/committed/C.txt:

```
.venv/bin/python benches/monitor_offset.py --corner C --first 301 --count 16 --jobs 2 --out build/monitor_offset/committed
```

ss ran at commit 7ccf289, ff at ff23909 and tt at 7025e7f. The deck and header are the same
text at the three commits; the later ones change how the bench writes its header and, at
7025e7f, how the runner reads the log. At tt seed 301 had stopped at 0b1a187 on an error that
is not one (see below), so tt was run again whole.

| corner | mean (mV) | sigma (mV) | worst (mV) | worst side (mV) | resolution (mV) | power (uW) |
|---|---|---|---|---|---|---|
| tt | +0.042 | 0.144 | +0.287 (seed 307) | +0.037 | 0.019 | 215 |
| ss | +0.060 | 0.123 | +0.323 (seed 307) | +0.021 | 0.019 | 205 |
| ff | +0.037 | 0.160 | +0.282 (seed 307) | -0.053 | 0.325 | 230 |

Resolution is the widest gap left between the last low and high trials of a side. The
bisection's own step is 0.004 mV, but vmon - vmb read at the strobe does not follow the preset
that finely: between trials whose presets differ by 4 uV on vmon it moved by up to 0.019 mV at
tt and ss and 0.41 mV at ff (seed 310). The threshold of such a side is known only to within that gap, so at ff the
sigma carries part of it. Power is the whole monitor's supply current times VDD, with its
inputs idle and clk running, averaged from 1 ns after the preset to the swap.

At the gain read against one trim LSB on the same cell (0.571, 0.403 and 0.865 mV/ps at tt,
ss and ff, no mismatch, `monitor-deck.md`) the sigma is 0.25 ps at tt, 0.31 ps at ss and
0.18 ps at ff. The worst draw, 0.32 mV at ss, is a fifth of the 1.69 mV that +5 ps gives there in the
monitor deck.
These figures are for the comparator alone: the charge that the release and the swap leave on
the caps, which also moves with the draw, is not in them.

The runner used to forgive a range message at the operating point only before the first
completed stepping of the log. This deck runs 28 transients, each from its own operating
point, and at tt seed 301 the body of `xrl1b` overflows at every one, each time followed by
its own completed gmin stepping; the runner stopped at the second. It now forgives such a
message where its own stepping follows it with nothing else between (`benches/spicerun.py`).

### Earlier figures, of a cell that is not the committed one

This note gave 0.14 to 0.16 mV sigma over seeds 301 to 316 at tt, ss and ff, and 0.158 mV over
301 to 330 at ss. Those figures are not of the committed monitor. They came from the monitor
of b4aec57, a commit that is not in the project's history, whose cell had neither `vmb` nor
`clk` as a port. Every committed monitor since the preamplifier went in (8cba582) has both,
and the bench left them without a net, so it could not run on any committed cell: it stopped
at the deck with "ports without a net ['vmb', 'clk']". The figures above replace them.

We keep that cell's figures below as a record. The before rows are of the committed monitor of
e37fa4a, ahead of the preamplifier, and still stand. Commands, schematic, 2 runs at once:

```
python benches/monitor_offset.py --corner C --first 301 --count 16 --trials 11 --span 0.3 --out build/monitor_offset/after
python benches/monitor_offset.py --corner C --first 301 --count 16 --trials 9 --span 0.9 \
    --monitor build/monitor_offset/monitor_before.spice --out build/monitor_offset/before
```

Here `monitor_before.spice` is `spice/monitor.spice` of e37fa4a; the b4aec57 rows were run on
that commit's cell.

| corner | monitor | mean (mV) | sigma (mV) | worst (mV) | worst side (mV) | resolution (mV) | power (uW) |
|---|---|---|---|---|---|---|---|
| tt | before | -0.08 | 4.14 | -7.91 | 1.68 | 0.24 | 107 |
| tt | b4aec57 cell | -0.016 | 0.152 | -0.284 | 0.060 | 0.012 | 172 |
| ss | before | -0.14 | 4.49 | +8.31 | 0.69 | 0.21 | 82 |
| ss | b4aec57 cell | -0.016 | 0.143 | -0.290 | 0.031 | 0.013 | 141 |
| ff | before | -0.38 | 4.22 | -8.64 | 3.38 | 0.26 | 143 |
| ff | b4aec57 cell | -0.012 | 0.164 | -0.308 | 0.060 | 0.011 | 220 |

On that cell the preamplifier added 65 uW at tt, 59 at ss and 77 at ff. Seeds 317 to 330 at ss
(`--first 317 --count 14`, build/monitor_offset/after_more) took the 30 draws to -0.024 mV
mean, 0.158 mV sigma and -0.422 mV worst (seed 318). With the zeroing in 40 ns at ss
(`--reset-cycles 4`, build/monitor_offset/after_reset4) the offset stayed put, 0.144 mV sigma,
but every draw read 0.11 to 0.14 mV higher after a high sign than after a low one, against
0.03 mV at most with 70 ns; TRIM_SETTLE_CYCLES stayed at 4 on that run. The 8 fF preset moved
vmon - vmb by 39.8 mV a volt on the monitor before the preamplifier and 38.9 on that cell at
tt (three draws), about 2 % more capacitance on vmon with stage 1's gates.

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
