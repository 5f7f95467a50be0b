# Monitor: state of the merged repairs

This branch joins four pieces of work on the monitor: the auto-zeroed preamplifier ahead of
the StrongARM (`monitor-comparator-autozero.md`), the switched-capacitor pump reference with
`vmb` and `clk` brought out (`monitor-gain-reference.md`), the monitor deck with its draws
target and swap-polarity fault (`monitor-deck.md`), and the deck's fb placed where the loop
locks it (`monitor-loop-offset.md`). Each piece passed `make test` on its own branch.

## What the merged monitor does in the deck

`make test` on the merged tree (schematic, tt) gave 762 passed and 5 failed, all in
`tests/test_monitor_deck.py`:

| test | reading |
|---|---|
| sign, +5 ps | 0 for +5.29 ps |
| sign, -5 ps | right, so its strict xfail reads XPASS |
| gain | 0.06 of the design's 0.48 mV/ps |
| size, +5 ps | -8.33 ps for +5.29 ps |
| size, -5 ps | -8.93 ps for -4.84 ps |

The gain of 0.06 of the design's figure points at the reference: it starts from zero and
needs about 0.6 us of clk at tt (0.8 us at ss), while the deck runs clk for only the few
cycles ahead of its first trim pass. The deck must run clk for at least 1 us before the pass,
or the reference needs a start-up path. This has not been run yet.

## Open after the merge

- The deck again at tt, ss and ff. The reference now settles within 3 % in 90 ns of
  power-up (`monitor-gain-reference.md`); the deck's pass still starts 4 cycles in.
- The integrator's offset in the loop's wiring: the controls change inside PFD 3's reset
  pulse. Built since: pair switches so that only the selected PFDs reach `pn`, the idle
  PFDs on an integrator of their own, and new steering and reset (`monitor-loop-offset.md`).
- The gain still moves -38 % and +42 % over corners with the reference in place, because
  the charge a pump pulse delivers per ps falls at ss (`monitor-gain-pump-delivery.md`).
- Under mismatch at ss, vmon - vmb at zero skew spread with 77 ps sigma on the old monitor
  (`monitor-deck.md`, draws); the draws were not run on the merged monitor.
- The swap-polarity patch must be regenerated against the merged `monitor.spice`.
