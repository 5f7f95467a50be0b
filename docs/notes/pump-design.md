# PFDs, pump, lock sampler and monitor

These four blocks turn the phase errors of the four PFD pairs into charge on the loop
filter, flag a large phase error, and compare neighbouring PFDs for the skew trim. All
figures below are schematic runs on the kit models with junction areas on every device.

## PFD (`spice/pfd.spice`)

Each side is a six-transistor dynamic flop with D tied high, plus one transistor for `rst`.
`yr` precharges while `ref` is low, `qr` falls on the rising edge of `ref` and stays low until
`clr` pulls `yr` down. `clr` is NOR(`qr`, `dnb`), so the reset runs only while both sides are
set and ends one flop delay after they clear. `rst` high blocks both precharges and pulls `yr`
and `yf` low, so both sides stay clear whatever the clocks do. When a reset comes while the
leading clock is already low (a lead of more than half a period), `clr` fights the
precharge pair for the length of the pulse and wins: with `fb` 6 ns behind `ref` the up
pulse is 6.23 to 6.44 ns and the dn pulse 235 to 385 ps (tt, ss, ff, schematic).

`upb` leaves `qr` through two inverters (`up` is the first). `dn` leaves `dnb` through one,
because `dnb` is the fb flop's own state node. The fb flop's output pair is narrower, so that
`dnb`, loaded by the `dn` driver, lags by about the inverter that `upb` has more. The ten
widths of the output path and the flop output pairs were fitted so that `upb` meets `dn`, the
two edges that the pump switches see, within 1.6 ps at both ends at tt, ss and ff with the
loads of `ribspur_top` (`pump-pfd-lean-skew.md`, fitted again for the larger pump switches in
`pump-static-error.md`).

The state is held on `qr` and `dnb` (low = set) and on `yr`, `yf` (high = ready for an edge).
A deck that starts between edges with both sides clear can preset
`.ic v(X.qr)={vdd} v(X.dnb)={vdd} v(X.yr)={vdd} v(X.yf)={vdd}` on each instance X, with `ref`
and `fb` low; holding `rst` high until the first edges does the same. `qr`, `dnb` and `yr`,
`yf` are dynamic while their clock is high after a reset or low while set; at 125 C they
droop by millivolts over a reference period. `dnb` must stay unloaded, as it is in
`ribspur_top`.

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

The switches drop about 10 mV at 250 uA (PMOS 40 um, NMOS 39 um a branch) and the PMOS source
is 64 um x 0.25 um. These sizes make the up and dn charges of one PFD pulse equal at phi = 0
at tt, ss and ff (`pump-static-error.md`).

## Lock sampler (`spice/lksamp.spice`)

The block is now four of the samplers below, one a PFD, ORed and retimed on r2
(`lksamp-four-samplers.md`). This section and the lock-sampler figures further down describe
the single sampler on PFD 1 that it replaced.

A TSPC flop clocked by `clk` (tap r2) whose first stage is NOR(`up`, `dn`), and an output
inverter, so `late` is (`up` or `dn`) at the rising edge of `clk`. The held node floats
while `clk` is low (`pump-lksamp-hold.md`). Because `up` includes the PFD delay and the
reset pulse, `late` goes high for fb lags above about 2.0 ns rather than 2.5 ns (table
below). A dn pulse always ends at the reference edge, before r2, so `late` flags fb lagging
only.

## Monitor (`spice/monitor.spice`)

See `pump-monitor.md`. Every PFD output drives one minimum NMOS gate in it.

## Figures

`benches/cp.py` at each corner, with the `bias` block feeding `ib` (so Icp follows VDD over
the bias resistor), `out` swept 0.2 V to VDD - 0.2 V for the currents, and the PFD driven
through 200 ohm with 40 ps edges and loaded by a pump branch, the monitor, `lksamp` and the
top level's wire estimates (`cw_upb` 20 fF, `cw_dn` 20 fF, `cw_up` 16 fF). Schematic, with
the 24-device PFD, the 13-device `lksamp` and the 68-device monitor.

