# Monitor: the deck read the pump reference's start-up

## What we saw

When the auto-zeroed preamplifier, the switched-capacitor pump reference, the monitor deck and
the deck's fb placement were first joined, `make test` (schematic, tt) failed five tests of
`tests/test_monitor_deck.py`: the sign of +5.29 ps read 0, the gain between the cases was 0.06
of the design's 0.48 mV/ps, and both sizes read about -8.5 ps.

## Cause

The reference starts from zero: a switched capacitor carries no current at the operating
point, and the OTA slewed the follower's gate up from 0 V. It needed about 0.6 us of clk at
tt and 0.8 us at ss to settle, while the deck held `rst` for only TRIM_SETTLE_CYCLES = 4
reference cycles before its pass, so the pump ran at a small part of its current.

## Fix

- The follower's gate is preset by a capacitor split between the rails, the OTA is faster and
  vref no longer overshoots: the pump current is within 3 % of its final value 70, 90 and
  50 to 80 ns after power-up at tt, ss and ff (`monitor-gain-reference.md`, Start-up).
- The deck holds `rst` 10 cycles more than TRIM_SETTLE_CYCLES (`WARMUP_CYCLES` in
  `benches/monitor.py`); the logic holds `mon_rst` from reset to the first pass in the product.

With both, and the offset repairs of `monitor-loop-offset.md`, the deck passes at tt
(`monitor-deck.md`).
