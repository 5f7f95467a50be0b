# Ten cycles started off lock

The ten-cycle run of the whole deck was meant to start in lock, but its VCO was still
settling. In the clean-clone CI run of commit d5e9091 the feedback period was 10.0073 ns in
the first cycle and fell to 9.988 ns, so the VCO ran 0.07 % (2.3 MHz) slow as the pump
started. The deck took the 114 ps step only to 71 ps in ten cycles at tt, where the model
from the same step gave 23 ps.

## Cause

The runs started the tank with a 0.1 V kick about VDD/2, and the tank oscillates about its
own common mode, 1.04 V at tt. The common mode jumps within a nanosecond of the start. The
coupling MIMs carry that jump onto every varactor plate, and the plates return to their bias
through 20 kohm (the fixed slice's plate sees about 2.3 pF, so 46 ns). The bias ladder
takes part of the charge and drifts with them.

We ran the whole deck at tt with the pump off for 100 ns (the pre-run deck of
`benches/loop.py`, band 6, vctrl 0.9644 V, schematic, hand run on the circuits of commit
4eeb76d with the tap buffers). Means over 5 ns windows:

| time (ns) | 5 | 25 | 50 | 75 | 95 |
|---|---|---|---|---|---|
| VCO (GHz) | 3.19324 | 3.19419 | 3.19486 | 3.19528 | 3.19540 |
| ladder tap 4 (V) | 0.9361 | 0.9212 | 0.9092 | 0.9040 | 0.9020 |
| fixed slice plate (V) | 1.8317 | 1.8220 | 1.8139 | 1.8083 | 1.8049 |

The tank's own common mode was 1.0419 V from 5 ns on.

## Fix

- A 12 ns pre-run (`locked_cm`) reads the tank's running common mode. The frequency pre-run
  and the ten cycles then start the kick about it (`whole_ic`, `tank_cm`).
- The frequency pre-run is 40 ns and reads the frequency from 12 ns on. The first compare
  comes at least 32 ns into the run, after two feedback periods of a settled VCO.
- The bench prints the mean feedback period over the two periods before the first compare
  (`cycles_fb_period_error_ps`). A run off 10 ns by more than 1 ps is not counted as locked.
- The z-domain model runs from the deck's own state at the first compare: the mean of the
  four errors, the filter's three voltages, and the VCO's frequency offset from that
  feedback period. `step_error_cycles_pct` is its gap over the ten cycles, and
  `step_error_pct` is the larger of that and the settling run's gap.

The same pre-run deck started about 1.0419 V gave 3.19615 GHz at 5 ns and 3.19588 to
3.19607 GHz from 20 to 40 ns (2.5 ns windows). The ladder tap moved by 1.5 mV over that time.

## Result at tt

A design run of `benches/loop.py loop` at tt with the block presets of commit 4eeb76d (VCO
before its oxide rework, schematic): feedback period 0.50 ps over 10 ns before the first
compare, mean error 165.6 ps at the first compare and 65.7 ps at the tenth, vctrl up
61.5 mV. The model from the same state gives 49.2 ps at cycle 8 against the deck's 69.1 ps,
a gap of 11.96 % of the first error; the settling run's gap is 6.07 %.

## The common mode from the VCO bench's runs: tried and taken back

To save the 12 ns pre-run, the tank's common mode was read from the VCO preset runs of the
block presets (1.048 V at tt against the whole deck's 1.050 V, 1.035 V at ss against
1.038 V). In the clean-clone CI run of commit 513dc3b the ten cycles then failed lock at
every corner: the feedback period before the first compare was off 10 ns by -1.10 ps at tt
and -1.83 ps at ff (limit 1 ps), and at ss the divider came up about 1.2 ns later and the VCO
ran 15 to 22 MHz fast (feedback periods 9.931 to 9.959 ns), so the feedback stood 1.03 ns
behind at the first compare in place of 0.2 ns. The same ss deck started on the whole deck's
1.0378 V ran at 9.999 ns (45 ns hand run). A few mV of start common mode move the tank's and
divider's start-up, and the pre-run must start exactly as the ten cycles do, so the 12 ns
pre-run is back.
