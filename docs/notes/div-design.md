# Dividers and lane buffers

The VCO drives `cml_div2` DC-coupled. Its two CML latches give I (ip, in) from the master
and Q (qp, qn) from the slave at 1.6 GHz. Four `cml2cmos` turn them into the CMOS lane
clocks I, Q, Ib and Qb, each loaded by one `lane_load`. `tspc_div16` takes lane I down to the
100 MHz feedback clock, and a `tspc_dummy` on each of Q, Ib and Qb gives those lanes the same
clock load. Every figure below is from schematic simulation.

## cml_div2

Each latch has a 1.6 mA tail mirrored 1:16 from the 100 uA that `bias` sends into the diode,
32 um clock switches, 20 um sense and regenerative pairs and 410 ohm `res_high_po_5p73`
loads, for about 0.5 V of differential swing under the lane buffers. The clock arrives at
about 1.04 V common mode (the VCO's), so the tail node sits near 0.3 V and the tails are
wide, L = 0.5 devices. Tails and clock switches are single wide devices rather than m=
multiples, because the kit draws one mismatch value for all copies of an m= instance (see
div-mismatch-multiplier.md). The 1.6 mA tail, up from 1.2 mA, buys edge speed at ss, where the
bias current is lowest and the loads are highest, and with it lane skew.

## cml2cmos

The CML outputs sit 0.3 V under VDD, above any inverter trip point, and the block has no bias
input. Each side is therefore AC-coupled (200 fF MIM) into its own inverter (5/16 um) held at
its trip point by a 15 kohm feedback resistor. The inp side (b) and the inn side turned over
once more (d2) then drive one node e through two half-size inverters, so the lane edge lands
midway between the two single-ended crossings. An 8/16 and an 18/36 inverter drive the 250 fF
lane load. This replaces the first-cut differential amplifier (div-lane-skew.md); the ports
and senses are those of the block contract. Sizes were set from each device's skew
sensitivity, found by a 10 mV gate offset in one lane, times the kit's threshold spread for
its size: the input PMOS carried the largest share, so it is the widest device. The coupling
time constant is about 3.5 ns, so a run must start the divider outputs near their running
mean or wait out the settling (div-coupling-preset.md).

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
| `cml2cmos` inp, inn | 14 fF each, so 28 fF on each divider output | small-signal at the running bias, 1.6 GHz, tt |
| `tspc_div16` clk | 6.2 fF | charge over a full 40 ps edge, tt |
| `tspc_dummy` clk | 6.2 fF | same run |
| `lane_load` in | 249 fF (209 fF of gate, 40 fF `cw_lane`) | same run |
| `cml_div2` ib | diode NMOS 8/0.5 um at 100 uA | |

## Results

`benches/div.py` runs the VCO at band 8 and vctrl 0.9 V with `bias`, the divider, the four
buffers, the TSPC and dummies, and prints the figures; `benches/blocks/div_sine.sp` drives the
same circuit from a 0.4 V-a-side sine through 100 ohm; `benches/blocks/div_tspc.sp` drives
the TSPC alone. Power is the mean over the last 14 ns of the run.

| run | corner | quad_error_deg | fb_mhz | cml mW | lanes mW (four) | TSPC and dummies mW | run time |
|---|---|---|---|---|---|---|---|
| `div.py` nominal | tt | 0.002 | 99.79 | 5.46 | 12.09 | 0.41 | 51 s |
| `div.py` nominal | ss | 0.002 | 99.61 | 4.10 | 11.14 | 0.39 | 45 s |
| `div.py` nominal | ff | 0.002 | 99.57 | 7.26 | 14.10 | 0.44 | 52 s |

Mismatch samples with `div.py --seed N` (kit mismatch sections, `.option seed=N`), each run
42 to 67 s with two runs sharing the machine:

| corner | seeds | quad_error_deg |
|---|---|---|
| tt | 1 to 6 | 1.24, 1.56, 1.08, 0.87, 0.71, 0.43 |
| ss | 1 to 10 | 1.35, 2.33, 1.57, 1.62, 0.64, 0.36, 1.41, 0.38, 1.12, 0.81 |
| ff | 1 to 3 | 0.95, 1.15, 0.77 |

The sine-driven deck, seeds 1 to 10, gives a worst of 1.27 deg at tt, 1.59 at ss and 1.01 at
ff; the divider's own share (its differential outputs alone) is at most 0.76, 0.90 and 0.55
deg. The same seed is a different sample in the two benches, because the random draws follow
the netlist. In seed 2 at ss the divider alone reads 1.05 deg, the most of any sample seen.

Toggle range (`div_sine.sp`, 0.4 V a side, nominal): the divider divides exactly by two at
2.5 and 4.0 GHz at tt, ss and ff with 0.48 to 0.53 V of differential swing, and at ss also
with 0.3 V a side. The TSPC divides by 16 at 1.6 GHz (0.19 mW at tt, clock drive not
included), at 2.0 and 3.2 GHz at ss and at 3.2 GHz at ff, and holds out and q1 low while rstb
is low with the clock running. At the crossings (ss process at -40 C and 1.71 V, ff process at
125 C and 1.71 V) the divider toggles at 2.5 and 4.0 GHz and the TSPC at 2.0 GHz (run before
the last change of the lane buffer's input PMOS, which does not touch either block).

## Open items

- The specification's 2 deg quadrature limit is missed by one of ten ss samples (2.33 deg,
  seed 2); the other ss samples reach 1.62 deg. The lane buffers' per-lane delay spread from
  threshold mismatch is 0.57 ps rms by the sensitivity sum (`div_sine.sp` at tt, 10 mV on
  each gate in turn); we estimate that about 0.45 ps would leave margin. A buffer with wider
  input NMOS (7 um), interpolator and middle stage reads 0.51 ps but adds 0.9 mW at tt
  across the four lanes.
- Power is over the plan: the four buffers take 12.1 mW at tt against 9.2 mW, the divider
  5.5 mW against 6 mW, the TSPC and dummies 0.41 mW against 0.6 mW; 18.0 mW in all against
  15.8. Of each buffer's 3.0 mW, 1.3 mW charges the lane load.
- Not run: the sign-off command on the present lane buffer (one earlier `signoff sim` of this
  bench at tt read 0.97 to 2.06 deg over its ten samples, with 10 um input PMOS), mismatch
  samples beyond those listed, and the VCO at other band codes or vctrl.
