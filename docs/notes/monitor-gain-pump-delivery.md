# Monitor: the gain still moves with the corner after the switched-capacitor reference

## What we saw

With the pump current from the switched-capacitor reference (`monitor-gain-reference.md`),
the monitor's gain over 16 cycles is 0.485, 0.302 and 0.684 mV/ps at tt, ss and ff
(schematic, `benches/monitor_gain.py`, 80 cycles of reset, commit 8cba582, run folders
`build/g/before/{tt,ss,ff}`), -38 % and +41 % about tt. The resistor-biased pump gave 0.48,
0.29 and 0.73, -40 % and +52 %.

## Where the charge per ps goes

We saved the currents of the pump's devices and switches and the bus nodes across the
pulses of pair (2, 1), with the bias settled (start-up of `monitor-gain-reference.md`, 20
cycles of reset, skews -20 and +20 ps, scratch runs `build/g/probe7/{tt,ss}`). Per reference
cycle in the half with `swap` low, at tt:

| | -20 ps | +20 ps | change for 40 ps |
|---|---|---|---|
| up 2 width at 0.9 V (ps) | 302.8 | 332.5 | +29.7 |
| dn 2 width at 0.9 V (ps) | 344.0 | 332.7 | -11.3 |
| charge from the source side, source less its clamp (fC) | 10.26 | 10.47 | +0.21 |
| charge into the sink side, sink less its clamp (fC) | 10.66 | 10.54 | -0.12 |

The PFD turns the skew into the net pulse width one for one (+41 ps), and the source
carries 16.95 uA, so an ideal pump would add 0.69 fC a cycle; this one adds 0.33 fC, 0.48
of it. Tracing the difference of the two runs through the pulse:

- The source's clamp does not hand its current to the bus until the bus nodes have fallen
  from about 1.0 V, the NMOS pass limit where they idle, to 0.72 V, and `busc` is still
  45 mV short of its idle level 800 ps after the pulse. The source side delivers the source
  current only while its clamp is off; for 30 ps more of up 2 the clamp is off 21 ps longer
  at the end and 8 ps shorter at the start.
- The up side delivers 0.20 fC less in the first 300 ps of the later pulse, before its
  extension adds 0.46 fC; dn 2 opens 40 ps later there, and `pn`, which reaches cap A
  through one minimum switch, moves by about 40 mV as each side dumps its bus nodes into
  it. So the charge of each side depends on when the other side opens, and that term
  opposes the direct one.
- At ss this is worst in the half with `swap` high: there +40 ps moved vmb up by 11.2 mV
  where it must move it down (scratch run `build/g/g2/c1ss`), so the two halves, which must
  add, partly cancel. At tt they add, 14.1 and 5.5 mV for 40 ps.

## What we tried in the pump and its bias

Each a scratch run of the gain deck with skews -20 and +20 ps, 20 cycles of reset, run
folders under `build/g/g2/` (the first row's tt from `build/g/probe7/tt`); the gain is the
change of vmon - vmb over 40 ps. Two points agree with the bench's four-point fit: 0.302 at
ss both for the cell before (four points, 80 cycles) and as committed (two points, 20).

| change | tt (mV/ps) | ss (mV/ps) | ss against tt |
|---|---|---|---|
| start-up only (the cell as committed) | 0.486 | 0.302 | -38 % |
| source clamp's gate to ground in place of 0.14 VDD, `src` idles lower | 0.481 | 0.300 | -38 % |
| source and sink at half width, half the current | 0.390 | 0.253 | -35 % |
| source cascoded by a 1 x 0.35 um low-Vt PMOS on `pdio`, less capacitance on `src` | 0.485 | 0.302 | -38 % |
| steering switches `xwa`, `xwb` five times wider, a stiffer `pn` (a test of the cause, not kept) | 0.447 | 0.271 | -39 % |

Half the current changes the gain by a fifth, so the charge per ps is not set by the
current; neither the clamp's level nor the capacitance on `src` moves it. A stiffer `pn`
does not help either, so `pn`'s swing is not the main path of the interaction; we have not
found which node carries it. What the runs do show is that the spread lives in the bus
nodes and switches between the input switches and `src`/`snk`, not in the current.

## Fix

Not made in the pump or its bias. The gain at ss and ff is still -38 % and +41 % of tt,
against the plan's +-10 % and the specification's size within 30 %. What is left, in the
sections that hold the switches:

- the node that couples one side's dump into the other's delivery, to be found from the
  saved currents of each bus node (the scratch scripts save those of the pump and the
  chopper only);
- bus nodes that idle near their in-pulse levels, so that the dumps shrink; with NMOS
  switches only, the source side cannot idle above the pass limit of about VDD - 0.8 V,
  where it sits now, nor far below it without a clamp that steals current in the pulse;
- or the gain taken from the same run against one trim LSB, as V7 allows.

The reference stays: it removes the current's share of the spread, and it now starts in
90 ns.
