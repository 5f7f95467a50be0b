# VCO: swing below 0.8 V in the low bands at ss

## What we saw

The full bench at ss (schematic, benches/vco.py, 1.71 V, 125 C) gave swing_min_v = 0.724 V,
in band 0 at vctrl = 0.4 V, with a 1.6 mA tail. The upper bands reached 0.97 V.

## Cause

The bias current follows VDD/R and is about 20 % low at ss. The coil's series loss is
fixed, so its parallel resistance falls as f squared, 19 % lower at 3.0 GHz than at 3.33 GHz.
The band set at ss also reached lower (3.005 GHz) than needed, because the bank MIM is
11.5 % high there and each step is larger. The bank switches (3 um) at 125 C and the fixed
varactor slice added the rest of the loss.

## Fix

- Tail 18 units (1.8 mA at tt) instead of 16.
- Bank switch 8 um a unit instead of 3 um, and the unit MIM 22.4 fF instead of 20 fF to keep
  the step. A unit's Q at ss is now 27, against 15 with a 4 um switch
  (`benches/blocks/vco_bank.sp` at ss).
- The fixed slice carries 1.5 times as much varactor as MIM, which lowers its loss for the
  same capacitance and still leaves its corner shift near zero.
- The band set moved up by about 30 MHz (smaller fixed slice), so the slow corner starts
  at 3.02 GHz.

swing_min_v at ss is now 0.89 V. Power at tt went from 3.0 to 3.3 mW, and at ff to 4.35 mW.
