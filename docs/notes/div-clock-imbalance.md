# Divider skew from an unequal VCO swing

Most of the quadrature error in the worst mismatch samples is made inside `cml_div2`, not in
the lane buffers. With the present blocks, one sample in ten at ss reads 2.3 to 2.7 deg of
I/Q error at the divider's own differential outputs, before any lane buffer.

## What we saw

`benches/div.py` at ss with hand-run mismatch seed 9 (schematic, the div bench's deck with
the lane buffers replaced by a fixed 40 fF on each divider output, so that only the VCO, the
bias and the divider are left) read 2.27 deg between the differential crossings of I and Q.
The master latch switched 50.6 ps after its clock edge and the slave 54.1 ps after its own.

In the same sample the two VCO outputs swung unequally: ckp 1.14 V peak to peak and ckn
0.92 V, where the nominal run has 0.97 V on both. The differential clock itself stayed
symmetric (its high time was within 0.3 ps of half a period).

| run, ss, seed 9 | divider I/Q error (deg) |
|---|---|
| VCO clock, as in the bench | 2.27 |
| VCO clock, every VCO MOSFET multiple written with `mult` | 2.26 |
| symmetric sine (1.03 V, 0.49 V a side, 100 ohm), same divider sample | 0.87 |

The last row keeps the VCO in the deck and loads it as before, so the divider draws the same
mismatch values. A divider alone on the symmetric sine spreads 0.1 to 0.54 deg over twelve
copies at ss (seed 1).

## Cause

The master latch evaluates while ckp is high and the slave while ckn is high. With unequal
single-ended swings the two tails sit at different voltages in their evaluating halves, so the
two latches have different delays even though the differential clock crosses on time. The
imbalance in the VCO comes from its mismatch, but not from its cross-coupled pairs, tail or
bank switches (writing `mult` on them changed nothing). We have not found which part of the
VCO sets it.

## State

Not fixed. The VCO is outside this block, and the divider was not made less sensitive to the
single-ended clock. Over hand-run seeds 1 to 10 at ss with the old lane buffer, lowering the
divider tail from 1.6 to 1.44 mA raised the divider's own error from a mean of 0.89 to
1.02 deg (worst 2.25 to 2.65). A fix could make the divider's clock pair follow the
differential clock alone, for example with a stiffer tail node, or find and balance the VCO's
source of common-mode swing.
