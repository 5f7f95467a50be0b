# Kit passives with one mismatch draw

The VCO wrote `m=N` on its varactors and on the bank's MIM units. The kit draws mismatch once
for each instance, so every copy of an `m=N` device took the same draw, at the sigma of a
single unit. For the fixed slice's 247 varactor units a side that spread the capacitance of
each side independently over about 1.07 to 1.61 pF (tt, mismatch, 8 seeds), and the two
tank sides swung unequally.

## Fix

- The varactors count their units with `vm=N` in place of `m=N`. `vm` scales the capacitance
  and divides the mismatch by sqrt(vm); the model's two small terminal capacitors do not scale.
- The bank MIMs keep `m=N` and carry `mult=N` beside it. The MIM model that sign-off loads
  (`libs.tech/combined`, `continuous/models_capacitors.spice`) is the continuous one, whose
  mismatch divides by sqrt(w·l·mult). It has no `mf` parameter, and ngspice takes `mf=N` on
  it without effect.
- `benches/multipliers.py` checks every kit device line under `spice/` and `benches/`, and
  `tests/test_multipliers.py` runs it over the tree.

We checked the MIM form with one 10 × 10 um MIM, `m=4`, tt with mismatch, seed 1 (a hand run
of ngspice, AC at 1 GHz): 824.48 fF with `m=4`, the same 824.48 fF with `m=4 mf=4`, and
824.33 fF with `m=4 mult=4`.
