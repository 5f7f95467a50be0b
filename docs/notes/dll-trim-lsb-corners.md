# Phase buffer LSB spread across corners

The phase buffer's step is a unit MIM capacitor discharged by a mirrored current:
LSB = C·ΔV/I. The bias block sources `ib_pb` as VDD over a `res_high_po` resistor, so I
falls where the resistor is high, which at ss is also where the MIM is thick. With a plain
mirror, the simulated corner values of the resistor, the MIM and the bias block's current
(80, 63.6 and 100.6 uA into the eight buffers at tt, ss and ff) put the LSB at ss near twice
the LSB at ff, against the 1.5:1 that 12 to 18 ps allows.

## Cause

- The R·C product of the kit's passives moves +33 % at ss and -25 % at ff (res_high_po and
  MIM simulated at each corner).
- Small MIM units add the edge term `sw_cap_mim_dw` (0.15 um nominal, 0.245 um at ss,
  0.055 um at ff), which alone moves a 1.2 um unit by +30 % and -10 %.

## Fix

- Each buffer's share of `ib` now feeds its mirror diode in parallel with a long NMOS in
  triode, gate at VDD. That device takes about 60 % of the share at tt, more at ff (high
  mobility, cold) and less at ss, so the mirrored ramp current rises at ss and falls at ff.
- Trim capacitors are equal 1.2 um units, one switch finger each, so the binary ratio holds
  at every corner even though the unit itself moves.
- The steal takes a difference of two similar currents at ff, so the LSB there follows
  `ib_pb` about 4 to 1. A change to the bias block's corner behaviour needs the steal
  re-sized; `benches/dll.py` prints `lsb_ps` at each corner for that check.

Result (schematic, `benches/dll.py`, codes 14 to 18): 14.6 to 15.9 ps over tt, ss and ff; see
`dll-design.md`.
