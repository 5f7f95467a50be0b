# VCO design

The VCO (`spice/vco.spice`) is a complementary cross-coupled LC oscillator on a 3 nH
differential coil (`spice/ind_pi.spice`, Q = 10 at 3.2 GHz). A four-bit binary MIM bank sets
the band and eight AC-coupled varactor slices on a bias ladder set the fine tuning. The tail
mirrors the 100 uA of `bias` by 18, and the outputs drive the clock pair of `cml_div2`
directly, with a common mode of 1.04 V while oscillating at tt.

## Coil

We use 3 nH instead of the 2 nH first planned. At a Q of 10 the coil's parallel resistance
grows with L: at 3.0 GHz it is 530 ohm for 3 nH and 354 ohm for 2 nH. The 3 nH tank gives
0.89 V at ss from a 1.8 mA tail (3.3 mW at tt), so by that ratio 2 nH would need about
2.7 mA, near 5 mW at tt, over the 4.5 mW budget. The 2 nH tank was estimated, not simulated.
It would also need 2.5 pF a side, most of it lossy fixed capacitance. The coil model is
two coupled halves (k = 0.5) around the centre tap, with the series loss set for Q = 10 at
3.2 GHz and 60 fF of oxide capacitance at each end. Seen from its terminals it reads
3.11 nH and Q = 9.6 at 3.2 GHz and self-resonates at 16.9 GHz (`benches/blocks/vco_coil.sp`).

## Tank make-up

Capacitance a side at 3.2 GHz is 1.65 pF. The values below are design values from the sizes.
The pair's share is what remains at the simulated frequency.

| part | capacitance a side | corner behaviour |
|---|---|---|
| fixed slice: 0.94 pF MIM in series with 1.43 pF of accumulated hvt varactor | 0.57 pF | the MIM and varactor spreads oppose, about 1 % net from the kit's corner values |
| eight tuning slices (MIM in series with hvt varactor, plates on the ladder) | 0.22 to 0.27 pF | moves with vctrl |
| bank, 15 units of 22.4 fF MIM (about 20 % of the tank) | 0.07 pF all off, 0.37 pF all in | MIM, +-11.5 % |
| coil oxide | 0.06 pF | none (ideal) |
| cross-coupled pair, tail, `cml_div2` clock inputs | about 0.55 pF | MOS |

A bank unit measures 12.2 fF differential when on (Q = 46 at tt, 27 at ss) and 2.2 fF when
off (`benches/blocks/vco_bank.sp`, with a copy at ss). The band span follows from the target span of 3.04 to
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

Every figure below is schematic and comes from `benches/vco.py` (16 bands by 5 control
voltages from 0.4 V to VDD - 0.4 V, trap at 6.25 ps, 4 ns start-up then a 1.5 ns window, the
VCO fed by `bias` and loaded by `cml_div2`), run by hand with SIGNOFF_CORNER = tt, ss, ff.
Power counts the VCO's supply and the 100 uA from `bias`. Swing is the differential
amplitude (zero to peak of outp - outn).

| figure | tt | ss | ff | target |
|---|---|---|---|---|
| f_low_ghz (band 0, vctrl 0.4 V) | 3.047 | 3.023 | 3.057 | at most 3.12 |
| f_high_ghz (band 15, VDD - 0.4 V) | 3.399 | 3.429 | 3.363 | at least 3.28 |
| overlap_min_pct | 73.0 | 63.8 | 79.0 | at least 20 |
| kvco_min_mhz_per_v (bands reaching 3.2 GHz) | 68.8 | 66.2 | 68.4 | at least 60 at ss |
| kvco_max_mhz_per_v | 73.9 | 74.2 | 72.9 | |
| swing_min_v (band 0, vctrl 0.4 V) | 1.15 | 0.89 | 1.39 | at least 0.8 at ss |
| power_mw | 3.34 | 2.55 | 4.35 | at most 4.5 |
| band step (MHz) | 16.7 to 21.1 | 20.1 to 26.0 | 13.9 to 17.2 | |
| bench run time (s, one core, shared machine) | 464 | 464 | 412 | about 480 |

Over all three corners Kvco at 3.2 GHz lies within 66.2 to 74.2 MHz/V (70.2 MHz/V +-5.7 %).
The tuning curves are in `docs/plots/vco_tuning.png` (written by `benches/vco.py --plot`
from the three runs).

The loop's preset (`vco.preset`, the band that meets 3.2 GHz nearest mid-range) gives:

| corner | band | vctrl at 3.2 GHz | Kvco there | run time |
|---|---|---|---|---|
| tt | 7 | 0.885 V | 71.3 MHz/V | 77 s |
| ss | 7 | 0.887 V | 69.9 MHz/V | 84 s |
| ff | 7 | 1.046 V | 69.6 MHz/V | 92 s |

At band 8 and 0.9 V (`benches/blocks/vco_point.sp`, tt) the divider runs at 1.610 GHz from
3.221 GHz, the swing is 1.22 V, the output common mode 1.04 V, and the VCO's own supply draws
3.12 mW.

## Accuracy of the bench

Starting each point from its operating point leaves a slow tail in the frequency (see
`vco-startup-settling.md`). Against 25 ns starts, the 4 ns start reads 3 to 4 MHz low and
Kvco within 2 %. That is well inside the margins above (at least 60 MHz on either band edge).

## Spot checks at the crossings

Five points each (bands 0, 7 and 15 at the ends and middle of the control range), schematic,
`benches/vco.py`'s sweep with a modified header:

| case | frequency span | least swing | power |
|---|---|---|---|
| ss models, 1.71 V, -40 C | 3.053 to 3.457 GHz | 1.04 V | 2.7 mW |
| ff models, 1.71 V, 125 C | 3.067 to 3.374 GHz | 1.08 V | 3.3 mW |

## Not run

- Mismatch samples (the `*_mm` headers). The VCO has no matched pair whose offset sets a row.
- Phase noise. ngspice's devices are silent in transient, and the VCO's noise estimate is the
  model's job, from `.noise` at the cycle's bias points and the impulse sensitivity.
- Extraction. The VCO is judged as a schematic and the coil stays a model.
- The full 80-point sweep at the crossings. Only the five-point spot checks above were run.
