# Pump: branch current too slow inside the PFD pulse

## What we saw

The first sizes were chosen for DC alone: source and cascode transistors of 0.5 to 0.75 um
length and 150 to 450 um width (PMOS), for about 0.1 V of overdrive. Mismatch over `out`
was under 1 %. In transient, with one PFD driving one branch and `out` held at 0.9 V (tt,
schematic), the up current had reached only 24 uA 300 ps after the switch closed, and the
four-PFD charge deck gave 0.45 fC/ps of gain (1 fC/ps ideal) and -129 fC a cycle at zero
phase error.

## Cause

With the switch open the cascode's source node drifts down until the cascode turns off. When
the switch closes, the source transistor must first lift that node back, about 0.15 V on
2.8 pF of cascode Cgs, with its own 250 uA: about 1.7 ns, against a 340 ps pulse. The large
gates also kicked the shared bias (`pump-cp4-bias-kick.md`).

## Fix

Smaller devices with more overdrive: PMOS source 90 um x 0.35 um and cascode 180 um x
0.35 um a branch, NMOS source 40 um x 0.5 um and cascode 60 um x 0.35 um. Their headroom then
needs the source transistors at about 0.25 V, which the NMOS diode-through-resistor gives;
on the PMOS side the cascode gate now comes from its own narrow diode
(`pump-cp4-mirror-headroom.md`). One branch now ends a 350 ps pulse at 236 uA (up) and 232 uA
(dn) at tt, and the four-PFD deck gives 0.91 to 0.97 fC/ps at tt, ss and ff. The NMOS source
keeps L = 0.5 um so that its switch-off tail charge is near the PMOS one: at tt a 350 ps
pulse delivers 130.8 fC up and 125.4 fC dn.
