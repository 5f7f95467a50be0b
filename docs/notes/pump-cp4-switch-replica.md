# Pump: up/dn mismatch from the switch replica

## What we saw

The first pump had a 10 um NMOS switch in each branch and a 1 um replica switch in the bias
leg, a tenth of the width for a tenth of the current. `out` swept 0.3 to 1.6 V (DC, two pumps
on one deck, schematic): the dn current was 4.5 % above ten times the leg current at ss and
ff, and the worst up/dn mismatch was -4.2 % at ss and -3.3 % at ff.

## Cause

The 1 um device has a different threshold from the 10 um one (narrow-width effect), so its
drop at 25 uA was 33.4 mV against 29.5 mV in the branch at ss. The 3.9 mV went straight into
the source transistor's Vgs, which in moderate inversion moves the current by about 1 % a mV.

## Fix

Every replica is now a whole number of branch fingers: the branch switches are m=20 of 1 um
(NMOS) and m=10 of 2 um (PMOS), the replicas m=2 and m=1 of the same fingers. With the
first sizes this alone took the worst mismatch to -1.0 % (tt), -2.0 % (ss) and -0.9 % (ff).
