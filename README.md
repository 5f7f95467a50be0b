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

## Results

Every figure below is from schematic simulation with the kit's models, or from the z-domain
model fitted to schematic block runs; nothing is drawn or extracted yet. Each names the run
that made it: a clean-clone sign-off run (`.ci/run` on the commit named) or a design run of
the bench on the circuits of this commit.

| row (limit) | tt | ss | ff | run |
|---|---|---|---|---|
| vco_low_edge (at most 3.12 GHz) | 3.047 | 3.023 | 3.058 | `benches/vco.py`, 16 bands, clean-clone sign-off run of commit 5bb4b90 |
| vco_high_edge (at least 3.28 GHz) | 3.399 | 3.429 | 3.364 | `benches/vco.py`, the same run |
| band_overlap (at least 20 %) | 73.0 | 63.8 | 79.0 | `benches/vco.py`, the same run |
| quad_error (at most 2 deg, 10 mismatch samples) | 1.58 worst of 10 | 1.874 worst of 10 | 1.147 worst of 10 | `benches/div.py`, clean-clone CI run of commit e959e52; thin margin, and hand-run seeds 1 to 10 give two ss samples past 2 deg (`docs/notes/div-quad-draws.md`) |
| bandwidth_low, bandwidth_high (3 to 5 MHz) | 3.763 | 3.476 | 3.854 | model, `benches/loop.py model`, clean-clone CI run of commit e959e52 |
| peaking (at most 2 dB) | 1.023 | 0.869 | 1.257 | model, the same runs |
| cold_lock (at most 20 us, one band retry) | 15.69 | 15.69 | 15.69 | model, `model/coldlock.py` on the RTL's own counts |
| dll_offset (at most 20 ps) | 9.244 | 6.85 | 5.743 | model, `signoff sim signoff/ribspur.toml model --corner C` on commit 49e3db4, the DLL's lock run from rst (`docs/notes/dll-detector-offset.md`) |
| lock_typical, lock (locked = 1) | 1 | 1 | 1 | `benches/loop.py loop`, clean-clone CI run of commit e959e52, both runs below |
| model_agreement (at most 20 %) | 4.81 | 5.83 | 7.11 | `benches/loop.py loop`, the same run, settling run against the model (`docs/notes/model-agreement-filter-state.md`) |
| power (at most 25 mW) | 22.64 | | | `benches/loop.py loop`, the same run, ten cycles on the whole deck; the lane loads' own inverters, 2.58 mW, read apart |
| logic_cases, logic_bench, logic_reset | 19 cases, 0 failures, 0 unknowns | | | `benches/logic.py` (cocotb on Icarus, reset test) |

The VCO bench now runs 3 vctrl points a band in sign-off, since its rows use only each band's
two ends; the figures above are from its earlier 5-point run of the same VCO.

### Closed loop

The whole transistor deck takes about an hour a corner to settle, so the loop bench makes the
specification's two runs instead (`docs/notes/loop-run-split.md`). The settling run has the
reference side (bias, both lines, phase buffers, PFDs, lock samplers, monitor, pump, filter)
on transistors and a behavioural VCO and divide-by-32 fitted at the corner; it starts with the
feedback 1.08 ns behind and runs 700 ns. The ten-cycle run is the whole deck on transistors,
started in lock with the feedback about 0.1 ns behind.

| figure | tt | ss | ff |
|---|---|---|---|
| settling run: feedback behind at the first compare (ns) | 1.082 | 1.094 | 1.064 |
| settling run: worst skew over the last 20 cycles (ps) | -9.6 | 10.2 | -21.1 |
| settling run: skews within +-50 ps after the first compare (us) | 0.167 | 0.187 | 0.167 |
| settling run: vctrl, second half minus first half of the window (mV) | 0.23 | -0.11 | 0.14 |
| settling run: largest gap to the model (% of the first error) | 4.81 | 5.83 | 7.11 |
| ten cycles: reference and divider edges | 10, 10 | 10, 10 | 10, 10 |
| ten cycles: mean skew at the first and last compare (ps) | 113.9, 70.6 | 136.4, 111.5 | 89.2, 42.1 |
| ten cycles: vctrl rise over the ten cycles (mV) | 57.6 | 72.2 | 43.6 |
| ten cycles: time `late` is high (ns) | 0 | 0 | 0 |
| preset band, Kvco (MHz/V), pump current (uA) | 7, 71.4, 1000 | 7, 70.0, 794 | 7, 69.7, 1255 |

Each column is the clean-clone CI run of commit e959e52 (`.ci/run`, schematic). A run of
`signoff sim signoff/ribspur.toml loop --corner C` on the same circuits before the model was
mended gave the same figures but the model's gap, 15.76, 16.25 and 20.74 %: the old model
started from the wrong filter state (`docs/notes/model-agreement-filter-state.md`).

