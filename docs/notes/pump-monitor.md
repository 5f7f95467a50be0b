# Monitor

The monitor compares the net pulse of PFD k (up width minus dn width) with that of PFD k-1
and reports the sign. It sits in the loop deck so that all four PFDs carry its load, but the
loop does not use its output yet. It had 68 MOSFETs; with the switched-capacitor reference it
has 91.

## What it does

- Every `up_j` and `dn_j` drives the gate of one minimum NMOS switch and nothing else, so
  each PFD output sees 0.4 to 0.6 fF, the same for all four PFDs and for every selection.
  The switch joins the pump node `pn` to its own node x.
- `sel1 sel0` = 00, 01, 10, 11 selects k = 1, 2, 3, 4 (PFD 4 is k-1 for k = 1). A two-level
  NMOS tree routes the x nodes of up of PFD k and dn of PFD k-1 to bus c, and those of dn of
  PFD k and up of PFD k-1 to bus d. The x nodes of the other two PFDs float.
- The chopper comes after the selection, at the buses. With `swap` low, bus c connects to a
  15 uA PMOS source and bus d to a 15 uA NMOS sink; with `swap` high the other way round. So
  `pn` gains charge in proportion to (up_k - dn_k) - (up_(k-1) - dn_(k-1)), with the sign
  set by `swap`.
- `swap` also moves `pn` from cap A (`vmon`, 0.2 pF MIM) to cap B (internal `vmb`, 0.2 pF).
  Because the pump has turned round, vmon - vmb adds the two halves while the source-sink
  mismatch and the dump charges cancel. The logic must spend equal cycles in each state.
- Every switch in the path is an NMOS, so the caps sit near 0.28 VDD, where the switches can
  pass the source current (`pump-monitor-nmos-pass.md`). Clamps hold the idle source and sink
  nodes near 1.2 V and 0.15 V (`pump-monitor-idle-dump.md`).
- `rst` high ties both caps to the 0.28 VDD tap of a resistor ladder. The reset switch on
  cap B is twice that on cap A, which offsets the charge the swap leaves on the caps
  (`pump-monitor-swap-charge.md`).
- Three preamplifier stages, zeroed while `rst` is high, lie between the caps and the
  comparator and divide its offset by about 100 (`monitor-comparator-autozero.md`).
- `strobe` high fires a PMOS-input StrongARM comparator (vmon against vmb) whose outputs set
  a latch through one NMOS gate each; `sign` is high when vmon is above vmb, that is when PFD
  k saw more up than PFD k-1 (f_k late against f_(k-1)). `sign` holds after `strobe` falls.
- The pump current comes from a switched-capacitor reference clocked by `clk`, so it is a
  ratio of MIMs times Vref fref (`monitor-gain-reference.md`). A preset of the follower's
  gate brings it within 3 % of its final value in 90 ns of power-up. `vmb` is a port.

## Changes from the first cut

The first cut (180 MOSFETs) buffered every PFD output with an inverter, chopped ahead of the
selection with transmission gates on each PFD's up and dn, and steered always-on 10 uA
sources. Here the chopper turns the pump round at the two buses, after the selection: four
switches instead of 32. What sits ahead of it (the input switches, the x nodes and the tree)
is not chopped, so a mismatch between the paths of up and dn of one PFD, such as the
junction capacitance of the x nodes, stays in the result. In the schematic these paths are
identical.

## Timing

`rst`, `swap` and `strobe` must change between the pulses of the selected pair, for example
on the rising edge of tap r(k+1), which falls 2.5 ns after PFD k's reference edge and 5 ns
before PFD k-1's next one. A swap 0.2 ns before a pulse of the pair moved the result by about
1 mV at tt. `rst` must stay high for at least one reference period with the PFDs running, so
that the floating x nodes of the unselected PFDs have settled to `pn`
(`pump-monitor-bench-reset.md`).

## What was run

`benches/blocks/pump_monitor.sp`: four transistor PFDs at 2.5 ns spacing with their pump
load, slave phase 2 moved by the skew, pair (2, 1), controls on the rising edge of r3:
reset until 16 ns, eight cycles with `swap` low, eight with it high, strobe at 176 ns. Time
steps of at most 5 ps. Schematic.

| skew of f2 (ps) | -20 | -5 | 0 | +5 | +20 |
|---|---|---|---|---|---|
| vmon - vmb at the strobe, tt (mV) | -9.87 | -2.68 | -0.28 | +2.10 | +9.16 |
| sign, tt | 0 | 0 | 0 | 1 | 1 |
| vmon - vmb, ss (mV) | | -1.48 | | +1.40 | |
| sign, ss | | 0 | | 1 | |
| vmon - vmb, ff (mV) | | -4.91 | | +2.36 | |
| sign, ff | | 0 | | 1 | |

The sign is right for plus and minus 5 ps at all three corners. The gain over the 16 cycles
is 0.48 mV/ps at tt (the same between -5 and +5 ps and between -20 and +20 ps), 0.29 at ss
and 0.73 at ff. The offset is -0.6 ps at tt, -0.1 ps at ss and -1.7 ps at ff, so the margin
at plus and minus 5 ps is at least 1.4 mV, against a comparator that resolves 0.5 mV. Each
half moves its cap by -4 to -9 mV at tt, -28 to -31 mV at ss and +27 to +36 mV at ff, which
the chopping removes. The comparator alone resolves 0.5 mV either way from either latch state
at tt, ss and ff, and not 0.2 mV (inputs forced through 10k on a copy with `vmb` brought
out).

## Not simulated yet

Mismatch samples and the 5 ps size check against a calibrated gain; pairs other than (2, 1);
the crossed corners; integration longer than 8 cycles a half; the monitor driven by the
logic's sequence; its effect on the loop while it integrates.
