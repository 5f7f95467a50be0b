# VCO: bank switches and varactors overstressed at ff

## What we saw

The VCO bench now records every bank switch's gate against its plates and vss, and every
varactor's plate against its well, at bands 0 and 15 at vctrl 0.4 V and VDD - 0.4 V (see the design
note for the figures). With the VCO as it was after the varactors moved to `vm=` counting
(schematic, `benches/vco.py`'s sweep at those four points, wire loads in, no mismatch), the
largest voltages were:

| corner | bank switch (V) | varactor (V) | where |
|---|---|---|---|
| tt | 2.461 | 2.136 | off switch of bit 3, band 15; fixed slice, band 15 |
| ss | 2.320 | 2.061 | the same |
| ff | 2.614 | 2.210 | the same |

The SKY130 PDK documentation (device details, 1.8V NMOS FET) gives 0 to 1.95 V for V_DS
and V_GS as the range where the SPICE models are valid, and the kit's `cap_var_hvt` model
bounds the plate to well voltage at +-2.071 V (`vgs_max_1` in its model file). The off switches were
past their rating at every corner, and the fixed slice's varactors at tt and ff.

## Cause

- An off unit's plates were held at vdd through 70 kohm, and its MIM couples nearly all of
  the tank swing onto them, because the off switch adds only a few fF. With 0.72 V a side at
  ff the plates reached 2.6 V while the switch gate sat at vss.
- The fixed slice's plates were biased at vdd with the well at vss, so its varactors sat at
  VDD plus the share of the swing that their MIM passes, about 0.3 V.
- The swing is largest at ff, because the tail follows the bias current, which is VDD over a
  `res_high_po` resistor and rises by about a fifth there.

## Fix

We moved the bias points rather than regulating the swing, because the margins after the move
left no case for an amplitude loop.

- The plate bias buffers of the bank run from ladder tap 4 (VDD/2) instead of vdd. The off
  plates now swing about VDD/2, 0.47 to 1.66 V at ff, which still reverse-biases the
  junctions, and the off switch's gate to drain falls to 1.66 V.
- The fixed slice's plates sit on tap 6 (0.75 VDD) instead of vdd. Its varactors stay in
  accumulation (at least 1.1 V plate to well at ss) and reach 1.74 V at ff.
- The tail went from 18 to 17 units, to hold the VCO to 3.0 mW at tt. With the other two changes
  this lowers the least swing by 3 to 5 % (ss 0.894 to 0.850 V).

Tap 4 carries no DC load from the bank, because the plate resistors end on open MIM plates or
on the on-state pull-downs, whose buffer then sits at vss.

## Result

`signoff sim signoff/ribspur.toml vco` at each corner (schematic, `--points 3`, no mismatch),
rows `vco_switch_oxide` and `vco_varactor_oxide`:

| corner | bank switch (V) | varactor (V) | worst switch | worst varactor |
|---|---|---|---|---|
| tt | 1.816 | 1.858 | on switch gate over its plate, band 0 | slice 8, band 15, vctrl 0.4 V |
| ss | 1.726 | 1.755 | the same | the same |
| ff | 1.906 | 1.951 | the same | the same |

The worst switch is now an on unit. Its gate sits at vdd and ripples 16 mV above it through the
switch's overlap capacitance, while its plates dip 22 mV below vss, so at ff it reads VDD
plus 16 mV. Slice 8 has its plates on vdd and its well at vctrl, so at the bottom of the
control range it sees VDD minus 0.4 V plus the plate's swing. Neither was moved, since both
are within their ratings with 44 mV and 120 mV to spare at ff.

The oxide figures come from points the sweep runs anyway, so they add no transient to the
bench. Not run: mismatch samples, the crossings of corner, supply and temperature, and
bands 1 to 14, whose off units carry the same plate bias and whose swing lies between that of
bands 0 and 15.
