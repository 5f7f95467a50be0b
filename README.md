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
model fitted to schematic block runs; nothing is drawn or extracted yet. Each comes from the
clean-clone sign-off run of commit 1352d57 (`.ci/run`, CI=true, empty HOME); the commit
after it changes only the docs.

| row (limit) | tt | ss | ff | run |
|---|---|---|---|---|
| vco_low_edge (at most 3.12 GHz) | @vco_low_edge:tt | @vco_low_edge:ss | @vco_low_edge:ff | `benches/vco.py --points 3`, 16 bands |
| vco_high_edge (at least 3.28 GHz) | @vco_high_edge:tt | @vco_high_edge:ss | @vco_high_edge:ff | the same |
| band_overlap (at least 20 %) | @band_overlap:tt | @band_overlap:ss | @band_overlap:ff | the same |
| vco_switch_oxide (project row, at most 1.95 V) | @vco_switch_oxide:tt | @vco_switch_oxide:ss | @vco_switch_oxide:ff | the same, bands 0 and 15 at both ends of vctrl (`docs/notes/vco-oxide-stress.md`) |
| vco_varactor_oxide (project row, at most 2.071 V) | @vco_varactor_oxide:tt | @vco_varactor_oxide:ss | @vco_varactor_oxide:ff | the same |
| quad_error (at most 2 deg, 10 mismatch samples) | @quad_error:tt worst of 10 | @quad_error:ss worst of 10 | @quad_error:ff worst of 10 | `benches/div.py` through `ribspur_clock`, from a settled start (`docs/notes/ci-cpu-time.md`); on 30 draws of our own seeds the ss mean + 3 sigma is 2.026 deg against the plan's 2 (`docs/notes/div-quad-own-seeds.md`, pending) |
| bandwidth_low, bandwidth_high (3 to 5 MHz) | @bandwidth_low:tt | @bandwidth_low:ss | @bandwidth_low:ff | model, `benches/loop.py model`, the loads on the filter from the corner's own AC run |
| peaking (at most 2 dB) | @peaking:tt | @peaking:ss | @peaking:ff | model, the same |
| cold_lock (at most 20 us) | @cold_lock:tt | @cold_lock:ss | @cold_lock:ff | model, `model/coldlock.py`: the worst path that the RTL can take and that locks; wrong bands that end in PLL_FAIL or a false lock stand in `signoff/pending` (`docs/notes/logic-cold-lock-paths.md`) |
| dll_offset (project row, at most 20 ps) | @dll_offset:tt | @dll_offset:ss | @dll_offset:ff | schematic, the model bench's DLL lock run from rst, no mismatch (`docs/notes/dll-detector-offset.md`) |
| lock_typical, lock (locked = 1) | @lock:tt | @lock:ss | @lock:ff | `benches/loop.py loop`, both runs below, with the PFD release from the RTL |
| model_agreement (at most 20 %) | @model_agreement:tt | @model_agreement:ss | @model_agreement:ff | the same, the larger of the two runs' figures (`docs/notes/model-agreement-measure.md`) |
| power (at most 25 mW) | @power:tt | | | the same, ten cycles on the whole deck; the lane and logic loads' own inverters read apart |
| logic_cases, logic_bench, logic_reset | @logic_cases:tt cases, @logic_bench:tt failures, @logic_reset:tt unknowns | | | `benches/logic.py` (cocotb on Icarus, reset test); two cases are listed misses in `signoff/pending` |

### Closed loop

The whole transistor deck takes about an hour a corner to settle, so the loop bench makes the
specification's two runs instead (`docs/notes/loop-run-split.md`). The settling run has the
reference side (bias, both lines, phase buffers, PFDs, lock samplers, monitor, pump, filter,
and the tap buffers with their logic loads) on transistors and a behavioural VCO and
divide-by-32 fitted at the corner; the filter's series capacitor is preset from the z-domain
model's `best_offset`, the feedback is 1.08 ns behind, and the run is 700 ns. The ten-cycle
run is the whole deck on transistors, started in lock: the tank is kicked about its own
running common mode, read from a 12 ns pre-run, vctrl is preset from a 40 ns pre-run started
the same way (`docs/notes/loop-ten-cycles-in-lock.md`), and the feedback is placed about
0.2 ns behind the reference at the first compare.

In both runs the PFDs leave reset by the RTL itself: `tapctl`, `rstsync`, `fbcount` and the
package's `release_offset` run in Icarus inside ngspice through `d_cosim`, clocked by the
buffered taps, with bench logic standing for seq's hold and its collection of `late`
(`docs/notes/loop-rtl-release.md`). `locked` needs `late` unseen by the RTL in both runs.

@LOOPTABLE

The model is held to both runs from their own state (`model/agreement.py`): a gain and a
damping factor are fitted to the run and to the model, and the figure is the largest of the
bandwidth gap, the damping gap and the whole-run gap. The ten cycles fit the gain alone and
start at the second compare, after the idle pump's first events. Model against model, R x 0.7
reads over 20 % (`tests/test_agreement.py`).

The lock transient at tt, `docs/plots/lock_transient.png`, is an earlier tt settling run
drawn by the bench's own plot function (clean-clone CI run of commit 6e72dc4, PWL release);
`make loop` draws the same from its own run.

### Power by block at tt

Ten cycles of the whole deck from lock, one supply source a block group (the tt run above):

@POWERTABLE

The plan column is the split of `docs/blocks.md` (Power). The lane loads
(`benches/lane_load.spice`) model the lane samplers' clock inputs, and the logic loads
(`benches/logic_load.spice`) the flops on each tap pin. The power that the IP's buffers
deliver into them is counted in their groups; the loads' own inverters draw from a bench
supply of their own and are shown apart, not summed into the IP's figure.

### Logic and model

The start-up logic (`rtl/`, `docs/logic.md`) locks from cold in the cocotb bench on the tt,
ss and ff VCO tables of the present VCO (`tests/cases/`). The model's bandwidth and peaking
come from the python-control sampled loop on the blocks measured at each corner: Kvco, pump
current and curve, filter values and its loads, line delay and DLL lock time
(`docs/model.md`). The cold lock is the worst path that the sequencer can take, with band 0's
probe, a pairing re-release and a timeout step (`docs/notes/logic-cold-lock-paths.md`).

### CPU time

CPU minutes of each bench in the clean-clone CI run of commit 1352d57, from
`make cpu-report RUN=build/signoff/ribspur` (ngspice's own times where a run records them,
else the run folder's span; the machine was fully loaded, so these overstate CPU):

@CPUTABLE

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
