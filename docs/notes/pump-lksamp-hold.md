# Lock sampler: held node lost 0.4 V at the falling clock edge

## What we saw

In the 13-device `lksamp` the held node of the TSPC flop, high with `late` low, fell from
1.76 V to 1.3 V within 0.5 ns of each falling edge of `clk` and stayed there for the rest of
the half period (ss, schematic, `pump_lksamp.sp` with fb 0.5 ns late). `late` stayed low, but
with less than 0.5 V of margin to the output inverter.

## Cause

The hold stage had the NMOS gated by `busy` next to the held node and the clocked NMOS below
it. At the falling edge `busy` precharges high, the upper NMOS turns on, and the held node
shares its charge with the node between the two, which the clocked NMOS had held at ground.
A longer clocked NMOS made it worse.

## Fix

The two NMOS changed places: the clocked one now sits next to the held node and is off
whenever `busy` moves. The held node now stays between 1.77 and 1.81 V (high) or at
-0.17 V (low) through the half period at ss, and the lag thresholds are unchanged.
