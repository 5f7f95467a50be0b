# Pump: up/dn ratio under mismatch

## What we saw

The pump's bias legs were tenth-size replicas: one branch finger in the NMOS copy that feeds
the PMOS bias (`xnsb`, 2 um^2) and one in the PMOS replica (`xpsb`, 1.6 um^2). These two set
every up branch against every dn branch. On the project's own seeds (one bias and one `cp4`
a deck, all four branches, out at VDD/2, schematic) the ratio of total up to total dn current
spread by 3.3 % sigma at ss over seeds 201 to 230 and 3.5 % at tt over seeds 201 to 212.
The review had measured 3.0 % at tt on seeds 201 to 212 with its own deck.

## Cause

The ratio is the NMOS copy's current against the dn branches, times the branches' PMOS
current against the PMOS replica. The NMOS bias leg `xnsa` cancels out of it. With one finger
on each side of two mirrors that face 40 fingers, nearly all of the spread comes from the two
single fingers.

## Fix

The NMOS bias leg, the NMOS copy and the PMOS replica are now five whole branch fingers each
(source, cascode and switch replica), 125 uA a leg, and `bias` delivers 125 uA on `ib_cp`
(25 mirror units instead of 5). `xrn` is a 2k `res_high_po_0p69`, which keeps the 0.25 V
drop. The cascode-gate leg stays at one finger and 25 uA. Scaling from one finger to five
predicts a spread about 2.1 times smaller.

## Draws

`make pump-draws CORNER=ss` (and `CORNER=tt`), seeds 201 to 230, schematic, working tree of
branch wip-pump at the commit that adds this note. Each draw sweeps out from 0.2 V to
VDD - 0.2 V twice in one ngspice run, all four up switches on and then all four dn, so both
read the same mismatch draw. The ratio error is Iup / Idn - 1 at VDD/2. The mismatch column is
the worst (Iup - Idn) / mean over 0.4 V to VDD - 0.4 V in the same draw.

| corner, legs | ratio mean (%) | ratio sigma (%) | worst ratio (%) | worst mismatch over out (%) |
|---|---|---|---|---|
| ss, tenth-size (before) | 0.16 | 3.32 | +7.57 (seed 216) | +8.02 |
| ss, five fingers | 0.42 | 1.53 | +3.36 (seed 203) | +4.03 |
| tt, five fingers | 0.36 | 1.68 | +3.57 (seed 203) | +4.14 |

The "before" row ran the same bench on the sources of commit ea15ff8. The sigma at ss is
1.53 %, inside the 2 % target, and 2.2 times below the tenth-size legs, as the scaling
predicts. The worst mismatch over out tracks the ratio with about 0.7 % more from the ends of
the range.

## Static error it implies

A ratio error e leaves e times one event's charge on the filter each event, and the loop
cancels it with a skew of that charge over the charge per ps of skew. With the review's
figures, 117 fC a side an event and 0.23 fC/ps a branch (from `pump-static-error.md`, tt):

| corner | static error mean (ps) | sigma (ps) | worst of 30 (ps) |
|---|---|---|---|
| ss, tenth-size (before) | 0.8 | 16.9 | 38.5 |
| ss, five fingers | 2.1 | 7.8 | 17.1 |
| tt, five fingers | 1.8 | 8.5 | 18.2 |

A positive error is fb leading the reference. The bias legs set every branch, so the error is
the same on every PFD and adds no 100 MHz content. Branch-to-branch mismatch, which does, is
not in these figures.

## Nominal rows

`python benches/cp.py` (SIGNOFF_CORNER tt, ss, ff, nominal, schematic): worst mismatch over
0.4 V to VDD - 0.4 V of -0.92, -1.09 and -0.90 %, within 2 %; Icp up and dn 998.7 and
1000.0 uA (tt), 794.1 and 794.5 uA (ss), 1253 and 1256 uA (ff).

## Charge at zero phase error moved

`benches/blocks/pump_charge.sp` now takes `ib` from the bias block. Charge into out a
reference cycle at phi = 0 and out 0.93 V (schematic, 10 ps step limit):

| fC a cycle | tt | ss | ff |
|---|---|---|---|
| ea15ff8 sources, bias block | -0.05 | +2.17 | -6.00 |
| five-finger legs, bias block | -3.67 | -8.41 | -3.00 |

At tt the gain is 0.98 fC/ps (phi from -20 to +20 ps), so the new legs move the static error
by about -3.7 ps at tt and -11 ps at ss, to about 9 ps of fb lag at ss. Feeding `ib` from a
125 uA bench source gives -3.72 fC at tt and removing the switch-gate clamps of `pump-enable.md`
gives -3.55 fC, so the shift comes from the legs themselves, through the way the bias nodes
recover from each event's kick. We have not retrimmed the switch widths for it. The ss and ff
charges were run at phi = 0 only.
