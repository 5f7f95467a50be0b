# Monitor: switched 10 uA sources give a tenth of the gain

## What we saw

The first monitor pump switched its 10 uA sources in the source, as the main pump does. With
20 ps of skew on one slave phase (tt, schematic, eight cycles in each chop state) vmon - vmb
moved 1.6 mV against 16 mV expected.

## Cause

When its switch opens, a 10 uA source's node drifts by about 0.3 V; on about 40 fF that is
12 fC, more than a nanosecond of its own current. Within a 340 ps PFD pulse the source
delivers little, and the charge per pulse is mostly a width-independent tail.

## Fix

Each source runs all the time and is steered to `pn` or to the far rail (PMOS to vss, NMOS to
vdd). The steering switch holds the source's drain near the same voltage either way, so
nothing has to be recharged. The same run now gives 10.1 mV.

## Later

The 68-device monitor replaced this pump. Its sources run into clamps while idle instead of
being steered (`pump-monitor-idle-dump.md`).
