# Device multiplier and mismatch

The kit's FET is a subcircuit that draws its threshold offset once per instance and scales it
by 1/sqrt(l w mult). Its device line passes `l` and `w` to the model but ignores `mult`, and
`m=N` on the instance copies the device without setting `mult`. A device written `m=4`
therefore carries four times the current of one copy and the threshold spread of one copy.
Every kit MOSFET with `m=N` in our blocks now also carries `mult=N`, as the kit's schematic
tools write it, so a multiple matches like its whole gate area.

## Check

`benches/blocks/mult_spread.py` writes a plain ngspice deck (`build/blocks/mult_spread.sp`,
tt with the kit's mismatch sections) and runs it from the project's root. The deck holds 100
copies of each of four forms of a 1/0.5 um NMOS unit, each diode-connected at 2 uA a unit,
and prints the rms spread of the gate voltages. Near threshold that spread is the threshold
spread. Seeds 2 and 3 are the same deck with the header's `.option seed` changed. The deck
was first committed written out by hand; the script writes it byte for byte the same, and
its run gives the seed 1 column again.

| form | seed 1 (mV) | seed 2 (mV) | seed 3 (mV) |
|---|---|---|---|
| one unit | 6.58 | 6.62 | 6.80 |
| `m=4 mult=4` | 3.11 | 3.50 | 3.70 |
| four separate units in parallel | 3.24 | 3.35 | 3.37 |
| `m=4` alone | 7.28 | 7.04 | 7.44 |

With `mult=4` the multiple spreads like four separate units, half a unit's spread. With `m=4`
alone it spreads like a single unit, twice as much.

## Where it applies

- `bias`: mirror units and the OTA tail.
- `cp4`: every branch device and the switch replicas.
- `phase_buf`: the trim switches, where it only changes a unit's series resistance.

The mismatch samples of every bench change with this edit, because the random draws follow
the netlist.
