# Monitor: pump current from a switched-capacitor reference

## What we saw

The monitor's pump current was VDD over a `res_xhigh_po` into a diode, and its gain over 16
cycles was 0.48, 0.29 and 0.73 mV/ps at tt, ss and ff (`pump-monitor.md`). No fixed gain turns
vmon - vmb into a size within 30 % at ss and ff.

## What we built

The PUMP BIAS section now makes the current from two switched MIMs:

- Two 200 fF crefs, the same 10 x 10 um unit as caps A and B, take turns on node x: each
  charges to x for one phase and empties for the other. Node x sees 1/(2 Cref fref), 25 kohm at
  100 MHz, and a 2 pF reservoir keeps its dip near 30 mV a half cycle.
- An NMOS follower holds x at vref, a fixed fraction of VDD (0.192) from two `res_xhigh_po` of
  one width. Its gate comes from a PMOS-input OTA with 100 kohm of degeneration a side and a
  0.4 pF dominant pole (about 4 MHz of loop bandwidth); the OTA sees x through 100 kohm and
  100 fF.
- The follower's current flows up into the PMOS diode `pdio` (4.8 um), and the pump's source
  and the leg into the NMOS diode `nbm` (6 um each) take 1.25 times it through a 100 kohm,
  0.4 pF filter on `pbm`. The source and sink are mirrored as before, and the clamps are
  unchanged.
- A minimum inverter on `clk` and two cross-coupled NORs make the non-overlapping phases.

So I = 1.25 x 2 Cref Vref fref and the gain N I dt / C is a ratio of MIMs times Vref fref. The
monitor has 91 MOSFETs (68 before).

We first held x at 0.42 VDD with an NMOS-input OTA. The kit's PMOS diode takes about 1.15 V
at 15 uA, so the follower had no drain headroom and the reference settled at 0.65 V with the
follower in triode; x now sits at 0.192 VDD, which needs the PMOS input pair.

## Start-up

### What we saw

A switched capacitor carries no current at the operating point, so the reference started
from zero and the OTA had to slew the follower's gate from 0 V to about 1.07 V. Its 4 uA
tail sat with 0.15 V across it, and with 100 kohm of degeneration a side only about 1.3 uA
reached the 0.4 pF on the gate: the gate took 300 ns to rise, x stayed near 0 V for the
first 180 ns, and the loop's own settling and the 40 ns mirror filter added another 300 ns.
With the monitor alone, clk running and a 10 ns supply ramp at tt, the pump source came
within 3 % of its final 16.7 uA only after about 660 ns (scratch run, `build/g/su0/tt`).

### What we built

- **Follower preset.** The gate's capacitance is split, 100 fF to each rail. The supply
  ramp leaves the gate near 0.45 VDD, a little under its level in operation at every corner
  (0.96, 0.92 V at tt, ss), so x follows within a few ns and the OTA only trims the rest.
  The gate must never start above its level in operation: the follower cannot pull x down,
  and the crefs alone take 50 ns a time constant to do it.
- **Follower of low Vt.** `nfet_01v8_lvt` puts the gate near 0.96 V at tt in place of
  1.07 V, nearer the preset and about 0.5 V under the pair's sources.
- **OTA.** Tail three times the 4 uA reference (12 x 1 um, wide for 0.3 V of headroom),
  degeneration 17 kohm a side, loads of 1 x 2 um each on 34 kohm. The loads had 0.14 pF of
  gate; they held the OTA's mirror off for 30 ns at power-up, while the pair pulled the gate
  up past its final level. The x-side RC filter ahead of the pair is gone; about 15 MHz of
  loop bandwidth against the 30 MHz pole at x, by estimate (no loop-gain run).
- **vref.** Divider at half the resistance (5.2 uA), 100 fF on the tap, pair of 2 x 1 um.
  The pair's gate kick at power-up had lifted vref to 0.44 V for 30 ns with a 4 x 2 um pair
  and 50 fF.
- **Mirror filter.** rf 50 kohm and cf 100 fF, about 8 ns with the gates; the source's
  ripple is 0.8 % peak to peak at tt and 0.4 % at ss.

