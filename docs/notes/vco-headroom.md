# VCO: no tail headroom with standard-Vt pairs

## What we saw

The first sizing of the complementary core used `nfet_01v8` and `pfet_01v8` at minimum
length. Diode-connected devices at the 0.75 to 0.8 mA a side of the oscillation (schematic,
build/work/vco/char/mos3_*.sp) need Vgs = 0.80 V (NMOS, 40 um) and Vsg = 0.91 V (PMOS,
80 um) at tt, and 0.79 V plus 0.82 V at ss. Stacked on a 1.71 V supply that leaves about
0.1 V for the tail, which then sits in triode and no longer sets the current.

## Cause

Both thresholds of the standard devices are near 0.5 V and rise with the body effect of the
NMOS sources on the tail node. A complementary LC core needs Vsg + Vgs + Vds,tail below the
supply at the average current.

## Fix

The NMOS pair is `nfet_01v8_lvt` at L = 0.35 um, 8 x 10 um a side: Vgs = 0.67 V at the same
current at every corner. The PMOS pair stays standard-Vt, so its Vsg still sets the output
common mode near VDD/2 (1.04 V while oscillating at tt), and the tail node sits near 0.45 V in
oscillation at tt.

A side effect: ngspice fails on the low-Vt models after `alterparam` and `reset` ("undefined
parameter swx_nrds"). The bench therefore changes only source values with `alter` between
points and never re-parses the deck.