| figure | tt | ss | ff |
|---|---|---|---|
| icp_up_ua (out at VDD/2) | 998.7 | 794.0 | 1253 |
| icp_dn_ua (out at VDD/2) | 1000 | 794.5 | 1256 |
| mismatch_pct, worst over 0.4 V to VDD - 0.4 V | -0.92 | -1.12 | -0.90 |
| pfd_delay_mismatch_ps (upb against dn, worse end) | 0.80 | -0.65 | -1.56 |
| pfd_reset_ps (shorter of the up and dn pulses) | 316.6 | 423.5 | 234.9 |

The same runs, in more detail (ps):

| PFD timing | tt | ss | ff |
|---|---|---|---|
| ref to up / fb to dn | 102.8 / 137.4 | 135.2 / 183.8 | 79.8 / 105.2 |
| ref to upb / fb to dnb | 138.1 / 73.5 | 183.0 / 105.6 | 103.8 / 56.4 |
| upb against dn, leading / trailing edge | +0.8 / +0.4 | -0.7 / -0.2 | -1.3 / -1.6 |
| up / dn pulse width, inputs together | 316.6 / 337.1 | 423.5 / 440.4 | 234.9 / 256.1 |

The output widths were fitted again when the pump switches doubled (`pump-static-error.md`).
`up` and `dn` themselves differ by 25 to 49 ps, because `up` has one stage from `qr` and `dn`
one from the slower `dnb`. Only pulse widths matter to the monitor, and the difference is the
same in all four PFDs, so it cancels between a pair. With the wire estimates removed or
doubled, the upb-dn skew moved to -8.0 and +11.1 ps at tt with the earlier sizes (not run
again); the sizes must be fitted again once the PFD-to-pump routes are drawn. The `ref` pin
carries 0.7 to 1.3 fF more than `fb` (table below, earlier sizes), the same in all four PFDs.

`benches/blocks/pump_charge.sp`: four PFDs at 2.5 ns spacing with the loop's loads
(`lksamp`, the monitor and every `cw_*` of `ribspur_loop`), all four fb phases moved by phi,
the pump into `out` held at a fixed voltage, a 25 uA bench current into `ib`. Charge into
`out` per reference cycle, mean of cycles 2 and 3, schematic, 10 ps step limit.

| phi = 0 (fC) | out 0.85 V | out 0.93 V | out 1.0 V |
|---|---|---|---|
| tt | 0.12 | -0.03 | 0.06 |
| ss | 0.50 | 0.62 | 0.97 |
| ff | -1.93 | -2.09 | -2.22 |

| out 0.93 V, phi (ps) | -20 | -5 | 0 | +5 | +20 |
|---|---|---|---|---|---|
| tt (fC) | -18.15 | -4.73 | -0.03 | 4.64 | 18.83 |
| ss (fC) | -18.42 | -3.88 | 0.62 | 5.28 | 19.58 |
| ff (fC) | -20.15 | -6.33 | -2.09 | 2.49 | 16.39 |

The gain is 0.92, 0.95 and 0.91 fC/ps (1 fC/ps ideal) with no dead zone. The loop settles
with fb 0.0 ps (tt) and 0.7 ps (ss) ahead of the reference and 2.3 ps (ff) behind it. Before
the switches were enlarged the up branches delivered 24, 31 and 15 fC more than the dn
branches at phi = 0, a static error of 16 to 34 ps (`pump-static-error.md`). The error is the
same in all four PFDs and adds no 100 MHz content.

`benches/blocks/pump_lksamp.sp`, PFD 1 with its loads and r2 2.5 ns after ref (`late` at
23.9 ns). Wherever `late` reads 0 its peak over 4 to 24 ns is below 61 mV, except 0.47 V at
ff with fb 2.1 ns late, where the dn pulse ends at the clock edge:

