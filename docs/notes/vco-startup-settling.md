# VCO: frequency still moving tens of nanoseconds after start-up

## What we saw

The bench starts every point from its operating point and measures a few cycles after
start-up. With the first cut, the frequency read 4 ns after start differed from the one read
25 ns after start by 6 to 27 MHz, and a 25 ns run was itself not settled (schematic, tt,
code 8, build/work/vco/tt/settle*.sp).

## Cause

Three slow nodes, each moved by the start of the oscillation:

- the tail mirror gate behind an 85 kohm, 1.8 pF noise filter (150 ns): the tail node jumps
  by 0.25 V at start-up and couples into the gate through the tail's Cgd, so the tail current
  crept back over 100 ns and the frequency with it (0.08 MHz for each uA of tail current);
- the varactor bias ladder (eight 20 kohm `res_xhigh_po` segments with 0.45 pF on each
  tap): the varactors' nonlinear charge shifts each plate when the swing builds up, and the
  charge returns through the ladder;
- the varactor plates themselves, through their bias resistors.

## Fix

The tail mirror gate has no series resistor and 0.2 pF only, so it settles in about a
nanosecond. The ladder uses 5 kohm `res_high_po` segments (45 uA from the supply), so a tap
recovers in a few nanoseconds. The plate resistors are 20 kohm (3 to 5 ns). With a 4 ns
start and a 1.5 ns window the bench now reads 3 to 4 MHz low and Kvco within 2 % of a 25 ns
run, which is the accuracy quoted in the design note.

The same plates shape Kvco in the loop. After a vctrl step each plate first follows the well
through the capacitive divider and then returns to its tap, so about a seventh of Kvco
arrives over several nanoseconds (see the design note).
