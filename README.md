# ribspur

ribspur is an integer-N charge-pump PLL for SKY130 at 1.8 V (±5 %, -40 to 125 °C). It clocks
the receive side of a four-lane 6.4 Gb/s quarter-rate link with four 1.6 GHz lane clocks 90°
apart. A 100 MHz reference and N = 32 set a 3.2 GHz LC VCO with a 4-bit MIM band bank; a CML
divide-by-2 feeds the four lane buffers, and a TSPC divide-by-16 on lane I closes the loop.

The loop boosts its spur frequency with delay lines. A master line on the reference and a
slave line on the feedback clock, both on the DLL's control voltage, give four phases each.
Four PFDs drive one four-input pump, so the pump corrects four times a reference period and
its ripple lands at 400 MHz. A monitor compares successive phase intervals; its sign will
drive a 5-bit trim of the slave-side phase buffers, so that line mismatch does not bring the
100 MHz spur back.

```
 ref 100M ─┬─ master vcdl ─ m1..m4 ─ phase_buf x4 (code 16) ─ r1..r4 ─┐  PFD k: (r_k, f_k)
           └─ dll_pd (ref vs m4) ─► vdl ─┐                            ├─► 4x pfd ─► cp4 ─► lpf ─► vctrl
 fb 100M ─── slave vcdl (vdl) ─ s1..s4 ─ phase_buf x4 (trim) ─ f1..f4 ┘      │                      │
   ▲            monitor, lksamp ◄── up/dn of all four PFDs, taps r1..r4 ─────┘                      │
   │                                                                                                ▼
 tspc_div16 ◄── lane I ◄─ cml2cmos x4 ◄─ cml_div2 (I, Q) ◄─────────────────────── vco (LC, band[3:0])
   (tspc_dummy on Q, Ib, Qb)       └─► lane clocks I, Q, Ib, Qb
```

The blocks, their ports and interfaces are in `docs/blocks.md`; each is one hand-written
subcircuit in `spice/`. `spice/ribspur_top.spice` joins the reference side (`ribspur_loop`) and the clock side
(`ribspur_clock`), each of which holds only instances and wire loads, with one supply pin a block group.
The top level also brings the master taps r1 to r4 and the slave taps f1 to f4 out to the
logic as `tap_r1` to `tap_f4`, each through a `tap_buf`.

## Results

Every figure below is from schematic simulation with the kit's models, or from the z-domain
model fitted to schematic block runs; nothing is drawn or extracted yet. Unless a row says
otherwise, each comes from the clean-clone sign-off run of commit 6e72dc4 (`.ci/run`, CI=true,
empty HOME); the commit after it changes only the logic bench's band expectation, the docs
and the lock plot.

| row (limit) | tt | ss | ff | run |
|---|---|---|---|---|
| vco_low_edge (at most 3.12 GHz) | 3.043 | 3.018 | 3.055 | `benches/vco.py --points 3`, 16 bands |
| vco_high_edge (at least 3.28 GHz) | 3.389 | 3.416 | 3.356 | the same |
| band_overlap (at least 20 %) | 74.21 | 65.14 | 79.9 | the same |
| vco_switch_oxide (project row, at most 1.95 V) | 1.816 | 1.726 | 1.906 | the same, bands 0 and 15 at both ends of vctrl (`docs/notes/vco-oxide-stress.md`) |
| vco_varactor_oxide (project row, at most 2.071 V) | 1.858 | 1.755 | 1.951 | the same |
| quad_error (at most 2 deg, 10 mismatch samples) | 1.125 worst of 10 | 1.490 worst of 10 | 0.763 worst of 10 | `benches/div.py` through `ribspur_clock`; on 30 draws of our own seeds the ss mean + 3 sigma is 2.026 deg against the plan's 2 (`docs/notes/div-quad-own-seeds.md`, pending) |
| bandwidth_low, bandwidth_high (3 to 5 MHz) | 3.793 | 3.499 | 3.979 | model, `benches/loop.py model` |
| peaking (at most 2 dB) | 1.022 | 0.870 | 1.240 | model, the same |
| cold_lock (at most 20 us, one band retry) | 15.69 | 15.69 | 15.69 | model, `model/coldlock.py` on the RTL's own counts |
| dll_offset (project row, at most 20 ps) | 9.244 | 6.850 | 5.743 | schematic, the model bench's DLL lock run from rst, no mismatch (`docs/notes/dll-detector-offset.md`) |
| lock_typical, lock (locked = 1) | 1 | 1 | 1 | `benches/loop.py loop`, both runs below |
| model_agreement (at most 20 %) | 13.13 | 10.04 | 11.62 | the same, the larger of the two runs' gaps to the model |
| power (at most 25 mW) | 22.80 | | | the same, ten cycles on the whole deck; the lane and logic loads' own inverters, 2.60 mW, read apart |
| logic_cases, logic_bench, logic_reset | 19 cases, 0 failures, 0 unknowns | | | `benches/logic.py` (cocotb on Icarus, reset test), design run on the final commit; the CI run of 6e72dc4 read 7 failures, all one check (`docs/notes/logic-band-expectation.md`) |

