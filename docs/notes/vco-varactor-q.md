# VCO: low-Vt varactor Q of 2 to 7

## What we saw

An AC sweep of `sky130_fd_pr__cap_var_lvt`, w = 5 um, l = 0.5 um, at 3.2 GHz
(schematic, build/work/vco/char/cv_*.sp) gave Q = 2.3 to 7 across the tuning region at tt
and 1.6 to 4.6 at ss. With the 150 to 250 fF of varactor a side that a Kvco of 70 MHz/V
needs, that alone would have halved the tank's parallel resistance.

## Cause

The kit's varactor model adds a series resistance that peaks where the capacitance turns
(a depletion term about twenty times the well resistance) and a poly-contact term that
grows with width over length. The low-Vt device turns at 0.2 to 0.4 V, inside the swing.

## Fix

The slices use `sky130_fd_pr__cap_var_hvt`, w = 3 um, l = 0.18 um (the kit minimum length),
repeated with m. Its Q is 22 to 28 at tt (16 to 26 at ss, 29 to 41 at ff) and its C-V step
is wider (about 0.6 V), which helps linearity. Each varactor sits behind a MIM coupling cap,
which raises the Q of the pair further by (Cc + Cv) / Cc.
