# Dividers and lane buffers

The VCO drives `cml_div2` DC-coupled. Its two CML latches give I (ip, in) from the master
and Q (qp, qn) from the slave at 1.6 GHz. Four `cml2cmos` turn them into the CMOS lane
clocks I, Q, Ib and Qb, each loaded by one `lane_load`. `tspc_div16` takes lane I down to the
100 MHz feedback clock, and a `tspc_dummy` on each of Q, Ib and Qb gives those lanes the same
clock load. Every figure below is from schematic simulation.

## cml_div2

Each latch has a 1.6 mA tail mirrored 1:17.75 from the 90 uA that `bias` sends into the diode,
32 um clock switches, 20 um sense and regenerative pairs and 370 ohm `res_high_po_5p73`
loads, for about 0.45 V of differential swing under the lane buffers. The clock arrives at
about 1.04 V common mode (the VCO's), so the tail node sits near 0.3 V and the tails are
wide, L = 0.5 devices. Tails and clock switches are single wide devices rather than m=
multiples, because the kit draws one mismatch value for all copies of an m= instance (see
div-mismatch-multiplier.md). The tail was 1.6 mA in the first cut. It was cut to 1.44 mA for
power, with the loads kept, and no further, because every lower tail we tried also raised the
divider's own I/Q error under mismatch (div-clock-imbalance.md). It is back at 1.6 mA, now with
370 ohm loads so that the swing stays, for quadrature margin (div-quad-own-seeds.md).

## cml2cmos

The CML outputs sit 0.3 V under VDD, above any inverter trip point, and the block has no bias
input. Each side is therefore AC-coupled (200 fF MIM) into its own inverter held at its trip
point by a 23 kohm feedback resistor (`res_xhigh_po_1p41`, 16 um long): inn drives the a side (6/18 um, output b) and inp the c
side (8/10 um, output d). d is turned over by a second self-biased inverter (3/6 um, output
d2), AC-coupled through 50 fF so that it does not read the first inverter's trip point. b and
d2 then pull one node e down through two NMOS, 6 and 3 um, so the lane edge lands between the
two single-ended crossings with two thirds of its weight on the falling edge of inn. One
12/28 um inverter drives the 250 fF lane load.

Only the rising lane edges are timed, so every device on the path to a rising lane edge is the
wide one of its pair, and the other is kept small to save current; the lane is high for
somewhat more than half its period. The forms tried on the way, with their spread and power,
are in div-lane-skew.md. The coupling time constant is a few ns, so a run must start the
divider outputs near their running mean or wait out the settling (div-coupling-preset.md).

## tspc_div16 and tspc_dummy

Four TSPC toggle stages in ripple, then two inverters to out. rstb low cuts each stage's
output pull-down and holds every qb high, a static state that needs no clock. Stage nodes
are plain names at the block level, for presets:

| node | meaning |
|---|---|
| q1 .. q4 | stage outputs; qk clocks stage k+1, q4 drives the output buffer |
| qb1 .. qb4 | flop outputs, inverse of qk |
| x1 .. x4, y1 .. y4 | first and second latch nodes of each stage |
| pd, ny, nc, nr + stage number | stack nodes |
| ob | between the two output inverters |

With q1..q4 preset low, the first rising lane I edge ripples straight through to a rising
out. `tspc_dummy` is a running copy of stage 1 with its reset devices held off.

## Loads each block puts on its driver

| input | load | how found |
|---|---|---|
| `cml_div2` ckp, ckn | 46 fF a side | small-signal at 1.0 V common mode, tt (two 32 um clock gates) |
| `cml2cmos` inp, inn | 14 fF each for the first form, so 28 fF on each divider output; not measured again for the present one | small-signal at the running bias, 1.6 GHz, tt |
| `tspc_div16` clk | 6.2 fF | charge over a full 40 ps edge, tt |
| `tspc_dummy` clk | 6.2 fF | same run |
| `lane_load` in | 249 fF (209 fF of gate, 40 fF `cw_lane`) | same run |
| `cml_div2` ib | diode NMOS 8/0.5 um at 90 uA | |

## Results

`benches/div.py` runs the VCO at band 8 and vctrl 0.9 V with `bias`, the divider, the four
buffers, the TSPC and dummies, and prints the figures; `benches/blocks/div_sine.sp` drives the
same circuit from a 0.4 V-a-side sine through 100 ohm, `benches/blocks/div_toggle.sp` sweeps
that clock for the toggle range, and `benches/blocks/div_tspc.sp` drives the TSPC alone.
Power is the mean over the last 14 ns of the run.

Sign-off runs of the div bench on the present blocks (`signoff sim signoff/ribspur.toml div
--corner C -j 3`, schematic, ten mismatch samples each), with the mean power over the ten
samples:

| corner | quad_error_deg, samples 1 to 10 | worst | cml mW | lanes mW (four) | TSPC mW | lane samplers mW | run a sample |
|---|---|---|---|---|---|---|---|
| tt | 0.76 0.40 0.60 0.85 1.14 0.36 0.24 0.50 0.69 1.58 | 1.58 | 4.92 | 10.56 | 0.41 | 2.60 | 142 s |
| ss | 1.40 0.91 0.99 0.94 1.51 0.68 0.80 0.99 1.04 1.86 | 1.86 | 3.71 | 9.51 | 0.39 | 2.73 | 134 s |
| ff | 0.44 0.26 0.36 0.71 0.91 0.26 0.27 0.29 0.57 1.14 | 1.14 | 6.53 | 12.74 | 0.43 | 2.77 | 127 s |

Three runs shared the machine with other work, so a sample took longer than the 45 to 52 s of
a quiet machine; the bench still simulates 26 ns a sample. The divider's own differential
outputs alone read up to 1.07 deg at ss (sample 3), and 0.70 deg in the worst sample.

Toggle range (`div_toggle.sp`, nominal, with that corner's header): the divider divides
exactly by two from a 2.5 and a 4.0 GHz clock at tt, ss and ff, with both 0.4 and 0.3 V a
side, and the lanes switch rail to rail. The differential swing is 0.40 to 0.49 V. The TSPC
was not changed and was not run again: it divides by 16 at 1.6 GHz (0.19 mW at tt, clock
drive not included), at 2.0 and 3.2 GHz at ss and at 3.2 GHz at ff, and holds out and q1 low
while rstb is low with the clock running.

## Open items

- In the worst hand-run samples most of the error is the divider's, under an unequal VCO
  swing (`div-clock-imbalance.md`), which the lane buffer cannot remove. On hand-run seeds 1
  to 10 at ss, which are other draws than the sign-off run's, the present blocks read over
  2 deg in two samples (2.44 and 3.43 deg; `div-lane-skew.md`).
- The lane buffers take 2.64 mW a lane at tt against the plan's 2.5 mW, and the divider
  4.92 mW against 4.5 mW. A 1.28 mA tail (80 uA from `bias`) would take the divider to about
  4.4 mW; rerunning the sign-off samples with it read a worst of 1.945 deg at ss and
  1.61 deg at tt (ff and the toggle range not run with it).
- A lane is high for 59 % of its period at tt and 63 % at ss, because only its rising edge
  is timed. The lane samplers must not rely on a balanced duty cycle.
- Not run on the present blocks: the crossings (ss process cold, ff process hot at low
  supply), the VCO at other band codes or vctrl, and the loop bench.