### Closed loop

The whole transistor deck takes about an hour a corner to settle, so the loop bench makes the
specification's two runs instead (`docs/notes/loop-run-split.md`). The settling run has the
reference side (bias, both lines, phase buffers, PFDs, lock samplers, monitor, pump, filter,
and the tap buffers with their logic loads) on transistors and a behavioural VCO and
divide-by-32 fitted at the corner; it starts with the feedback 1.08 ns behind and runs 650 ns.
The ten-cycle run is the whole deck on transistors. It starts in lock: the tank is kicked
about its own running common mode, read from a 12 ns pre-run, and vctrl is preset from a
40 ns pre-run started the same way (`docs/notes/loop-ten-cycles-in-lock.md`). The feedback
is placed about 0.2 ns behind the reference at the first compare.

| figure | tt | ss | ff |
|---|---|---|---|
| settling run: feedback behind at the first compare (ns) | 1.086 | 1.098 | 1.069 |
| settling run: worst skew over the last 20 cycles (ps) | -12.9 | 8.9 | -24.4 |
| settling run: skews within +-50 ps after the first compare (us) | 0.167 | 0.188 | 0.157 |
| settling run: vctrl, second half minus first half of the window (mV) | 0.27 | -0.05 | 0.79 |
| settling run: largest gap to the model (% of the first error) | 4.52 | 5.90 | 4.20 |
| ten cycles: feedback period off 10 ns over the two periods before the first compare (ps) | -0.18 | -0.16 | 0.02 |
| ten cycles: reference and divider edges | 10, 10 | 10, 10 | 10, 10 |
| ten cycles: mean skew at the first and last compare (ps) | 132.3, 52.1 | 133.9, 60.3 | 138.3, 42.9 |
| ten cycles: vctrl rise over the ten cycles (mV) | 48.4 | 44.0 | 52.3 |
| ten cycles: largest gap to the model from the deck's own state (% of the first error) | 13.13 | 10.04 | 11.62 |
| ten cycles: time `late` is high (ns) | 0 | 0 | 0 |
| preset band, Kvco (MHz/V), pump current (uA) | 7, 71.9, 1000 | 7, 70.3, 794 | 8, 71.6, 1255 |

In the ten cycles the model runs from the deck's own state at the first compare: the mean of
the four PFD errors, the filter's three node voltages and the VCO's frequency offset read
from the feedback period. Before the tank was started about its own common mode, the same
deck at tt took a 114 ps step only to 71 ps in ten cycles while the model took it to 23 ps
(clean-clone CI run of commit d5e9091).

The lock transient at tt, `docs/plots/lock_transient.png`, is the tt settling run above
drawn by the bench's own plot function from that run's waveforms (`make loop` draws the same
from its own run).

### Power by block at tt

Ten cycles of the whole deck from lock, one supply source a block group (the tt run above):

| block group (supply) | mW | plan (mW) |
|---|---|---|
| bias (`vdd_bias`) | 0.74 | 0.5 |
| lines, DLL detector, phase buffers, tap buffers (`vdd_line`) | 2.37 | 1.5 |
| PFDs, lock samplers, pump (`vdd_pump`) | 0.59 | 1.0 |
| monitor (`vdd_mon`) | 0.10 | 0.3 |
| VCO (`vdd_vco`) | 2.97 | 3.0 |
| CML divide-by-2 (`vdd_div`) | 5.47 | 4.5 |
| four lane buffers with their 250 fF loads (`vdd_lane`) | 10.13 | 10.0 |
| TSPC divide-by-16 and dummies (`vdd_tspc`) | 0.42 | 0.5 |
| **IP total** | **22.80** | 21.3 |
| lane and logic loads' own inverters, apart (`vdd_load`) | 2.60 | |

