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
subcircuit in `spice/`, and `spice/ribspur_top.spice` holds only instances and wire loads.

## Results

Every figure below is from schematic simulation with the kit's models; nothing is drawn or
extracted yet, and the loop model is not built yet. Each names the run that made it. The
clean-clone run is `.ci/run` on commit ce30518 (its `signoff run` wrote
`build/signoff/ribspur/report.json`). The VCO bench at ff timed out at 15 minutes there; its
ff figures are from a second clean-clone run on commit 5bb4b90, with 30 minutes allowed,
which took 13 minutes.

| row (limit) | tt | ss | ff | run |
|---|---|---|---|---|
| vco_low_edge (at most 3.12 GHz) | 3.047 | 3.023 | 3.058 | `benches/vco.py` under `signoff run`, 16 bands x 5 vctrl points |
| vco_high_edge (at least 3.28 GHz) | 3.399 | 3.429 | 3.364 | `benches/vco.py` under `signoff run` |
| band_overlap (at least 20 %) | 73.0 | 63.8 | 79.0 | `benches/vco.py` under `signoff run` |
| quad_error (at most 2 deg, 10 mismatch samples) | 1.94 worst of 10 | 2.73 worst of 10; 3 samples over (missed) | 1.13 worst of 10 | `benches/div.py`, clean-clone run, samples 1 to 10 |
| lock_typical (locked = 1) | 1 | | | `benches/loop.py`, whole transistor deck, clean-clone run |
| lock (locked = 1) | 1 | 0 (missed) | 0 (missed) | `benches/loop.py`, clean-clone run |
| power (at most 25 mW) | 27.0 (missed) | | | `benches/loop.py`, last 20 reference cycles, lane loads included, clean-clone run |

The loop runs start from preset band 7 with the feedback about 0.85 ns (tt) to 1.0 ns (ss)
behind the reference at the first compare, and run 460 ns:

| figure | tt | ss | ff |
|---|---|---|---|
| worst skew over the last 20 cycles (ps) | -43.8 | -56.0 | -54.9 |
| skews at the end, PFDs 1 to 4 (ps) | -34.4, -34.1, -34.6, -34.8 | -39.7, -39.7, -40.3, -40.9 | -39.5, -38.7, -39.6, -40.5 |
| skews within +-50 ps after the first compare (us) | 0.17 | 0.34 | 0.34 |
| vctrl, second half minus first half of the window (mV) | -0.02 | -0.14 | -0.75 |
| preset vctrl (V) | 0.933 | 0.917 | 1.137 |
| main run time, one thread (minutes) | 58.0 | 57.1 | 62.3 |

At ss and ff the loop settles too (vctrl flat, the four skews equal near -40 ps), but its
skews come inside +-50 ps only 0.34 us after the first compare, so the first cycles of the
20-cycle window still read -55 ps and `locked` is 0. The run times, on the 8-core machine
shared with the other benches, are over the 30 minutes a corner that the specification
allows before its two-run split, which is not built yet (`signoff/pending`). Lock runs, their causes and fixes:
`docs/notes/loop-lock-release-preset.md`; the lock transient at tt is
`docs/plots/lock_transient.png` (from `make loop`, the same figures as the clean-clone tt run).

Block figures behind the loop run at tt (schematic): Kvco 71.3 MHz/V at the lock point of
band 7 (vctrl 0.885 V on the VCO bench), pump current 0.999 mA for the four branches, DLL
control 0.942 V at lock. The loop filter is R = 6.6 kohm, C = 80 pF, C1 = 0.35 pF (plus the
pump's 1.27 pF), R2 = 2.5 kohm, C2 = 0.7 pF; the hand calculation gives a 2.16 MHz crossover,
57 degrees of phase margin and a 4.0 MHz closed-loop bandwidth at tt
(`docs/notes/loop-filter.md`). Rows that are not met yet, and parts not built yet, are listed
in `signoff/pending`.

## Set-up and use

Two commands do everything on a fresh machine, from the project's root. The first runs the
closed loop on transistors at the typical corner and writes `docs/plots/lock_transient.png`;
the second runs the tests, the one that `.ci/run` calls.

```
make loop
make test
```

Both build a Python environment in `.venv` from `requirements.txt` (numpy, scipy, control,
matplotlib, pytest). `make vco`, `make div` run those benches at `CORNER=tt|ss|ff`.

The project needs `ngspice` (45), the SKY130 kit under `$PDK_ROOT`, and `signoff`, the
project's sign-off tool. `make signoff` runs `signoff run signoff/ribspur.toml`. Its last line
is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
failed is on the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | the blocks, one subcircuit a file, and `ribspur_top` |
| `benches/` | command benches (`vco.py`, `div.py`, `loop.py`), measurement code, block decks, the behavioural loop |
| `model/` | the averaged loop used to choose the loop bench's presets |
| `tests/` | pytest tests of the measurement code and bench helpers |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `docs/` | block contract, design notes, plots |
| `doc/` | the design review record |
