# Monitor: comparator hysteresis from the output latch

## What we saw

With -3 mV between vmon and vmb at the strobe the first monitor reported vmon high (tt,
schematic). With the inputs forced through 10k, the comparator followed its previous state
for inputs up to 4 mV and beyond, and switched only at 10 mV.

## Cause

The StrongARM outputs drove a NAND latch directly. The latch's state sets the Miller load on
each output, so the side the latch already favoured discharged faster.

## Fix

Each StrongARM output now drives one minimum inverter, and the inverters set a NOR latch. The
comparator resolves 0.5 mV either way from either latch state.

## Later

The 68-device monitor drops the inverters: each StrongARM output drives one NMOS gate of the
latch, which stays below threshold while the comparator decides. It resolves 0.5 mV either
way from either latch state at tt, ss and ff.
