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
model fitted to schematic block runs; the charge pump is drawn and extracted (below), but the
loop's benches still simulate its schematic. Each comes from the
clean-clone sign-off run of commit 2b0dc21 (`.ci/run`, CI=true, empty HOME, 31.8 minutes on
the 8-core machine), read from its run folders, except the pump bench's, which name their own
run. The model and loop rows were first read in `signoff sim` runs at tt, ss and ff on the
same sources, which gave the same figures. Every spec row is met but four, the pending rows
jitter and the three flow rows.

| row (limit) | tt | ss | ff | run |
|---|---|---|---|---|
| vco_low_edge (at most 3.12 GHz) | 3.043 | 3.018 | 3.055 | `benches/vco.py --points 3`, 16 bands |
| vco_high_edge (at least 3.28 GHz) | 3.389 | 3.416 | 3.356 | the same |
| band_overlap (at least 20 %) | 74.21 | 65.14 | 79.9 | the same |
| vco_switch_oxide (project row, at most 1.95 V) | 1.816 | 1.726 | 1.906 | the same, bands 0 and 15 at vctrl 0.4 V and VDD - 0.4 V (`docs/notes/vco-oxide-stress.md`) |
| vco_varactor_oxide (project row, at most 2.071 V) | 1.858 | 1.755 | 1.951 | the same, bands 0 and 15 at vctrl 0.4 V and VDD - 0.4 V; at ff the varactor exceeds its bound as vctrl falls toward the pump's low end, which the bench does not probe (failing) |
| quad_error (at most 2 deg, 10 mismatch samples) | 1.12 worst of 10 | 1.452 worst of 10 | 0.765 worst of 10 | `benches/div.py` through `ribspur_clock`, from a settled start (`docs/notes/ci-cpu-time.md`); on 30 draws of our own seeds the ss mean + 3 sigma is 2.026 deg against the plan's 2 (`docs/notes/div-quad-own-seeds.md`, pending) |
| bandwidth_low, bandwidth_high (3 to 5 MHz) | 4.307 | 3.992 | 4.487 | model, `benches/loop.py model`, Icp from charge against skew through bias, PFDs and pump, the loads on the filter from the corner's own AC run |
| peaking (at most 2 dB) | 0.8113 | 0.7739 | 1.001 | model, the same |
| cold_lock (at most 20 us) | 19.64 | 19.64 | 19.64 | model, `model/coldlock.py`: the worst path that the RTL can take and that locks, with the 50-cycle forced filter on a retry; wrong bands that end in PLL_FAIL or a false lock stand in `signoff/pending` (`docs/notes/logic-cold-lock-paths.md`) |
| dll_offset (project row, at most 20 ps) | 9.244 | 6.85 | 5.743 | schematic, the model bench's DLL lock run from rst, no mismatch (`docs/notes/dll-detector-offset.md`) |
| force_error (project row, at most 5 mV) | 1.097 | 1.702 | 1.029 | schematic, the model bench's forced filter: bias, `cp4` and `lpf` from 0 V and 1.6 V on every filter node, read after FORCE_SETTLE_CYCLES (`docs/notes/pump-force-buffer.md`) |
| lock_typical, lock (locked = 1) | 1 | 1 | 1 | `benches/loop.py loop`, both runs below, with the PFD release and `pump_en` from the RTL |
| model_agreement (at most 20 %) | 13.4 | 11.41 | 5.145 | the same, the larger of the two runs' figures (`docs/notes/model-agreement-measure.md`) |
| loop_bandwidth_settle_low, _high (project rows, 3 to 5 MHz) | 4.193 | 3.784 | 4.408 | the same, the loop fitted to the settling run (`docs/notes/loop-transistor-gain.md`) |
| loop_bandwidth_cycles_low, _high (project rows, 3 to 5 MHz) | 3.784 | 3.576 | 4.34 | the same, the loop fitted to the ten cycles |
| power (at most 25 mW) | 23.17 | | | the same, ten cycles on the whole deck; the lane and logic loads' own inverters read apart |
| ref_spur (at most -45 dBc after trim, ss, 5 mismatch samples) | | -60.26 worst of 5 | | `benches/pump.py`, the spur after trim on the schematic pump (`signoff sim ... pump --corner ss --samples 5`, commit 90c7ba3); the stretch row (-50 dBc) is met by the same figures |
| static_error (ss, 5 samples, printed) | | -28.73 to 33.63 ps | | the same run |
| logic_cases, logic_bench, logic_reset | 23 cases, 0 failures, 0 unknowns | | | `benches/logic.py` (cocotb on Icarus, reset test); two cases are listed misses in `signoff/pending` |