The loop settles within 22 ps of the reference at every corner, since the pump's charge at
zero error was cut from 15 to 31 fC to within -2.2 to +1.0 fC (`docs/notes/pump-static-error.md`);
before, it settled about 40 ps ahead. The lock transient at tt,
`docs/plots/lock_transient.png`, is the tt run above drawn by the bench's own plot (`make
loop` draws the same from its own run).

### Power by block at tt

Ten cycles of the whole deck from lock, one supply source a block group (the tt run above):

| block group (supply) | mW | plan (mW) |
|---|---|---|
| bias (`vdd_bias`) | 0.74 | 0.5 |
| lines, DLL detector, phase buffers (`vdd_line`) | 2.24 | 1.5 |
| PFDs, lock samplers, pump (`vdd_pump`) | 0.59 | 1.0 |
| monitor (`vdd_mon`) | 0.10 | 0.3 |
| VCO (`vdd_vco`) | 3.13 | 3.0 |
| CML divide-by-2 (`vdd_div`) | 4.95 | 4.5 |
| four lane buffers with their 250 fF loads (`vdd_lane`) | 10.47 | 10.0 |
| TSPC divide-by-16 and dummies (`vdd_tspc`) | 0.42 | 0.5 |
| **IP total** | **22.64** | 21.3 |
| lane loads' own inverters, apart (`vdd_load`) | 2.58 | |

The plan column is the split of `docs/blocks.md` (Power). Five groups are still over their
lines, by 0.13 to 0.74 mW; the total holds the specification's 25 mW with 2.36 mW to spare
(`docs/notes/power-budget.md`).

The lane loads (`benches/lane_load.spice`) model the lane samplers' clock inputs. The power
that the lane buffers deliver into their 250 fF is counted in the lane figure; the loads' own
inverters draw from a bench supply of their own and are the samplers' power, so they are
shown apart and not summed into the IP's figure.

### Logic and model

The start-up logic (`rtl/`, `docs/logic.md`) locks from cold in 13.69 us on the tt, ss and ff
VCO tables in the cocotb bench, and the model counts the same sequence to the cycle with one
band retry added (`docs/model.md`). The model's bandwidth and peaking come from the blocks
measured at each corner: Kvco, pump current, filter values, line delay and DLL lock time.

### CPU time

Minutes of each bench in the clean-clone CI run of commit e959e52, which took 46 minutes on
the 8-core machine from the virtual environment's set-up to the verdict. Loop figures are
ngspice's own wall times as the bench prints them; the others are the run folder's span from
first to last file written, with the machine fully loaded, so they overstate CPU a little.

| bench | minutes | runs |
|---|---|---|
| loop, one corner | about 30 | block presets about 4, settling run 11.1 to 11.5, ten cycles with their pre-run 13.6 to 14.3 (two runs at once) |
| model, one corner | 6.1 to 6.9 | VCO bands, pump curve, DLL lock run, line gain, pump and filter |
| VCO, one corner | 5.8 to 6.7 | 48 points at 3 a band |
| div, 30 mismatch samples | 59 in all | 26 ns of the divider deck a sample |
| logic | 2.7, 4 jobs | 19 cocotb cases and the reset test |

With the two planted faults (the filter fault reruns the model bench at each corner, the logic
fault the logic bench) CI comes to about 210 to 220 single-thread minutes, over the 180 that
keep it inside 120 minutes on a 2-core machine. The loop's pre-runs wait on the VCO's slow
start (`docs/notes/loop-run-split.md`).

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
`CORNER=tt|ss|ff`, and `make logic` runs the logic bench (Icarus Verilog 13 on the PATH).

The project needs `ngspice` (45), Icarus Verilog (13), the SKY130 kit under `$PDK_ROOT`, and `signoff`, the
project's sign-off tool. `make signoff` runs `signoff run signoff/ribspur.toml`. Its last line
is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
failed is on the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | the blocks, one subcircuit a file, and `ribspur_top` |
| `benches/` | command benches (`vco.py`, `div.py`, `loop.py` for the model and loop benches, `logic.py`), measurement code, block decks, behavioural bench aids |
| `model/` | the sampled z-domain loop, the cold-lock count, the plant of the logic bench, and the averaged loop that sets the loop bench's filter preset |
| `rtl/` | the start-up sequencer, lock detector and registers in SystemVerilog |
| `tests/` | pytest tests of the measurement code, bench helpers and model; the cocotb cases (`tests/logic/`); planted faults (`tests/faults/`) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `docs/` | block contract, design notes, plots |
| `doc/` | the design review record |
