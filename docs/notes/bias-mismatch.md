# Bias: pump reference current spread under mismatch

## What we saw

With the first sizes, five mismatch samples at tt (`tt_mm`, seeds 1 to 5, schematic, the
outputs into diode loads) put ib_cp between 23.5 and 25.4 uA, a spread of 3.6 % (one
sigma). Icp R sets the loop bandwidth, and the corner budget already spends plus or minus
5 % of it on VDD.

## Cause

Two parts. The 5 uA mirror units were pfet_01v8 of 4 x 1 um, so the ratio of the pump
output (5 units) to the reference branch (4 units) carried most of the PMOS threshold
mismatch. The VDD/2 divider was 0.35 um wide `res_xhigh_po`, 5.6 um^2 a segment, which
moved vref by up to 0.7 %.

## Fix

Every mirror unit and the OTA loads are now 8 x 2 um (same W/L, so the same overdrive and
headroom, four times the area), and the divider segments are 1.41 um wide and 68 um long.
The same five samples now give 24.5 to 25.4 uA, a spread of 1.6 %. The bigger gates make
pbias a 13 pF node, which is enough for the OTA's dominant pole, so the 1.8 pF MIM there
was removed. The OTA loop keeps 56 to 62 deg of phase margin at ff, tt and ss (loop
broken at the OTA input, AC), with unity gain at 11 to 24 MHz.