The plan column is the split of `docs/blocks.md` (Power). The divider's tails went from 1.44
to 1.6 mA for the quadrature spread, and four groups are over their lines by 0.13 to
0.97 mW; the total holds the specification's 25 mW with 2.20 mW to spare
(`docs/notes/power-budget.md` gives the earlier split).

The lane loads (`benches/lane_load.spice`) model the lane samplers' clock inputs, and the
logic loads (`benches/logic_load.spice`) the flops on each tap pin. The power that the IP's
buffers deliver into them is counted in their groups; the loads' own inverters draw from a
bench supply of their own and are shown apart, not summed into the IP's figure.

### Logic and model

The start-up logic (`rtl/`, `docs/logic.md`) locks from cold in the cocotb bench on the tt,
ss and ff VCO tables of the present VCO (`tests/cases/`), and the model counts the same
sequence to the cycle with one band retry added (`docs/model.md`). The model's bandwidth and
peaking come from the blocks measured at each corner: Kvco, pump current, filter values, line
delay and DLL lock time.

### CPU time

Minutes of each bench in the clean-clone CI run of commit 6e72dc4, which took about 60 minutes
on the 8-core machine from the virtual environment's set-up to the verdict. Loop figures are
ngspice's own wall times as the bench prints them; the others are the run folder's span from
first to last file written. The machine was fully loaded, so these overstate CPU.

| bench | minutes | runs |
|---|---|---|
| loop, one corner | 36 to 39 (about 50 CPU) | block presets about 5, the two pre-runs about 8, settling run 16.8 to 17.6 beside the ten cycles 23.5 to 24.7 |
| model, one corner | 5.7 to 6.6 | VCO bands, pump curve, DLL lock run, line gain, pump and filter |
| VCO, one corner | 5.1 to 5.6 | 48 points at 3 a band |
| div, 30 mismatch samples | 58 in all | 26 ns of the clock side a sample, about 2 each |
| logic | 2.0, 4 jobs | 19 cocotb cases and the reset test |

With the two planted faults (the filter fault reruns the model bench at each corner, the logic
fault the logic bench) CI comes to about 270 single-thread minutes, over the 180 that keep it
inside 120 minutes on a 2-core machine (`ci_cpu_time` in `signoff/pending`).

Rows that are not met yet, and parts not built yet, are listed in `signoff/pending`.

## Set-up and use

Two commands do everything on a fresh machine, from the project's root. The first runs the
closed loop on transistors at the typical corner and writes `docs/plots/lock_transient.png`;
the second runs the tests, the one that `.ci/run` calls.

```
make loop
make test
```

Both build a Python environment in `.venv` from `requirements.txt` (numpy, scipy, control,
matplotlib, pytest, cocotb). `make vco`, `make div`, `make model` run those benches at
`CORNER=tt|ss|ff`, `make logic` runs the logic bench (Icarus Verilog 13 on the PATH),
`make div-draws` runs the divider on 30 own mismatch seeds, `make check-filter` fits the filter
at tt into the typical loop, and `make cpu-report RUN=build/signoff/ribspur` prints the CPU
minutes of each bench of a sign-off run.

The project needs `ngspice` (45, with its `d_cosim` code model and Icarus shim `ivlng`),
Icarus Verilog (13), the SKY130 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off
tool. `make signoff` runs `signoff run signoff/ribspur.toml`. Its last line
is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
failed is on the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | the blocks, one subcircuit a file, and `ribspur_top` |
| `benches/` | command benches (`vco.py`, `div.py`, `loop.py` for the model and loop benches, `logic.py`), measurement code, block decks, behavioural bench aids, the RTL release wrapper of the loop runs (`cosim/`) |
| `model/` | the sampled z-domain loop on python-control, the model's agreement with a transistor run, the cold-lock bound, the plant of the logic bench |
| `rtl/` | the start-up sequencer, lock detector and registers in SystemVerilog |
| `tests/` | pytest tests of the measurement code, bench helpers and model; the cocotb cases (`tests/logic/`); planted faults (`tests/faults/`) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `docs/` | block contract, design notes, plots |
| `doc/` | the design review record |