One step on the way failed: a pair of low Vt sat in triode under the follower's gate, and
x settled 93 mV under vref with the standard follower and 39 mV under it with the low-Vt
one. The standard pair with the low-Vt follower keeps x on vref at tt (0.3446 against
0.3445 V, cycle means).

### Start-up time

`benches/monitor_startup.py` runs the monitor alone in reset, pair (2, 1), its supply
ramped from 0 V to VDD in 10 ns through 1 ohm, clk from a 200 ohm source with 40 ps edges
into 60 fF, every other input through 1 kohm. It averages the pump source's current and
the current into the NMOS diode that the sink copies over each reference cycle, and reads
the time, from the start of the ramp, after which every cycle stays within 3 % of the mean
of the last five (400 ns run). The sink itself idles at 0.15 V against its clamp, so its
own current follows the reset ladder for 200 ns and reads the clamp, not the bias.

```
.venv/bin/python benches/monitor_startup.py --corner CORNER --out build/g/startup
```

Schematic, commit ac541f2, run folders `build/g/startup/{tt,ss,ff}`:

| corner | source (uA) | sink reference (uA) | start-up, source (ns) | start-up, sink reference (ns) | monitor supply in reset (uW) |
|---|---|---|---|---|---|
| tt | 16.93 | 17.67 | 70 | 70 | 213.5 |
| ss | 18.41 | 19.10 | 90 | 80 | 200.3 |
| ff | 15.40 | 16.14 | 50 | 80 | 230.7 |

The limit is 150 ns. The current overshoots by up to 10 % at tt and 5 % at ss for a few
cycles while the reservoir charges, then settles. Per unit of MIM the source holds within
3 % (16.51, 16.93 and 17.40 uA at ss, tt and ff, divided by 1.115, 1 and 0.885). Only the
10 ns ramp was run; with a slower ramp the preset does less and the OTA follows the supply
as it rises.

### The monitor deck