### Charge pump layout

`cp4` is drawn by `layout/cp4.py` (`make layout`, `build/gds/cp4.gds`, 123.8 by 228.7 um) and
signed off alone by `signoff/chargepump.toml`. Every PFD line runs between two supply shields
(`docs/notes/pump-layout.md`). On this layout (`signoff run signoff/chargepump.toml` by hand,
before the clean-clone run) it is DRC clean in the kit's KLayout deck and Magic's full rules,
LVS matches, it carries 4,285 fF of wiring, and the layout fault is caught. Its row
pump_mismatch reads -1.08 % at ss in that run and -0.9234 % at tt in `signoff sim
signoff/chargepump.toml cp --corner tt`, on the extracted pump with the bias block's
schematic; at tt and ff that sign-off ran past the bench's 6 minutes, which are now 15, and
the earlier layout read -0.935 % at ff. The row stays open while bias is not drawn. The loop's
benches above still simulate the schematic pump (`pump_extracted_in_loop` in
`signoff/pending`); the monitor's bench below runs the extracted one.

![cp4 layout](docs/plots/cp4_layout.png)

### Monitor in the closed loop

`benches/monitor_loop.py` injects +5 and -5 ps on slave phase 2 with `ribspur_loop` on
transistors, `cp4` extracted from the layout above, and the loop closed by the behavioural VCO
at its own static error; one trim LSB on the same phase sizes the readings
(`docs/notes/monitor-loop-extracted.md`). `make test` runs it at tt, ss and ff. Figures from
the extracted layout, no mismatch, in runs of this bench before the clean-clone run:

| figure | tt | ss | ff |
|---|---|---|---|
| static error at the PFDs (ps) | 5.6 to 6.4 | 14.7 to 15.7 | 2.6 to 3.6 |
| sign of +5 and -5 ps | right, right | right, right | right, right |
| +5 ps: size against one LSB (ps), error (%) | 6.90, +33.4 | 6.15, +31.9 | 6.28, +6.4 |
| -5 ps: size against one LSB (ps), error (%) | -1.14, -77.0 | -0.37, -93.1 | +0.14, -103.5 |
| zero-skew reading (ps) | +3.52 | +4.78 | +4.24 |

Every sign is right. Four of the six sizes miss 30 %, because the monitor rejects a lead
common to both PFDs of the pair only in part; they are listed misses
(`monitor_loop_miss_*` in `signoff/pending`).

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
(`docs/notes/loop-rtl-release.md`); `pump_en` rises with the RTL's release of the PFDs, the
pump idle before it. `locked` needs `late` unseen by the RTL in both runs.

