# Monitor preamplifier: too little gain a stage

## What we saw

The first preamplifier had two resistor-loaded stages of regular `pfet_01v8` pairs (4/0.25).
From vmon - vmb to the latch inputs it gave 10.8 at tt, 10.0 at ss and 12.2 at ff (schematic,
no mismatch, the monitor alone with a 1.6 mV preset on vmon after the release). That divides
the StrongARM's 4 to 5 mV sigma only to about 0.45 mV.

## Cause

At a 0.5 V input the regular PMOS needs about 1 V of Vsg, which leaves its tail 0.3 V and its
loads 0.25 V of drop, so gm times R was 3.6. A low-Vt pair of 4/0.35 gave the tail room and the
loads 0.42 V, but its own output resistance (210k at 5 uA) was below the load and the stage gain
stayed at 3.6.

## Fix

Low-Vt pairs of 6/0.5 (340k of output resistance) with 96k loads give 5.0 a stage at tt, and a
third stage brings the total to 97. The coupling caps of the three stages cross at the last
one to keep the sign.
