# Delay line too slow at its fast end

The first line had a 10 x 1.5 um starving NMOS, 4/0.3 um switches, 8/0.3 um PMOS and 0.2 pF
per node. At ss it needed `vdl` = 1.18 V for 2.5 ns a stage, and with `vdl` at VDD the whole
line still took 7.3 ns (schematic, tap loads of one small inverter each).

## Cause

The unstarved edge is not fast. The PMOS that raises a node is driven by the slowly falling
node before it, so its current grows only as that ramp goes on. By a hand estimate from the
PMOS current against that ramp, a 0.2 pF node rose about as slowly as the starved node fell,
and that half of each stage gained little from a higher `vdl`.

## Fix

- Starving NMOS 20 x 1.5 um, switch 6/0.3, PMOS 12/0.3, MIM 12 x 12 um (0.3 pF, for the
  1.5 mW that the jitter budget asks of both lines).
- Lock now sits at 0.90 to 1.02 V, and the fast end at 3.1 to 6.4 ns over the corners, so `rst`
  leaves the line below one period with room for the release after a ref edge
  (`dll-design.md`).