| figure | tt | ss | ff |
|---|---|---|---|
| settling run: feedback behind at the first compare (ns) | 1.143 | 1.158 | 1.165 |
| settling run: skews within +-50 ps after the first compare (us) | 0.2575 | 0.1576 | 0.2575 |
| settling run: worst skew over the last 20 cycles (ps) | -26.07 | 9.208 | -28.96 |
| settling run: vctrl, second half minus first half of the window (mV) | 0.24 | -0.52 | 0.97 |
| settling run: `late` seen by the RTL | 0 | 0 | 0 |
| settling run: model agreement, bandwidth / damping / whole-run gap (%) | 4.05, 7.27, 6.44 | 6.25, 1.02, 5.29 | 3.37, 1.75, 5.15 |
| settling run: fitted pump current, series R (x model), bandwidth (MHz) | 0.810, 1.192, 4.193 | 0.875, 1.080, 3.784 | 0.910, 1.067, 4.408 |
| ten cycles: feedback period off 10 ns over the two periods before the first compare (ps) | 0.11 | 0.04 | 0.42 |
| ten cycles: reference and divider edges | 10, 10 | 10, 10 | 10, 10 |
| ten cycles: mean skew at the first and last compare (ps) | 133.0, 41.1 | 134.3, 54.0 | 139.5, 30.5 |
| ten cycles: vctrl rise over the ten cycles (mV) | 53.7 | 54.0 | 52.6 |
| ten cycles: `late` seen by the RTL, time `late` is high (ns) | 0, 0 | 0, 0 | 0, 0 |
| ten cycles from the second compare: model agreement, bandwidth / whole-run gap (%) | 13.40, 5.56 | 11.41, 5.43 | 4.84, 2.56 |
| ten cycles: fitted pump current (x model), bandwidth (MHz) | 0.885, 3.784 | 0.890, 3.576 | 0.959, 4.340 |
| preset band, Kvco (MHz/V), pump gain (uA) | 7, 71.85, 1010 | 7, 70.29, 807.8 | 8, 71.59, 1262 |
| settling run, ten cycles: ngspice minutes (wall, three corners at once) | 10.9, 16.3 | 10.9, 16.1 | 11.3, 16.6 |

The model is held to both runs from their own state (`model/agreement.py`): a gain and a
damping factor are fitted to the run and to the model, and the figure is the largest of the
bandwidth gap, the damping gap and the whole-run gap. The loop so fitted is the transistor
loop's own bandwidth, held to 3 to 5 MHz by project rows. Both runs read below the model
because they begin with the pump's start-up and pull-in, while the pump's charge a cycle at
small skews in the settling run is the model's within 1 % at tt (`benches/loop_charge.py`,
`docs/notes/loop-transistor-gain.md`); the filter's R is set so that both stay above
3.4 MHz. The ten cycles fit the gain alone and
start at the second compare, after the idle pump's first events. Model against model, R x 0.7
reads over 20 % (`tests/test_agreement.py`).

The lock transient at tt, `docs/plots/lock_transient.png`, is an earlier tt settling run
drawn by the bench's own plot function (clean-clone CI run of commit 6e72dc4, PWL release);
`make loop` draws the same from its own run.

### Pump bench

The pump bench takes the spur row: the reference side on transistors, closed by the
behavioural VCO and divide-by-32 fitted to a VCO run of the same corner and sample, trims the
slave phase buffers from the monitor's own readings and reads the 100 MHz part of vctrl before
and after trim on one die (`docs/notes/pump-bench.md`). Every run of a sample is one deck with
other sources, so the trim and the spur share the kit's mismatch draw. The figures below are
sign-off's five draws at ss (`signoff sim signoff/ribspur.toml pump --corner ss --samples 5` on
commit 90c7ba3, schematic).

| sample | spur before trim (dBc) | after trim (dBc) | codes 1, 3, 4 | pairs confirmed | pair skews at the PFDs after trim, pairs 2, 3, 4 (ps) | static error after trim (ps) |
|---|---|---|---|---|---|---|
| 1 | -64.59 | -65.58 | 11, 9, 13 | 2 of 3 | -56.4, -27.8, 68.1 | 33.63 |
| 2 | -58.35 | -62.07 | 24, 20, 28 | 3 of 3 | -20.2, 89.1, 4.1 | -28.73 |
| 3 | -64.53 | -60.26 | 10, 0, 10 | 0 of 3 | -17.1, -147.8, 132.0 | 18.35 |
| 4 | -58.31 | -61.71 | 17, 6, 5 | 0 of 3 | -59.2, -77.9, 40.0 | 19.55 |
| 5 | -61.20 | -63.15 | 18, 9, 6 | 2 of 3 | -16.9, -14.0, -107.6 | 26.22 |

