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

A switched capacitor carries no current at the operating point, so the reference starts from
zero and the OTA must slew the follower's gate by about 0.6 V. The degeneration lets the tail
do that on a smaller cg at the same bandwidth. At tt, with the monitor alone and clk running
and vref still at 0.2 VDD, x reaches 0.354 V (1.7 % under vref, the OTA's systematic offset)
in about 0.6 us. ss is slower: in the ss gain run below, the monitor's supply still rose 1 %
from the first segment to the last after 0.8 us. These settling runs were scripts in the run
folder, not benches. The logic keeps `mon_rst` high for microseconds before the first
comparison, so the loop is unaffected, but every bench that uses the monitor's result must
run the clock for 0.8 us or more first. `benches/blocks/pump_monitor.sp` now holds rst for 80
cycles, as the runs of `benches/monitor_gain.py` below do.

The reference current at the end of 0.9 us (monitor alone, clk running, 850 to 900 ns):

| corner | x (V) | reference leg (uA) | per volt of x (uS) |
|---|---|---|---|
| tt | 0.339 | 14.6 | 43.1 |
| ss | 0.319 | 15.5 | 48.6 |

Per volt of x it moves with the MIM (cap high at ss, +11.5 %), so I/C holds.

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

## Power

Supply current of the monitor's own source, averaged over the integrating halves of all
four segments, at tt (schematic, the runs above): 134.6 uW after against 104.6 uW before, so
the reference adds about 30 uW (the OTA's 4 uA tail and its 4 uA reference, the 2.6 uA vref
divider, the phase generator, and 1.25 times the mirrored legs). In reset it is 133.9 uW.
The budget is 0.3 mW. At ss, ff, 1.71 V and 1.89 V after: 128.6, 137.2, 117.9 and 151.7 uW.

`benches/blocks/power_loop.sp` at tt (`ngspice -b benches/blocks/power_loop.sp`, log in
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
