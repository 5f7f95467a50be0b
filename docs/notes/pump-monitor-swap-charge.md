# Monitor: charge left on the caps at the swap

## What we saw

With no pulses (tt, schematic, monitor alone), taking `swap` high moved vmon - vmb by
-1.7 mV, about 3.5 ps of skew. Dummy switches on each cap, half the width of the switch,
turned it into +2.7 mV, and in the full bench (then with 20 ps steps) the offset at 0 ps went
from -2.1 mV to +0.5 mV.

## Cause

The switch from `pn` to cap A releases its channel charge and the one to cap B draws its
charge as they change over, and their gates couple to the caps through the overlap. The
dummies added their own overlap coupling on both terminals, and the switch's charge does not
split evenly because `pn` is connected to cap B at the same moment.

## Fix

No dummies. The reset switch on cap B is twice that on cap A, so releasing `rst` leaves vmb
lower by about what the swap takes from vmon - vmb later. Release plus swap now leave
+0.26, +0.24 and +0.13 mV at tt, ss and ff. This depends on one swap from low to high
between reset and strobe, which is the sequence the monitor needs anyway.
