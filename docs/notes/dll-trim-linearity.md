# Phase buffer steps uneven over the code

Three versions of the phase buffer gave steps that changed by up to 2.5:1 along the code,
although each code adds the same unit capacitor. Each had a different cause.

## The tap's slow edge set the current

The line's taps rise over about 0.6 ns. With the tap driving the ramp switch directly, the
switch, not the mirror, limited the ramp current while the tap was still rising; short ramps
(low codes) ran at a lower current than long ones.

Fix: two small inverters sharpen the tap before the ramp switch. They load the tap with
about 2 fF.

## Charge sharing with the mirror's drain

With the mirror below the switch, the mirror sits in triode with its drain at vss between
edges. When the switch closes, the ramp node shares charge with that drain and with half of
the mirror's channel (about 0.5 pF for a W=112, L=1 mirror). The node fell below the output
inverter's threshold within the first 80 ps at low codes, so the low codes gave 3.6 ps steps
and the high ones 9.3 ps.

Fix: the switch moved below the mirror (source switching), so the ramp node only sees the
mirror's drain junction, a fixed part of the load.

## Channel charge of a long mirror

With the mirror on top and L=2, its source node carries the mirror's whole gate-source
capacitance. Between edges the mirror kept draining the ramp node into it, so the node had
not returned to VDD before the next edge at ss (1.54 V at code 31), and when the switch
closed the channel charge pushed the ramp node above VDD (2.4 V at code 0).

Fix: the mirror is short (L=0.5, W=19) and a long diode (W=1, L=2.5) sets its gate, for a
small channel at 0.3 V of overdrive. The mirror ratio of the two shapes holds within ±4 %
over tt, ss and ff. The restoring PMOS went from 1 to 2 um.

Result (schematic, `benches/dll.py`): the step changes by less than 10 % from code 0 to 31
at every corner.
