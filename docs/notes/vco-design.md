# VCO design

The VCO (`spice/vco.spice`) is a complementary cross-coupled LC oscillator on a 3 nH
differential coil (`spice/ind_pi.spice`, Q = 10 at 3.2 GHz). A four-bit binary MIM bank sets
the band and eight AC-coupled varactor slices on a bias ladder set the fine tuning. The tail
mirrors the 100 uA of `bias` by 17, and the outputs drive the clock pair of `cml_div2`
directly, with a common mode of 1.04 V while oscillating at tt.

## Coil

We use 3 nH instead of the 2 nH first planned. At a Q of 10 the coil's parallel resistance
grows with L: at 3.0 GHz it is 530 ohm for 3 nH and 354 ohm for 2 nH. The 3 nH tank gives
0.85 V at ss from a 1.7 mA tail (3.0 mW at tt), so by that ratio 2 nH would need about
2.5 mA, half as much power again. The 2 nH tank was estimated, not simulated.
It would also need 2.5 pF a side, most of it lossy fixed capacitance. The coil model is
two coupled halves (k = 0.5) around the centre tap, with the series loss set for Q = 10 at
3.2 GHz and 60 fF of oxide capacitance at each end. Seen from its terminals it reads
3.11 nH and Q = 9.6 at 3.2 GHz and self-resonates at 16.9 GHz (`benches/blocks/vco_coil.sp`).

## Tank make-up

Capacitance a side at 3.2 GHz is 1.65 pF. The values below are design values from the sizes.
The pair's share is what remains at the simulated frequency.

| part | capacitance a side | corner behaviour |
|---|---|---|
| fixed slice: 0.97 pF MIM in series with about 1.42 pF of accumulated hvt varactor, plates on tap 6 | 0.59 pF | the MIM and varactor spreads oppose, about 1 % net from the kit's corner values |
| eight tuning slices (MIM in series with hvt varactor, plates on the ladder) | 0.22 to 0.27 pF | moves with vctrl |
| bank, 15 units of 22.4 fF MIM (about 20 % of the tank) | 0.07 pF all off, 0.37 pF all in | MIM, +-11.5 % |
| coil oxide | 0.06 pF | none (ideal) |
| wire to the divider, from `ribspur_clock` | 0.01 pF | none |
| cross-coupled pair, tail, `cml_div2` clock inputs | about 0.55 pF | MOS |

A bank unit measures 12.2 fF differential when on (Q = 46 at tt, 27 at ss) and 2.5 fF when
off with its plates at VDD/2 (`benches/blocks/vco_bank.sp` at tt, with a copy at ss for the
on state). With the plates at vdd, as before `vco-oxide-stress.md`, it was 2.2 fF off. The band span follows from the target span of 3.04 to
3.38 GHz at tt and the 70 MHz a band covers, so the step is 17 to 21 MHz at tt rather than the
26 MHz first estimated. Because the bank is only a fifth of the tank and the fixed slice
moves little, the band set shifts by a few tens of MHz over corners, while the step grows at
ss and shrinks at ff with the MIM.

## Tuning

Each tuning slice is a pair of `cap_var_hvt` varactors (w = 3 um, l = 0.18 um, repeated with
m), each behind a MIM coupling cap of about 2.8 times its mean capacitance. The plates are
biased through 20 kohm from a ladder of eight 5 kohm segments, so that the slices sit 0.225 V
apart at 1.8 V (taps 1 to 7 and vdd), and the wells are on vctrl. A higher vctrl lowers the
varactors' voltage and capacitance, so Kvco is positive. The slices on taps 1, 2 and vdd are
larger, so that Kvco holds up to both ends of the control range. The ladder follows the supply
as the control range does.

Kvco is not all immediate. After a 100 mV step of vctrl (`benches/blocks/vco_step.sp`, tt,
band 7, compared with the same run without the step) the frequency moves 67 % of its change
at 30 ns in the first cycle, 86 % within 1.5 ns and 95 % after about 8 ns, because each plate
first follows the well through the capacitive divider and then returns to its tap. This is a
pole-zero pair near 20 MHz, which costs about a degree of phase at the loop's crossover. The
change at 30 ns is 6.75 MHz, against 7.1 MHz from the static curve, so a few percent arrive
later still, through the ladder taps.

## Results

Every figure below is schematic and comes from `benches/vco.py` (16 bands by 3 or 5 control
voltages from 0.4 V to VDD - 0.4 V, trap at 6.25 ps, 4 ns start-up then a 1.5 ns window, the
VCO fed by `bias` and loaded by `cml_div2` and by the `cw_*` wire loads that the bench reads
from `spice/ribspur_clock.spice`). Power counts the VCO's supply and the 100 uA from `bias`.
Swing is the differential amplitude (zero to peak of outp - outn). The oxide figures are
the largest voltage across a bank switch's gate (to either plate or vss) and across a
varactor (plate to well) at bands 0 and 15 at vctrl 0.4 V and VDD - 0.4 V, see `vco-oxide-stress.md`.

The rows come from `signoff sim signoff/ribspur.toml vco --corner tt` (ss, ff), which runs
3 points a band. The 5-point runs by hand (SIGNOFF_CORNER = tt, ss, ff) gave the same
figures within 0.3 MHz/V on Kvco and within 0.01 in every other figure, and wrote
`tests/cases/vco_*.csv`.

