# Pump: PMOS mirror copy out of saturation at ss

## What we saw

The PMOS bias first used a resistor between `pb` and `pcas`, with the NMOS copy that feeds it
sinking from `pcas`. At ss (1.71 V, 125 C) the up current was 1 % low across the whole `out`
range and the worst mismatch reached -2.0 % at VDD - 0.4 V.

## Cause

The PMOS stack needs about 1 V of Vsg at ss, so `pcas` sat at 0.38 V. The NMOS copy's cascode
had 70 mV across it and left saturation, and the PMOS leg it fed, and with it every up
branch, carried 1 % less.

## Fix

The NMOS copy now sinks from `pb`, about 0.65 V, and a second copy feeds a narrow PMOS diode
(1 um x 0.35 um) that sets `pcas`. Worst mismatch with a 25 uA bench current: -0.80 % (tt),
-1.31 % (ss), -0.85 % (ff).