The row is met with 15 dB to spare, but the trim is not yet worth its name: it moves the spur
by -3.7 to +4.3 dB and leaves pair skews of up to 148 ps, because it converges on the
monitor's offset under mismatch (70.6 ps sigma at ss, `monitor_draws_ss` in
`signoff/pending`). The monitor's readings also bend away from the line through code 16 and
17, so 8 of the 15 codes were not confirmed by a sign change in that run. Sign-off's samples now
confirm pair 2's code alone, to keep CI within its time (`trim_checked_pairs`, and
`pump_trim_confirmed` in `signoff/pending`); `make pump` confirms all three. The clean-clone
CI run of commit 5a183a3, with pair 2 alone confirmed, printed the same spurs before and after
trim and the same codes on all five samples as the table, and confirmed pair 2's code on
samples 2 and 5. With no mismatch and equal codes the bench reads -85.29 dBc, and -85.26
with a tenth of the tolerances and half the step (its floor).

### Power by block at tt

Ten cycles of the whole deck from lock, one supply source a block group (the tt run above):

| block group (supply) | mW | plan (mW) |
|---|---|---|
| bias (`vdd_bias`) | 0.92 | 0.5 |
| lines, DLL detector, phase buffers, tap buffers (`vdd_line`) | 2.37 | 1.5 |
| PFDs, lock samplers, pump (`vdd_pump`) | 0.78 | 1.0 |
| monitor (`vdd_mon`), before its repair | 0.10 | 0.3 |
| VCO (`vdd_vco`) | 2.97 | 3.0 |
| CML divide-by-2 (`vdd_div`) | 5.47 | 4.5 |
| four lane buffers with their 250 fF loads (`vdd_lane`) | 10.13 | 10.0 |
| TSPC divide-by-16 and dummies (`vdd_tspc`) | 0.42 | 0.5 |
| **IP total** | **23.17** | 21.3 |
| lane and logic loads' own inverters, apart (`vdd_load`) | 2.60 | |

The monitor has since taken an auto-zeroed preamplifier and a switched-capacitor pump
reference: its own benches read 0.21 mW at tt (schematic, `benches/monitor_startup.py` and
`benches/monitor_gain.py`, `docs/notes/monitor-gain-reference.md`); the loop bench of the next
clean-clone run gives the whole deck's figure.

The plan column is the split of `docs/blocks.md` (Power). The lane loads
(`benches/lane_load.spice`) model the lane samplers' clock inputs, and the logic loads
(`benches/logic_load.spice`) the flops on each tap pin. The power that the IP's buffers
deliver into them is counted in their groups; the loads' own inverters draw from a bench
supply of their own and are shown apart, not summed into the IP's figure. The pump's force
buffer draws 0.94, 0.71 and 1.27 mW at tt, ss and ff while the filter is forced (search and
retries) and nothing with force low, so it is not in this lock-time figure (the model bench's
`force_power_mw`, `build/signoff/model1_*`).

### Logic and model

The start-up logic (`rtl/`, `docs/logic.md`) locks from cold in the cocotb bench on the tt,
ss and ff VCO tables of the present VCO (`tests/cases/`). The model's bandwidth and peaking
come from the python-control sampled loop on the blocks measured at each corner: Kvco, pump
current and curve, filter values and its loads, line delay and DLL lock time
(`docs/model.md`). The cold lock is the worst path that the sequencer can take, with band 0's
probe, a pairing re-release and a timeout step (`docs/notes/logic-cold-lock-paths.md`).

### CPU time