| figure | tt | ss | ff | target |
|---|---|---|---|---|
| f_low_ghz (band 0, vctrl 0.4 V) | 3.044 | 3.019 | 3.055 | at most 3.12 |
| f_high_ghz (band 15, VDD - 0.4 V) | 3.390 | 3.417 | 3.357 | at least 3.28 |
| overlap_min_pct | 74.2 | 65.2 | 79.9 | at least 20 |
| kvco_min_mhz_per_v (bands reaching 3.2 GHz) | 70.0 | 66.4 | 69.7 | at least 60 at ss |
| kvco_max_mhz_per_v | 76.5 | 74.0 | 73.6 | |
| swing_min_v (band 0, vctrl 0.4 V) | 1.109 | 0.851 | 1.340 | at least 0.8 at ss |
| power_mw | 3.18 | 2.44 | 4.15 | VCO's own 3.0 at tt |
| oxide_switch_v | 1.816 | 1.726 | 1.906 | at most 1.95 |
| oxide_varactor_v | 1.858 | 1.755 | 1.951 | at most 2.071 |
| band step (MHz, 5-point runs) | 16.1 to 20.5 | 19.2 to 25.2 | 13.6 to 16.6 | |
| bench CPU time, 3 points (s, one core) | 375 | 370 | 333 | |
| bench CPU time, 5 points (s, one core) | 511 | 512 | 525 | |

Power at tt is 3.18 mW, of which 0.18 mW is the 100 uA from `bias`, so the VCO's own supply
draws 3.00 mW. Over all three corners Kvco at 3.2 GHz lies within 66.2 to 76.8 MHz/V
(71.5 MHz/V +-7.3 %, 5-point runs). The highest values belong to band 9 at tt, which meets
3.2 GHz near the bottom of the control range. The tuning curves are in
`docs/plots/vco_tuning.png` (written by `benches/vco.py --plot` from the three 5-point runs).

The band that meets 3.2 GHz nearest mid-range, read from the 5-point curves with
`vco.choose_band` (the loop's `vco.preset` itself was not rerun):

| corner | band | vctrl at 3.2 GHz | Kvco there |
|---|---|---|---|
| tt | 7 | 0.961 V | 71.9 MHz/V |
| ss | 7 | 0.980 V | 70.5 MHz/V |
| ff | 8 | 0.902 V | 71.6 MHz/V |

At band 8 and 0.9 V (`benches/blocks/vco_point.sp`, tt, without the wire loads) the divider
runs at 1.612 GHz from 3.225 GHz, the swing is 1.17 V, the output common mode 1.05 V, and
the VCO's own supply draws 2.97 mW.

## Refit after the varactor count

Counting the varactors with `vm` lowered their capacitance by about 2.6 %, and the 10 fF of
wire on each output added about as much to the tank as the varactors lost, so the bench
read the band edges within 1 to 6 MHz of the earlier figures before the refit. The changes
of `vco-oxide-stress.md` then raised them by 2 to 9 MHz, since the fixed slice lost
capacitance on tap 6 and the off bank units gained some at VDD/2. We took the fixed slice
from 247 to 254 varactor units a side, with its MIM from 21.7 to 22 um square. That moved the
edges down by 12 to 17 MHz and centres the band set between the two edge rows at ff, the
corner with the least margin (65 MHz below 3.12 GHz, 77 MHz above 3.28 GHz). The wire loads
alone move the band edges down by 8 to 10 MHz at tt (the four-point sweep of the final VCO
with and without them).

We chose to read the wire loads from `ribspur_clock.spice` rather than to instantiate
`ribspur_clock`. The VCO sees the divider's clock pair and the wire on its own outputs; the
lane buffers, the TSPC divider and its dummies would add 143 MOSFETs with sharp CMOS edges to
the 69 of the bench. We estimate (not run) that this would about double the bench's time,
for a second-order change in the divider's output load.

## Accuracy of the bench

Starting each point from its operating point leaves a slow tail in the frequency (see
`vco-startup-settling.md`). Against 25 ns starts, the 4 ns start reads 3 to 4 MHz low and
Kvco within 2 %. That is well inside the margins above (at least 60 MHz on either band edge).

## Spot checks at the crossings

Five points each (bands 0 and 15 at both ends of the control range, band 7 at mid-range),
schematic, `benches/vco.py`'s sweep with a modified header:

| case | frequency span | least swing | power | switch oxide | varactor oxide |
|---|---|---|---|---|---|
| ss models, 1.71 V, -40 C | 3.051 to 3.448 GHz | 0.99 V | 2.6 mW | 1.724 V | 1.767 V |
| ff models, 1.71 V, 125 C | 3.061 to 3.362 GHz | 1.04 V | 3.1 mW | 1.723 V | 1.696 V |

## Not run

- Mismatch samples (the `*_mm` headers). The VCO has no matched pair whose offset sets a row.
- Phase noise. ngspice's devices are silent in transient, and the VCO's noise estimate is the
  model's job, from `.noise` at the cycle's bias points and the impulse sensitivity.
- Extraction. The VCO is judged as a schematic and the coil stays a model.
- The full 80-point sweep at the crossings. Only the five-point spot checks above were run.
- The divider, loop and logic benches with the reworked VCO. Their figures still come from the
  VCO with an 18-unit tail and its plates on vdd.
