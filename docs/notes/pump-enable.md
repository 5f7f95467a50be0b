# Pump: enable gates the switches, not the bias

## What we saw

`en` low pulled the mirror gate nb to ground and pb and pcas to VDD (devices `xnoff`, `xpoff`,
`xpoffc` of the earlier `cp4`). With the decoupling MIMs on the 25 uA bias those nodes took
0.2 to 0.4 us to come back, while the logic releases the PFDs two reference cycles after
`pump_en`. A transistor run of `bias` and `cp4` at tt, nominal, all four up switches on and
out at 0.9 V, `en` rising after 1 us low, read 0.25 uA 20 ns and 100 ns after the edge,
152 uA after 300 ns and 999 uA after 1 us (review finding V10). The loop benches held
`pump_en` high, so no loop run showed it.

## Cause

The enable acted on the bias, and the bias is slow by design (large decoupling for a quiet
mirror gate).

## Fix

`xnoff`, `xpoff` and `xpoffc` are gone; the bias runs whenever the block is powered. `en`
low now holds only the switch gates at their off rails through small clamps (`SWITCH HOLD`
in `spice/cp4.spice`), each upb and dn node carrying one PMOS and one NMOS drain of the same
size so that both edges see the same load. The clamps are weaker than a PFD output and rely
on the PFDs being held in reset while `en` is low, which the logic does.

## Runs

- `benches/cp.py` at tt, nominal, schematic, by hand (run folder `build/cp_tt`, this
  commit's `cp4`, the deck `_enable_deck`: bias and one `cp4`, upb held high while `en` is
  low and falling with it through 200 ohm, dn low, out at 0.9 V, `en` through 1 kohm):
  up current of the four branches 0.0006 uA before the edge, 1001 uA 20 ns and 100 ns after
  it. The same run read up 998.7 uA and dn 1000 uA at mid-rail.
- The loop bench's settling run steps `pump_en` from the RTL's own release (pump idle
  before it), see `docs/notes/loop-rtl-release.md`.
- `tests/test_cp_bench.py` holds the deck's wiring (en driven, upb held with it) and the
  reader of the probe currents (known signal, garbled input).
