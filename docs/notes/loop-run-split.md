# Loop bench: two runs instead of one

## What we saw

The whole transistor deck from preset codes to lock took 57 to 62 minutes a corner, one
thread each (460 ns at 6.25 ps steps, clean-clone sign-off run of commit ce30518), against
the 30 minutes after which the specification asks for its two-run split. CI as a whole took
about 300 single-thread minutes, so it would not fit 120 minutes on a 2-core machine.

## Fix

`benches/loop.py loop` now makes two runs at each corner, as the specification describes,
and every figure it prints names its run by its prefix.

- Settling run (figures `settle_*`, `init_error_ns`, `worst_skew_ps`, `vctrl_step_mv`,
  `wrong_cycle_pfds`, `step_error_pct`). `ribspur_loop` (bias, both lines, the eight phase
  buffers, the four PFDs and lock samplers, the monitor, the pump and the filter) on
  transistors, closed by a behavioural VCO and divide-by-32 in the bench. The VCO keeps the
  Kvco that the `vco` bench measures at the corner and meets 3.2 GHz at the vctrl where the
  whole deck does (from the first run's pre-run). Its divider drives `fb` through 1 kohm with
  60 ps edges, and the clock side's loads (bias mirror inputs, varactor wells, wire) hang on
  the ports. 700 ns at steps of at most 20 ps. The PFDs are released by the same rule as
  before, from a short pre-run of the same deck.
- Ten cycles (figures `cycles_*`, `power_*`). The whole deck, `ribspur_top` with the lane
  loads, started in lock: vctrl preset from a 64 ns pump-off pre-run (the settling frequency
  fitted, as before), the reference placed 0.2 ns ahead of the feedback, the PFDs released a
  quarter period clear of both edges. The run covers ten reference cycles from the first
  compare. It passes when the reference and the divider both give ten edges and the pump
  corrects the error in the right direction (vctrl rises for a lagging feedback, and the
  mean skew at the last compare is smaller than at the first). Power is read here, by supply
  group, over the last eight cycles.

`locked` is 1 only when both runs pass. `step_error_pct` compares the settling run with the
z-domain model (`model/loop.py`) started from the run's own filter state at the first compare.

## Run times at tt

The settling run took 9.2 minutes and the ten cycles with their pre-run about 20 minutes, on
the shared 8-core machine (`make loop`, 05:15). The block presets take about 6 CPU-minutes
before them.

## The VCO's slow start

The pre-run still needs 64 ns because the VCO's frequency settles with a time constant of 37
to 50 ns after start-up. A clock-side deck at tt with every node saved (90 ns) shows the
cause: the varactor bias ladder (`vt1` to `vt7` in `spice/vco.spice`, 8 x 5 kohm with 0.45 pF
on each tap) drifts by about 20 mV from 20 to 90 ns once the swing has built up. This is not
a fault of the VCO in use, but a faster ladder would shorten every VCO bench and pre-run.

## Settling run length

The skews settle within 0.16 to 0.19 us at every corner, so we tried a 450 ns settling run
(settling plus the 20 judged cycles). At ss it failed the lock test: vctrl still moved by
2.80 mV between the two halves of the last 20 cycles, against the 2 mV allowed, as the
series capacitor's charge settled (`signoff sim ... loop --corner ss` on commit e8fe586,
schematic; ff passed with 1.67 mV). The same ss deck run on to 600 ns and judged at four
ends gave:

| run ends at (ns) | 450 | 500 | 550 | 600 |
|---|---|---|---|---|
| vctrl step over the last 20 cycles (mV) | 2.80 | 4.53 | 2.33 | 0.62 |
| worst skew (ps) | -9.4 | 9.0 | 9.0 | 9.0 |

The settling run now ends at 650 ns, 50 ns short of its former length.
