# Pump: charge offset at zero phase error

## What we saw

At lock the closed loop settled with fb 35 to 45 ps ahead of the reference at tt, ss and ff,
against a lock criterion of every PFD skew within +-50 ps over the last 20 cycles. The charge
deck (`benches/blocks/pump_charge.sp`, schematic) gave 24.0, 31.1 and 15.4 fC a reference
cycle into `out` at phi = 0 (tt, ss, ff), with a gain of about 0.9 fC/ps.

The deck itself lacked two of the loop's loads on the PFD outputs: `lksamp` and the 16 fF
`cw_up`. Without them `upb` fell 16 ps before `dn` rose. With them the edges meet within 2.2 ps
and the up and dn pulses are 318.5 and 319.2 ps wide at tt, but the charge barely moved:
24.6, 32.8 and 14.7 fC (10 ps step limit). The deck now carries every load of
`ribspur_loop`.

## Cause

We split the pump's output by branch and by side in a diagnostic copy of the deck and
integrated each current over one cycle (tt, out at 0.93 V, schematic). Charge a branch
delivers in one cycle:

| | up | dn |
|---|---|---|
| ideal, 250 uA for the pulse width | 79.6 fC | 79.8 fC |
| whole cycle | 108.3 fC | 101.8 fC |
| through the source transistor within the pulse | 35.9 fC | 49.2 fC |
| through the source transistor after it | 70.3 fC | 51.0 fC |

With equal pulse widths, each side delivers a quarter to a third more than I times T, and
the up side delivers 6.5 fC more. The PMOS side was the slower one: its 20 um switch had to
lift a switched node loaded by the 90 um x 0.35 um source transistor, so most of the up
charge passed after the switch had opened, as the switched node ran down through the source
transistor. The bias kicks were not the cause: with ten times the decoupling, the offset
stayed at 25.5 fC (tt, diagnostic capacitors).

The spread between corners follows temperature. With tt models the offset was 12.8 fC at
-40 C, 24.6 fC at 27 C and 32.4 fC at 125 C. ss and ff models at 27 C (23.9 and 26.5 fC),
and VDD at 1.71 or 1.89 V (25.3 and 24.5 fC), barely moved it. The PFD's timing was not the
cause either: with the PFD replaced by equal 320 ps pulses of 50 ps edges (diagnostic
sources), the offset was 2.5 fC at -40 C and 27.7 fC at 125 C.

## Attempts

1. Match the tails with capacitance. 20 fF on each NMOS switched node (a diagnostic
   capacitor) moved every corner by about the same charge: 7.1, 13.6 and -1.7 fC (tt, ss,
   ff). The tail grows with temperature more on the PMOS node than on the NMOS node, and a
   fixed capacitor adds only a small temperature slope, so the 15 fC between ss and ff
   stayed.
2. Shrink the PMOS source at the same W/L (W 90 to 64 um, L 0.35 to 0.25 um a branch, the
   bias replica with it), so its gate and source junction hold less charge: -2.0, 2.8 and
   -8.9 fC. The spread between ss and ff fell to 11.7 fC, which is still too much.
   We also tried clamping each switched node to a fixed level while its switch is open
   (diagnostic sources at VDD - 0.4 V and 0.4 V, equal 320 ps pulses). At tt the offset went
   to -26.7 fC at -40 C and 8.3 fC at 125 C. The up charge alone still rose by 11 fC a branch
   from -40 to 125 C, and we did not take the clamp further.
3. Larger switches, with the replicas kept at a tenth of the fingers: PMOS 40 um and NMOS
   36 um a branch, on top of attempt 2. With half the drop across the switch, more of each
   side's charge passes within the pulse and the two sides follow their gate edges alike.
   The spread between ss and ff fell to 0.3 fC (-2.9, -4.8 and -5.1 fC). The switch gates
   load the PFD outputs twice as much, and the upb-dn skew went to -15.6 ps at ss, so the ten
   PFD widths were fitted again (damped least squares on the six skews of the PFD bench in
   `benches/cp.py`). The refitted PFD raised the up charge more than the dn charge (by 21 and
   11 fC at tt), and the NMOS switch was then widened to 39 um to bring the charge at phi = 0
   back to zero.

## Fix

PMOS source 6.4 um x 0.25 um, PMOS switch 4 um and NMOS switch 1.95 um fingers (same finger
counts as before), and the refitted PFD output widths. Within the pulse each source now
delivers 55.2 fC (up) and 55.3 fC (dn) and after it 61.5 and 62.1 fC (tt, diagnostic copy).

Charge at phi = 0, `benches/blocks/pump_charge.sp`, schematic:

| fC a cycle | out 0.85 V | out 0.93 V | out 1.0 V |
|---|---|---|---|
| tt | 0.12 | -0.03 | 0.06 |
| ss | 0.50 | 0.62 | 0.97 |
| ff | -1.93 | -2.09 | -2.22 |

The gain is 0.92, 0.95 and 0.91 fC/ps, so the static phase error is 0.0 ps (tt), 0.7 ps of
fb lead (ss) and 2.3 ps of fb lag (ff). `benches/cp.py` (tt, ss, ff) still gives a worst
mismatch of -0.92, -1.12 and -0.90 %, a PFD skew of 0.80, -0.65 and -1.56 ps and reset
pulses of 317, 424 and 235 ps. The four PFDs now draw 216 uA at tt in the charge deck (155 uA
before), and PFDs, pump and samplers together 0.62 mW.

## Open

The offset still moves with temperature. With tt models it is -10.4 fC at -40 C and 6.1 fC
at 125 C. The ss and ff models move it the other way, and at the three corners the two
nearly cancel. At the crossed cases it is -14.7 fC (ss, -40 C, 1.71 V) and 13.4 fC (ff, 125 C,
1.71 V), against 13.1 and 34.5 fC before the change. Mismatch samples have not been run.

## In the loop

The loop bench on these sizes (`signoff sim signoff/ribspur.toml loop --corner C`, settling
run, schematic) settles with a worst skew over the last 20 cycles of -9.6, +10.2 and -21.1 ps
at tt, ss and ff, against -42.9, -41.8 and -40.4 ps before the change (clean-clone CI run of
commit 259dc2f). That leaves 29 ps or more of the +-50 ps lock window at every corner.
