# PFDs, pump, lock sampler and monitor

These four blocks turn the phase errors of the four PFD pairs into charge on the loop
filter, flag a large phase error, and compare neighbouring PFDs for the skew trim. All
figures below are schematic runs on the kit models with junction areas on every device.

## PFD (`spice/pfd.spice`)

Each side is a dynamic flop with D tied high. `yr` precharges while `ref` is low, `qr` falls
on the rising edge of `ref` and stays low until the reset pulls `yr` down. The reset path is
NOR(`qr`, `qf`), a NOR with `rst`, and one inverter, so it runs only while both sides are
set and ends one flop delay after they clear. `rst` high holds both sides clear whatever the
clocks do.

`upb` leaves `qr` through two inverters and `up` through an always-on transmission gate and
one inverter; the fb side is built the same way, so `dn` and `upb` (the two edges that the
pump switches see) leave together. A weak cross-coupled pair sits on each complementary
pair. The inverter sizes were fitted so that `upb` meets `dn` within about 1 ps at both ends
of the pulse at tt, ss and ff with the loads of `ribspur_top` (see
`pump-pfd-edge-skew.md`).

The state is held on `qr`, `qf` (low = set) and `yr`, `yf` (high = ready for an edge). A
deck that starts between edges with both sides clear can preset
`.ic v(X.qr)={vdd} v(X.qf)={vdd} v(X.yr)={vdd} v(X.yf)={vdd}` on each instance X, with `ref`
and `fb` low. `qr` and `qf` are dynamic while their clock is low; at 125 C they droop by
millivolts over a reference period.

## Pump (`spice/cp4.spice`)

Four identical branches share one bias. Each branch is a switch at the rail, a source
transistor and a cascode: 250 uA from a PMOS stack and 250 uA into an NMOS stack, all four
tied to `out`. The NMOS bias is a wide-swing diode: `ib` enters at the cascode gate and falls
by I R (a `res_high_po` of about 10k) to the source gate, so the mirror transistor sits at
0.21 to 0.29 V, as it does in the branches. Two copies of the NMOS branch feed the PMOS bias,
one through a tenth of a PMOS branch (`pb`) and one into a narrow diode that sets the PMOS
cascode gate (`pcas`). Every bias transistor, switch replica included, is a whole number of
branch fingers. MIM decoupling on `nb`, `ib`, `pb` and `pcas` keeps the switching sources from
kicking the shared gates. `en` low pulls `nb` to vss and `pb`, `pcas` to vdd; `force` high
closes a transmission gate from `out` to `vsearch`.

## Lock sampler (`spice/lksamp.spice`)

NOR(`up`, `dn`) into a static master-slave flop clocked by `clk` (tap r2), with `late` its
inverted output. Because `up` includes the PFD delay and the reset pulse, `late` goes high
for fb lags above about 2.0 ns rather than 2.5 ns (table below). A dn pulse always ends at
the reference edge, before r2, so `late` flags fb lagging only.

## Monitor (`spice/monitor.spice`)

See `pump-monitor.md`: a first cut that loads every PFD output with one minimum inverter.

## Figures

`benches/cp.py` at each corner, with the `bias` block feeding `ib` (so Icp follows VDD over
the bias resistor), `out` swept 0.2 V to VDD - 0.2 V for the currents, and the PFD driven
through 200 ohm with 40 ps edges and loaded by a pump branch, the monitor, `lksamp` and the
top level's wire estimates (`cw_upb` 20 fF, `cw_dn` 20 fF, `cw_up` 16 fF). Schematic.

| figure | tt | ss | ff |
|---|---|---|---|
| icp_up_ua (out at VDD/2) | 998.3 | 793.4 | 1253 |
| icp_dn_ua (out at VDD/2) | 1000 | 794.5 | 1256 |
| mismatch_pct, worst over 0.4 V to VDD - 0.4 V | -0.80 | -0.93 | -0.80 |
| pfd_delay_mismatch_ps (upb against dn, worse end) | 0.93 | 1.34 | 0.52 |
| pfd_reset_ps (shorter of the up and dn pulses) | 340.8 | 450.1 | 272.7 |

The same runs, in more detail (ps):

| PFD timing | tt | ss | ff |
|---|---|---|---|
| ref to up / fb to dn | 122.4 / 139.7 | 163.9 / 185.6 | 92.9 / 107.1 |
| ref to upb / fb to dnb | 140.6 / 112.9 | 186.9 / 149.7 | 107.6 / 85.8 |
| upb against dn, leading / trailing edge | +0.9 / -0.4 | +1.3 / -0.8 | +0.5 / -0.4 |
| up / dn pulse width, inputs together | 340.8 / 357.9 | 450.1 / 474.8 | 272.7 / 286.0 |

