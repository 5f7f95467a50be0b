# Monitor, first cut

The monitor compares the net pulse of PFD k (up width minus dn width) with that of PFD k-1
and reports the sign. It is in the loop deck so that all four PFDs carry its load, but the
loop does not use its output yet.

## What it does

- Every `up_k` and `dn_k` drives one minimum inverter, so each PFD output sees 1.2 to 1.5 fF.
- The chopper comes first: with `swap` high, each PFD's up and dn change places.
- `sel1 sel0` = 00, 01, 10, 11 selects k = 1, 2, 3, 4. Side A takes PFD k and side B PFD k-1
  (PFD 4 for k = 1), through transmission-gate multiplexers.
- A small pump, 10 uA a source, steers current into the node `pn` on A's up, B's dn (charge)
  and A's dn, B's up (discharge). Each source runs all the time and is steered to `pn` or to
  the far rail, because a switched 10 uA source could not recharge its own node within a
  300 ps pulse (`pump-monitor-steering.md`).
- `swap` also moves `pn` from cap A (`vmon`, 0.2 pF MIM) to cap B (internal `vmb`, 0.2 pF).
  The input chopper has already turned the sign of the signal, so vmon - vmb adds the two
  halves while the pump's own offset (PMOS against NMOS current, path widths) cancels. The
  logic must spend equal cycles in each state.
- `rst` high ties both caps to a VDD/2 divider. `strobe` high fires a StrongARM comparator
  (vmon against vmb) into a NOR latch; `sign` is high when vmon is above vmb, that is when PFD
  k saw more up than PFD k-1 (f_k late against f_(k-1)).
- The pump current is VDD over a `res_xhigh_po` into a diode. The gain therefore moves with
  the corner; the switched-capacitor reference of the plan is not built.

## What was run

`benches/blocks/pump_monitor.sp`: four transistor PFDs at 2.5 ns spacing with their pump
load, slave phase 2 moved by the skew, pair (2, 1), reset until 10 ns, eight cycles with
`swap` low, eight with it high, strobe at 172 ns. Schematic.

| skew of f2 (ps) | -20 | -5 | 0 | +5 | +20 |
|---|---|---|---|---|---|
| vmon - vmb at the strobe, tt (mV) | -8.59 | -2.96 | -0.28 | +3.33 | +12.10 |
| sign, tt | 0 | 0 | 0 | 1 | 1 |
| vmon - vmb, ss (mV) | | -1.03 | | +2.83 | |
| vmon - vmb, ff (mV) | | -3.98 | | +6.38 | |

The sign is right for plus and minus 5 ps at all three corners. Between -5 and +5 ps the
gain over the 16 cycles is 0.63 mV/ps at tt, 0.39 at ss and 1.04 at ff (0.52 at tt between
-20 and +20 ps). Each half moves its cap by about 36 mV of pump offset at tt, which the
chopping removes. The comparator alone resolves 0.5 mV either way from either latch state
(tt, inputs forced through 10k).

## Known errors

- At the swap, `pn` (about 10 fF) carries vmon's level onto cap B. With 36 mV of offset per
  half this removes about 1.9 mV (3.7 ps) at tt and 1.8 mV (5 ps) at ss. Releasing `rst`
  leaves cap A 1.7 mV (tt) to 2.8 mV (ss) above cap B. The two partly cancel, so the
  comparator sees -0.3 mV at zero skew (tt), but at ss the margin for -5 ps is only 1 mV.
  Resetting `pn` at the swap, or a smaller pump offset, is the next step.
- Gain is not set: the current follows the resistor, VDD and the diode, and the gain moves
  from 0.6 to 1.6 times the tt value over the corners.

## Not simulated yet

Mismatch samples and the 5 ps size check against a calibrated gain; pairs other than (2, 1);
the crossed corners; integration longer than 8 cycles a half (at about 4.5 mV a cycle of
offset, 60 cycles take a cap 0.27 V from the reset level); the monitor driven by the logic's
sequence.