`make test` at commit eb42d70 runs the monitor deck at tt (`tests/test_monitor_deck.py`,
schematic, the deck's pass 4 cycles after the start): 779 passed, 1 listed xfail, 2 failed.
The deck's gain is now 0.482 mV/ps, 1.00 of the design's 0.48 (it read 0.06 of it while the
reference started from zero), and the sign of +5.29 ps is right. The sign of -4.84 ps is
still wrong, the listed miss, and both size tests fail: vmon - vmb reads +8.47 and +3.58 mV,
17.64 and 7.47 ps, so the deck carries about +12 ps of offset at zero skew. That is the
integrator's offset in the loop's wiring (`monitor-loop-offset.md`) as far as we know, but
not proven here: at tt the current is within 3 % only from the 8th cycle, 4 cycles into the
first half, and up to 10 % high before that, so the halves do not see one current and the
chopper does not fully cancel the source-sink mismatch. The deck now holds `rst` 10 cycles
longer before its pass, as the chip does for microseconds before the trim; with that and the
offset repairs of `monitor-loop-offset.md` it reads every sign right at tt, ss and ff and the
line through its cases crosses zero within 0.07 ps (`monitor-deck.md`).

The split gate capacitor couples 0.45 of a fast supply step onto x, and the loop removes it
within its bandwidth; the gain over 16 cycles averages it. Not checked against a supply
noise source.

## What was run

All schematic, on this branch. `benches/monitor_gain.py` builds its own deck: four PFDs on
40 ps edges through 200 ohm with their pump (`cp4` through the bias block) and wire loads, the
monitor clocked from a reference source 0.2 ns ahead of r4 through 200 ohm into 60 fF, pair
(2, 1), controls on r3's edges. One transient holds rst for the given number of cycles, then
runs four segments, one skew of f2 each (-5, +5, -20, +20 ps): eight cycles with swap low,
eight with it high, the strobe, then rst for two cycles. vmon - vmb is read just before each
strobe; the gain is the line through the four points.

```
.venv/bin/python benches/monitor_gain.py --corner CORNER [--vdd V] --reset-cycles N --gain 0.48 --out build/mon-gain/LABEL/CORNER
```

Before is the earlier cell (`git show e37fa4a:spice/monitor.spice`) passed with `--monitor`
and `--reset-cycles 1`, the block deck's 16 ns; after is this branch with `--reset-cycles 80`.
Sizes are the skew read back at the tt gain of 0.48 mV/ps. Run folders:
`build/mon-gain/before/{tt,tt_1v71,tt_1v89}` and
`build/mon-gain/after/{tt,ss,ff,tt_1v71,tt_1v89}`, with `--vdd 1.71` and `--vdd 1.89` for the
tt supply points.

Before at tt in this bench reads 0.470 mV/ps; the block deck had given 0.48 with the pump's
bias from an ideal 125 uA and ran at ss and ff only at plus and minus 5 ps
(`pump-monitor.md`). Neither bench was run here for the earlier cell at ss and ff; those
figures are the block deck's.

| run | gain (mV/ps) | against tt | offset (ps) | vmon - vmb at -20, -5, +5, +20 ps (mV) | size of -5, +5 ps at 0.48 |
|---|---|---|---|---|---|
| before, tt | 0.470 | | +1.65 | -10.37, -2.78, +1.55, +8.51 | +16 %, -35 % |
| before, tt 1.71 V | 0.407 | -13 % | +1.61 | -9.07, -2.21, +1.30, +7.35 | -8 %, -46 % |
| before, tt 1.89 V | 0.534 | +14 % | +1.71 | -11.71, -3.40, +1.79, +9.68 | +42 %, -26 % |
| before, ss (block deck) | 0.29 | -40 % | | -, -1.48, +1.40, - | |
| before, ff (block deck) | 0.73 | +52 % | | -, -4.91, +2.36, - | |
| after, tt | 0.485 | | +1.67 | -10.74, -2.84, +1.58, +8.76 | +18 %, -34 % |
| after, tt 1.71 V | 0.422 | -13 % | +1.72 | -9.45, -2.37, +1.31, +7.59 | -1 %, -45 % |
| after, tt 1.89 V | 0.548 | +13 % | +1.66 | -12.05, -3.34, +1.83, +9.92 | +39 %, -24 % |
| after, ss | 0.302 | -38 % | +1.92 | -6.92, -1.54, +0.85, +5.30 | -36 %, -65 % |
| after, ff | 0.687 | +42 % | +2.06 | -15.35, -4.58, +2.14, +12.14 | +91 %, -11 % |

The sign is right at plus and minus 5 ps in every run. The offset (the skew at which vmon -
vmb crosses zero) is the same before and after in this bench, +1.65 and +1.67 ps at tt, so the
reference adds none; it is larger than the block deck's 0.6 ps, which we have not traced
(the bench feeds `cp4` through the bias block and clocks the monitor).

The reference holds the current, but the gain still moves -38 % and +42 % over the corners,
against -40 % and +52 % before: the current was the smaller part of the spread
(`monitor-gain-pump-delivery.md`). With VDD the gain moves 13 % each way, as it did before
(-13 % and +14 %), of which 5 % is now Vref. Neither the plan's +-10 % nor the size within 30 % at ss and ff is met, and at tt the
+1.7 ps offset alone puts +5 ps at -34 %.

### With the faster start-up

The same bench on this branch with the auto-zeroed preamplifier merged in. Before is the
cell of commit 8cba582 (passed with `--monitor`, `--reset-cycles 80`), after is commit
ac541f2 with `--reset-cycles 20`, now the bench's default. Run folders
`build/g/before/{tt,ss,ff,tt_1v71,tt_1v89}` and `build/g/after/{tt,ss,ff,tt_1v71,tt_1v89}`,
each with its `figures.txt` or the bench's printed figures beside it (`build/g/*.txt`).

```
.venv/bin/python benches/monitor_gain.py --corner CORNER [--vdd V] --reset-cycles N --gain 0.48 --out build/g/LABEL/CORNER [--monitor build/g/cells/monitor_before.spice]
```

| run | gain (mV/ps) | against tt | offset (ps) | vmon - vmb at -20, -5, +5, +20 ps (mV) | size of -5, +5 ps at 0.48 |
|---|---|---|---|---|---|
| before, tt | 0.4845 | | +1.22 | -10.36, -2.91, +1.88, +9.03 | +21 %, -22 % |
| before, ss | 0.3022 | -38 % | +1.45 | -6.63, -1.71, +1.07, +5.52 | -29 %, -56 % |
| before, ff | 0.6842 | +41 % | +1.49 | -14.83, -4.35, +2.57, +12.52 | +81 %, +7 % |
| before, tt 1.71 V | 0.4233 | -13 % | +1.29 | -9.10, -2.53, +1.60, +7.85 | +6 %, -34 % |
| before, tt 1.89 V | 0.5459 | +13 % | +1.17 | -11.63, -3.30, +2.16, +10.21 | +37 %, -10 % |
| after, tt | 0.4861 | | +1.22 | -10.38, -2.95, +1.89, +9.07 | +23 %, -21 % |
| after, ss | 0.3040 | -37 % | +1.64 | -6.66, -1.88, +1.02, +5.53 | -22 %, -57 % |
| after, ff | 0.6866 | +41 % | +1.44 | -14.84, -4.33, +2.61, +12.60 | +80 %, +9 % |
| after, tt 1.71 V | 0.4247 | -13 % | +1.31 | -9.12, -2.59, +1.60, +7.88 | +8 %, -33 % |
| after, tt 1.89 V | 0.5478 | +13 % | +1.17 | -11.66, -3.32, +2.17, +10.25 | +38 %, -10 % |

The start-up leaves the gain where it was: 0.486, 0.304 and 0.687 mV/ps, -37 % and +41 %
about tt, and -13 % and +13 % at 1.71 and 1.89 V, as before. The sign is right at plus and
minus 5 ps in every run. Only 20 cycles of reset now precede the first half. The cause of the spread
and the pump changes we tried are in `monitor-gain-pump-delivery.md`.

## Power

Supply current of the monitor's own source, averaged over the integrating halves of all
four segments, at tt (schematic, the runs above): 211.8 uW after against 198.1 uW before
(both with the preamplifier), so the start-up adds 13.7 uW: about 4 uA more in the OTA's tail,
now three times its reference, and 2.6 uA more in the vref divider. In reset 211.1
against 197.5 uW. At ss, ff, 1.71 V and 1.89 V after: 199.6, 228.7, 182.0 and 243.4 uW. The
budget is 0.3 mW. With the monitor alone in reset (`benches/monitor_startup.py`, tt) it is
213.5 uW.

The first cell of this note, without the preamplifier, drew 134.6 uW after and 104.6 uW
before. `benches/blocks/power_loop.sp` at tt (`ngspice -b benches/blocks/power_loop.sp`, log in
`build/mon-gain/power_loop`) ran without errors and reads the monitor at 0.025 mW: it averages
from 32 to 132 ns, while the reference is still starting from zero. The other groups read
lines and buffers 2.24, PFDs, pump and samplers 0.76 and bias 0.92 mW.

## Load on the reference net

`clk` is one minimum inverter (0.84 and 0.42 um by 0.15 um, about 2 fF). In `ribspur_loop`
it takes `ref`, the master line's input, and we added `cw_ref_mon`, 20 fF for 100 um of route
to the monitor beside the PFDs. `ref` carried about 100 fF before (40 fF of route, the line's
first inverter, 12 and 6 um by 0.3 um, and the DLL detector's minimum inverter), so the load
grows by about a fifth; through the 50 ohm that the loop bench drives it with, that is about
1 ps more delay on every master tap alike. `power_loop.sp` carries the same 20 fF.

## Not done

- Mismatch draws, pairs other than (2, 1) and the crossed corners.
- The OTA's loop stability checked only by the settling waveforms above, not by a loop-gain
  run.
- `benches/blocks/pump_monitor.sp` was brought to the new ports and an 80-cycle reset but not
  run.
