# CML divider did not regenerate

The first `cml_div2` (5 um sense and latch pairs, 8 um clock switches, 2.4 um by 2.85 um
loads) held a small imbalance for a cycle and then lost it: the outputs decayed to zero
instead of dividing, at tt with a 0.4 V-a-side clock.

Cause: at L = 0.15 the kit's NMOS has a threshold near 0.7 V once its source sits at 0.5 V,
so at 0.5 mA the regenerative pair ran at gm = 2.3 mS and gm R = 0.96 with 416 ohm. The clock
pair, at VDD/2 common mode, also starved the tail, which ran in triode at 60 mV.

Fix: 20 um pairs (gm R near 3), 32 um clock switches, wider and longer tails for a low
saturation voltage, and loads raised to 410 ohm at 1.6 mA. The divider also sits at a
metastable point when every device matches, so a run starts it with a small split of
the outputs in `.ic`; a real one starts from noise.
