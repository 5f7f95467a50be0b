# Charge pump layout

`layout/cp4.py` draws `cp4` with `klayout.db` from the sizes in `spice/cp4.spice`, and `make
layout` writes `build/gds/cp4.gds`. The script reads every device's W, L and m from the
schematic, so a resize there reaches the layout without an edit. `make layout-plot` redraws
`docs/plots/cp4_layout.png`.

![cp4 layout](../plots/cp4_layout.png)

## Floor plan

The block is 123.8 by 228.7 um (28,318 um²). Nine device rows are stacked, the NMOS ones in
the substrate below and the PMOS ones in one n-well above:

| row | devices | unit |
|---|---|---|
| force loads, two rows | `xfna`, `xfnb` in ABBA and BAAB order, `xrn` beside them | 6 fingers |
| NMOS switches | `xnw1` to `xnw4` as 1 2 3 4 a b 4 3 2 1 twice, `xnwa`, `xnwb`, `xnwc`, `xtfn` | 5 fingers |
| NMOS sources | the four dn holds and `xtzn` at the left; `xns1` to `xns4` around `xnsa`, `xnsc`, `xnsb` | 5 fingers |
| NMOS cascodes | enable and force inverters and the four up dummies at the left; `xnc1` to `xnc4` around `xnca`, `xncc`, `xncb` | 5 fingers |
| PMOS cascodes | `xpc1` to `xpc4` around `xpcb`, `xpk` | 5 fingers |
| PMOS sources | `xps1` to `xps4` around `xpsb`, `xfst` at both ends | 5 fingers |
| PMOS switches | the four up holds and dn dummies at the left; `xpw1` to `xpw4` around `xpwb`, `xfsw` at both ends; `xtfp`, `xtzp` | 5 fingers |
| force pair, low-Vt | `xfia`, `xfib` as ABBA ABBA | 6 fingers |

Each unit is one island of diffusion whose gates are tied by a poly bar on one side. Sources
leave the row on one side and drains and gates on the other, on met1 columns, to horizontal
met2 tracks in the channel between rows. The rows are ordered so that a branch's nodes meet in
one channel: a switch's drain and the source above it (`nu1` to `nu4`, `pu1` to `pu4`), a
source's drain and the cascode above it, and both cascodes' drains on `out` in the middle
channel. A net that stays in one channel is joined across it by a short met1 jumper. Every
port, the MIM plates' nets and every net that spans channels runs on a vertical met3 spine at
the left, where the ports are labelled.

The six decoupling MIMs (30 by 30 um each) sit over the device rows, each over the region
whose supply is its bottom plate, which reaches the supply tracks below through via2 in a
1.2 um margin left of the capacitor. The top plates leave on met4 to their spine tracks.