The clean-clone CI run of commit 2b0dc21 (`.ci/run`, CI=true, empty HOME, 8 cores) took 31.8
minutes of wall against the specification's aim of 30, and printed `SIGNOFF OPEN ribspur (not
signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt,
goals`, with 23 of the 28 spec items met and the five open ones those of `signoff/pending`.
CPU minutes of each bench, from `make cpu-report RUN=build/signoff/ribspur` (ngspice's own
times where a run records them, else the run folder's span); each bench measures its own
blocks (`docs/notes/ci-cpu-time.md`):

| bench | runs | CPU min | wall min | runs timed by wall only |
|---|---|---|---|---|
| div | 30 | 16.0 | 16.2 | 0 |
| logic | 1 | 1.2 | 1.2 | 1 |
| loop | 3 | 86.1 | 63.3 | 0 |
| model | 3 | 12.0 | 13.0 | 0 |
| vco | 3 | 8.1 | 8.1 | 3 |
| fault logic_release_offset | 1 | 1.4 | 1.4 | 1 |
| fault lpf_series_r_halved | 3 | 15.2 | 15.9 | 0 |
| all | 44 | 140.0 | 119.0 | 5 |

The spec checks took 25.2 minutes of wall, the loop bench's ten-cycle runs being the longest
path, and the faults 5.5 after them; `ci_cpu_time` stands in `signoff/pending` while the aim is
missed. Since that run the monitor's fault is judged by its gain bench at tt (2.3 minutes of
wall), the pump bench adds five samples at ss, each 21.4 CPU-minutes on own seed 401 on a
near-idle machine (`docs/notes/pump-bench.md`), and `make test` runs the monitor in the closed
loop at tt, ss and ff, 38.7 to 42.3 CPU-minutes a corner, in place of the monitor deck at tt.

The latest clean-clone CI run, of commit 5a183a3 (24 December 2026, same set-up), exited 0 with
both configurations `SIGNOFF OPEN` on the pending rows alone, but took 120.8 minutes of wall
and 822 user CPU-minutes on a machine that ran the benches about half as fast as in the run
above: `make test` 26.2 minutes, ribspur's spec checks 81.4 (the five pump samples, 57.5 to
58.5 CPU-minutes each, ending last) and its faults 13.1. The loop bench now starts its
whole-deck runs as soon as the VCO fit and the DLL's lock point are in (36 minutes a corner in
that run, against 47.4 for the same figures before); stages, causes and what is left to try
are in `docs/notes/ci-cpu-time.md`.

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
matplotlib, pytest, cocotb, klayout). `make layout` draws the charge pump into
`build/gds/cp4.gds`, `make layout-plot` its PNG, and `make extract` (which `make test` runs
first) has `signoff extract` write its netlist to `build/extracted/cp4.spice`. `make test` runs `tests/test_monitor_loop.py` (the monitor in the closed loop) in a pytest of its own beside the other tests, and prints its report after theirs. `make vco`, `make div`, `make model` run those benches at
`CORNER=tt|ss|ff`, `make logic` runs the logic bench (Icarus Verilog 13 on the PATH),
`make pump` runs the pump bench at ss (on an own mismatch seed with `SEED=N`, confirming every pair's code, where sign-off confirms pair 2's alone) and `make pump-floor` its floor,
`make div-draws` runs the divider on 30 own mismatch seeds, `make pump-draws` the pump's
up/down ratio on 30 (seeds 201 to 230), `make monitor` runs the monitor deck (+5 ps, -5 ps and
one trim LSB on slave phase 2) at `CORNER`, `make monitor-loop` the same cases in the closed
loop with the extracted pump at tt, ss and ff (one corner with `CORNER`), `make monitor-draws` runs it on 30 own seeds (301 to 330, ss unless
`CORNER` is given), `benches/loop_charge.py` reads the pump's charge a
cycle against skew from a loop bench run folder, and
`make cpu-report RUN=build/signoff/ribspur` prints the CPU minutes of each bench of a sign-off
run.

The project needs `ngspice` (45, with its `d_cosim` code model and Icarus shim `ivlng`),
Icarus Verilog (13), the SKY130 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off
tool. `make signoff` runs `signoff run signoff/ribspur.toml`, and `signoff run
signoff/chargepump.toml` signs off the drawn pump after `make layout`. Its last line
is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
failed is on the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | the blocks, one subcircuit a file, and `ribspur_top` |
| `layout/` | the charge pump's layout script (`cp4.py`, klayout.db) |
| `benches/` | command benches (`vco.py`, `div.py`, `pump.py`, `loop.py` for the model and loop benches, `logic.py`), measurement code, block decks, behavioural bench aids, the RTL release wrapper of the loop runs (`cosim/`) |
| `model/` | the sampled z-domain loop on python-control, the model's agreement with a transistor run, the cold-lock bound, the plant of the logic bench |
| `rtl/` | the start-up sequencer, lock detector and registers in SystemVerilog |
| `tests/` | pytest tests of the measurement code, bench helpers and model; the cocotb cases (`tests/logic/`); planted faults (`tests/faults/`) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `docs/` | block contract, design notes, plots |
| `doc/` | the design review record |