| fb lag (ns) | 0.5 | 1.7 | 1.9 | 2.1 | 2.3 | 2.5 | 4 | 7 |
|---|---|---|---|---|---|---|---|---|
| late, tt | 0 | 0 | 0 | 1 | 1 | 1 | 1 | 1 |
| late, ss | 0 | 0 | 1 | 1 | 1 | 1 | 1 | 1 |
| late, ff | 0 | 0 | 0 | 0 | 1 | 1 | 1 | 1 |

The threshold at ff moved from between 1.9 and 2.1 ns to between 2.1 and 2.3 ns, with the
shorter reset pulse.

Supply current at tt with phi = 0 (`pump_charge.sp` with a supply per block and the loop's
loads): four PFDs 216 uA (0.39 mW; the earlier sizes drew 155 uA in the same deck), pump
94 uA plus the 25 uA of `ib` (0.21 mW), `lksamp` 7.4 uA, monitor 58 uA (0.10 mW). PFDs,
pump and samplers together draw 0.62 mW.

## Size and loads

| block | MOSFETs (with m) | passives |
|---|---|---|
| `pfd` | 24 (was 46) | none |
| `cp4` | 305 (46 instances) | 6 MIM of 1.8 pF, 1 res_high_po |
| `lksamp` | 13 (was 26) | none |
| `monitor` | 68 (was 180) | 2 MIM of 0.2 pF, 5 res_xhigh_po |

Four PFDs, the lock sampler and the monitor now put 177 MOSFETs in the loop deck instead of
390.

Input capacitance at tt, AC at 100 MHz with the pin low and high. The `cp4` switch inputs
were measured again with the larger switches; the other rows date from the earlier sizes. In
the same AC deck before and after the PFD refit, `ref` and `fb` moved by less than 0.3 fF.

| pin | load |
|---|---|
| `pfd` ref | 2.9 to 3.4 fF |
| `pfd` fb | 2.1 to 2.2 fF |
| `pfd` rst | 2.7 to 3.5 fF |
| `cp4` upb_k | 26.6 fF (off) to 54.5 fF (on) |
| `cp4` dn_k | 32.5 fF (off) to 59.2 fF (on) |
| `cp4` out | 506 fF, all branches; part of the filter's C1 |
| `cp4` en, force, vsearch | 2.6 to 4.2 fF |
| `lksamp` up, dn | 0.9 fF each |
| `lksamp` clk | 2.1 to 2.2 fF |
| `monitor` up_k, dn_k | 0.4 to 0.6 fF each, selected or not |
| `monitor` strobe, rst, swap | 1.1 to 2.8 fF |
| `monitor` sel0, sel1 | 4.3 to 5.1 fF |

`lksamp` added 0.9 fF to `up1` and `dn1` only, about 2 % of the 45 fF on `dn1`. The
four-sampler block now puts the same load on every PFD.

## What was run and what was not

Run with the present sizes: `benches/cp.py` and the charge deck at tt, ss and ff, the
supply currents and the `cp4` switch input capacitances at tt. Run with the earlier PFD and
pump sizes and not repeated: the lock-sampler and monitor decks (the monitor at plus and minus
5 ps on ss and ff, plus and minus 5 and 20 ps and 0 on tt), the PFD `rst` hold and the
half-period reset (fb 6 ns behind), the other input capacitances, and the `en` and `force`
checks of the pump (operating point). Not run: mismatch samples, the crossed corners (the
charge deck alone was run there, `pump-static-error.md`), the blocks inside the closed loop,
and any extracted layout. With a 25 uA bench current in place of the `bias` block (`ib` is
20 uA at ss and 31 uA at ff from the block), the worst mismatch is -0.92, -1.67 and -0.92 %
at tt, ss and ff (it was -0.80, -1.31 and -0.85 % with the earlier sizes).
