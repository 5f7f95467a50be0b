# VCO: Kvco 20 % apart between ss and ff

## What we saw

The first varactor array had seven equal slices on ladder taps 2 to 8, each with a MIM
coupling cap about equal to the varactor's largest capacitance. A fine vctrl sweep of band 8
(schematic, build/work/vco/fine.sh, 0.1 V steps) gave Kvco near 70 MHz/V mid-range at tt,
77 MHz/V at ss and 60 MHz/V at ff, and it fell to 36 to 47 MHz/V at vctrl = 0.4 V.

## Cause

- The share of a varactor's change that reaches the tank goes as (Cc / (Cc + Cv))^2. With
  Cc near Cv, the MIM's corner spread (+-11.5 %) moved Kvco more than the varactor's own
  spread (-17 % at ss, +18 % at ff) moved it the other way.
- The swing at ff is 1.5 times that at ss (the bias current follows VDD/R), and a larger
  swing smears each slice's C-V step over a wider range of vctrl, which lowers the plateau.
- The hvt C-V step moves by about +-0.1 V with the corner, so at ff the lowest slice no
  longer covered vctrl = 0.4 V.

## Fix

- Cc is now about 2.8 times the mean varactor capacitance (9 varactors behind 104 fF),
  where the two spreads nearly cancel.
- A slice on tap 1 was added, and the end slices (taps 1, 2 and vdd) are larger so that the
  plateau reaches both ends of the range.

Over vctrl 0.45 to 1.35 V, band 8 now gives 69 to 73 MHz/V at tt, 66 to 74 at ss and 64 to
69 at ff. The final bench figures are in the design note.