A ptap ring closes the NMOS region and an ntap ring the n-well, and a tap column stands at
least every 22 um along each row and at its end, so that no diffusion is 15 um or more from a
tap (Magic's LU.2 and LU.3).

## Checks

`signoff run signoff/chargepump.toml` on this layout: no violation in the kit's KLayout deck or
in Magic's full rules, LVS 88 devices (parallel fingers merged) and 16 ports matched, 4,285 fF
of wiring capacitance. The extracted netlist holds every finger as its own device
(513 transistors), so each finger draws its own mismatch. The layout fault
`tests/faults/cp4_cascode_gate_open.patch` removes the contact between branch 3's PMOS
cascode gate bars and their stub; LVS catches it (30 against 31 PMOS groups, `pcas` split).

## PFD lines

The eight PFD lines (`upb1` to `upb4`, `dn1` to `dn4`) each run between two supply shields,
on the spine and in every channel: a 1.0 um met3 shield between two spines and a 0.6 um met2
shield between two tracks, with 0.6 um of space either side of a line. A shield is tied to the
supply of the row it serves (in a channel) or to the vss tracks it crosses (on the spine). The
holds and dummies of all four branches sit together at the left end of their rows, so every
line of a kind has the same length.

In the first draw the lines sat between signal nets (`out`, `en`, `enb`, the bias gates, the
branches' switched nodes and the other lines), and their edges kicked those nets. Every
`dn` line also ran past the holds of branches 3 and 4 at the far end of two rows, so `dn3`
and `dn4` carried 20 fF more than `dn1` and `dn2`. The closed loop with that pump read the
monitor 8 ps off at zero skew (`monitor-loop-extracted.md`). Extraction of the present layout
(`signoff extract`): 71.1 to 71.6 fF on each `dn` line and 37.1 to 43.4 fF on each `upb` line,
of which at most 3.1 fF goes to a signal net (a line's own branch's switched node) and at most
1.3 fF to another line.

## DC sweep at ff

With the extracted pump the `cp` bench's DC sweep takes gmin stepping at every point under
sign-off's `ngbehavior=hsa` (the schematic takes the same stepping at a seventh of the cost).
The sweep covers only the judged range, 0.4 V to VDD - 0.4 V. On the shielded layout every
one of its 202 points stepped at tt too, and the bench took 4.9 CPU-minutes there (`signoff
sim signoff/chargepump.toml cp --corner tt`, beside seven other ngspice runs), so it has 15
minutes in place of 6.

## Extracted pump in the loop

The clean-clone CI run of commit 26241ba gave `cp4` its layout key in `signoff/ribspur.toml`,
so every loop bench ran the extracted pump with the other blocks on their schematics. The
model bench and the settling run held, but the ten-cycle run on the whole deck lost gain, so
the loop benches are back on the schematic pump (`pump_extracted_in_loop` in
`signoff/pending`, first of three attempts).

| figure | schematic tt / ss / ff | extracted cp4, tt / ss / ff |
|---|---|---|
| pump gain, charge per ps of common skew (uA) | 1010 / 807.8 / 1262 | 1030 / 823.3 / 1293 (loop bench) |
| up against dn over 0.4 V to VDD - 0.4 V (%) | -0.92 / -1.08 / -0.94 | -0.9234 / -1.08 / -0.935 |
| forced filter, error (mV) and settling (ns) | 1.097, 259 / 1.702, 404 / 1.029, 160 | 1.074, 261.4 / 1.656, 409.9 / past 20 minutes |
| model bandwidth (MHz) | 4.307 / 3.992 / 4.487 | 4.415 / 4.066 / past 20 minutes |
| settling run, fitted bandwidth (MHz) | 4.193 / 3.784 / 4.408 | 4.165 / 3.684 / 4.473 |
| ten cycles, fitted bandwidth (MHz) | 3.784 / 3.576 / 4.34 | 3.019 / 2.556 / 3.734 |
| model agreement (%) | 13.4 / 11.41 / 5.145 | 32.57 / 37.82 / 20.76 |
| power at tt (mW) | 23.27 | 23.42 |
| spur after trim at ss, five draws (dBc) | -65.58, -62.07, -60.26, -61.71, -63.15 | -62.17, -70.15, -61.79, -60.8, -61.34 |
| static error at ss, five draws (ps) | -28.73 to 33.63 | 28.09 to 56.52 |

The schematic figures come from the clean-clone CI run of commit 01983f2, the up-against-dn
ones from `signoff sim signoff/chargepump.toml cp --schematic`. The DC mismatch does not move,
since the wiring adds only capacitance. The pump gain from the model bench's pulse run rises by
2 to 2.5 %, yet the ten-cycle run fits 16 to 29 % less gain, and the static error at ss moves
by about 30 ps. Both point at charge that the parasitic capacitance of the internal branch
nodes (`nu`, `nv`, `pu`, `pv`) shares with `out` on the short pulses of lock, which the
model's pulse run at larger skews does not see. This is not checked yet. The pump bench took
79 CPU-minutes a sample with the extracted pump under CI load (39 with the schematic pump), and
the spec stage took 79 minutes of wall.