`up` and `dn` themselves differ by 14 to 22 ps, because in the loop `dn` drives a pump
switch and `up` does not. Only pulse widths matter to the monitor, and the difference is
the same in all four PFDs, so it cancels between a pair. With the wire estimates removed or
doubled, the upb-dn skew moves to +5.3 and -6.1 ps at tt; the sizes must be checked again once
the PFD-to-pump routes are drawn.

`benches/blocks/pump_charge.sp`: four PFDs at 2.5 ns spacing, all four fb phases moved by
phi, the pump into `out` held at 0.9 V, a 25 uA bench current into `ib`. Charge into `out`
per reference cycle, mean of cycles 2 and 3, schematic.

| phi (ps) | -20 | -5 | 0 | +5 | +20 |
|---|---|---|---|---|---|
| tt (fC) | 2.40 | 15.76 | 20.71 | 25.86 | 39.94 |
| ss (fC) | 6.51 | 21.41 | 26.05 | 30.77 | 45.38 |
| ff (fC) | -4.17 | 9.81 | 14.09 | 18.01 | 32.39 |

The gain is 0.94, 0.97 and 0.91 fC/ps (1 fC/ps ideal) with no dead zone. At phi = 0 the up
branches deliver more charge than the dn branches (their switch-off tails differ), so the
loop settles with fb 22 ps (tt), 27 ps (ss) and 15 ps (ff) ahead of the reference. This is
the same in all four PFDs and adds no 100 MHz content.

`benches/blocks/pump_lksamp.sp`, PFD 1 with its loads and r2 2.5 ns after ref:

| fb lag (ns) | 0.5 | 1.7 | 1.9 | 2.1 | 2.3 | 2.5 | 4 | 7 |
|---|---|---|---|---|---|---|---|---|
| late, tt | 0 | 0 | 0 | 1 | 1 | 1 | 1 | 1 |
| late, ss | 0 | 0 | 1 | 1 | 1 | 1 | 1 | 1 |
| late, ff | 0 | 0 | 0 | 1 | 1 | 1 | 1 | 1 |

Supply current at tt with phi = 0 (`pump_charge.sp` with a supply per block): four PFDs
206 uA (0.37 mW), pump 92 uA plus the 25 uA of `ib` (0.21 mW), monitor 60 uA (0.11 mW).

## Size and loads

| block | MOSFETs (with m) | passives |
|---|---|---|
| `pfd` | 46 | none |
| `cp4` | 305 (46 instances) | 6 MIM of 1.8 pF, 1 res_high_po |
| `lksamp` | 26 | none |
| `monitor` | 180 | 2 MIM of 0.2 pF, 3 res_xhigh_po |

Input capacitance at tt, AC at 100 MHz with the pin low and high:

| pin | load |
|---|---|
| `pfd` ref, fb | 3.1 to 3.7 fF |
| `pfd` rst | 1.3 to 1.7 fF |
| `cp4` upb_k | 13.5 fF (off) to 27.3 fF (on) |
| `cp4` dn_k | 17.0 fF (off) to 30.4 fF (on) |
| `cp4` out | 506 fF, all branches; part of the filter's C1 |
| `cp4` en, force, vsearch | 2.6 to 4.2 fF |
| `lksamp` up, dn, clk | 1.2 to 1.5 fF each |
| `monitor` up_k, dn_k | 1.2 to 1.5 fF each |
| `monitor` sel1, sel0, swap, rst, strobe | 1.2 to 6.3 fF |

`lksamp` adds 1.5 fF to `up1` and `dn1` only. For PFD 1 to match the others, PFDs 2 to 4
want the same load; a second `lksamp` per PFD with `clk` tied low would do it.

## What was run and what was not

Run: `benches/cp.py` at tt, ss and ff; the charge, lock-sampler and monitor decks at tt, ss
and ff (the monitor at plus and minus 5 ps on ss and ff, plus and minus 5 and 20 ps and 0 on
tt); the `rst` check at tt and the `en` and `force` checks (operating point) at tt, ss and ff.
Not run: mismatch samples, the crossed corners, the pump inside the closed loop, and any
extracted layout. With a 25 uA bench current in place of the `bias` block (`ib` is 20 uA at
ss and 31 uA at ff from the block), the worst mismatch is -0.80, -1.31 and -0.85 % at tt, ss
and ff.
