# Power by block

The specification allows 25 mW at tt, lane buffers and their loads included. The first whole
loop read 27.0 mW at tt (schematic, clean-clone sign-off run of `benches/loop.py`). We
measured every block at tt in its own deck, driven as in the loop, and cut where the blocks
were furthest over their budgets. The figures by block and their decks are in the Power
section of `docs/blocks.md`; this note keeps the reasons.

## Before

On the same decks, before these changes, the four lane buffers took 12.09 mW (3.0 mW a lane,
1.3 of it charging the lane load), the divider 5.46 mW, the TSPC with its dummies 0.41 mW
and the lane samplers' own inverters 2.49 mW. The reference side took 3.56 mW, with `bias`
at 0.75 mW, the four PFDs at 0.28 mW and `cp4` at 0.17 mW. The PFDs and the pump have been
re-sized since in their own rework, which brought them to 0.39 and 0.18 mW.

## Changes

- `cml2cmos`: a three-stage form sized for the rising lane edge, 2.64 mW a lane at tt
  against 3.0 (`div-lane-skew.md`).
- `cml_div2`: tails from 1.6 to 1.44 mA. `bias` now sends 90 uA (18 units) instead of 100 uA
  and the 1:16 mirror and the 410 ohm loads are kept, so the swing falls by a tenth. The
  divider still toggles from 2.5 to 4.0 GHz at ss, tt and ff with the lane buffers as load,
  from a sine of 0.4 or 0.3 V a side (`benches/blocks/div_toggle.sp`). The lower current
  costs quadrature margin (`div-clock-imbalance.md`), so we stopped short of 1.25 mA.
- `bias`: `ib_dl` and `ib_mon` are removed. The DLL detector and the monitor bias themselves
  from their own resistors, so nothing used these two outputs.

## Left over budget

- The lines take 0.9 mW each because the jitter budget asks at least 1.5 mW of the two
  (`dll-line-range.md`); the plan's 1.5 mW for lines and buffers together cannot hold both.
- `bias` is 0.24 mW over, in the currents it delivers; its own 0.20 mW is mostly the vsearch
  chain (73 uA), which the force switch needs stiff.
- The lane samplers' inverters take more with the new buffer (2.60 against 2.49 mW),
  because its rising edge into them is no faster and its falling edge is slower.

## The loop with these blocks

Adding the changes to the 27.0 mW of the first loop gave an estimate of about 25.1 mW at tt
with the lane samplers counted. The loop bench on these blocks (`signoff sim
signoff/ribspur.toml loop --corner tt`, ten cycles of the whole deck, schematic) reads
22.64 mW for the IP, one supply source a block group: bias 0.74, lines and buffers 2.24,
PFDs, samplers and pump 0.59, monitor 0.10, VCO 3.13, divider 4.95, lanes 10.47, TSPC 0.42.
The lane samplers' own inverters, on a bench supply of their own, read 2.58 mW apart; with
them the sum would be 25.22 mW. Against the plan's split (21.3 mW) the VCO, divider, lanes,
lines and bias are still over their lines by 0.13, 0.45, 0.47, 0.74 and 0.24 mW, and the
PFDs, pump, monitor and TSPC under theirs.

The next steps, in order of cost to the quadrature margin:

- the divider at 1.28 mA (80 uA from `bias`), about 0.5 mW: rerunning the sign-off run's ten
  samples with it read a worst quadrature error of 1.945 deg at ss and 1.61 deg at tt;
- a 10 um lane output NMOS with 3 um interpolator PMOS, about 0.1 mW a lane; in an earlier
  sizing this added 0.14 deg to the worst ss sample of the sign-off run.
