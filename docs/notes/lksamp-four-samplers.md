# Lock sampler: one sampler a PFD, retimed on r2

## Why

The 13-device `lksamp` sampled PFD 1 on tap r2 and nothing else. Two things followed:

- Only PFD 1's `up` and `dn` carried its input gates, and only r2 its clock gates, so the four
  PFDs and the four master taps drove unequal loads.
- It could not see review case S1 (PFDs a cycle apart after band search) unless the PFD a
  cycle away was PFD 1. In the false state of `pfd-wrap.md` (behavioural run) it is PFD 4
  that pulses up for 7.4 ns, and `late` stayed low.

## What it is now

- Four copies of the old sampler without its output inverter (11 devices each). Sampler k
  reads `up_k` or `dn_k` on the rising edge of the next tap: PFD 1 on r2, 2 on r3, 3 on r4,
  4 on r1. Its held node falls when the PFD is still pulsing at that edge.
- One negative-edge TSPC flop on `ck`, r2 inverted, whose first stage is the NAND of the four
  held nodes. It ORs and retimes in one, and captures on the rising edge of r2.
- A weak keeper on `late`, the flop's output node, which would otherwise float while r2 is
  low, when the logic reads it.
- Copies of the `ck` inverter on r1, r3 and r4.

The four compares of one reference cycle (r1 to r4) all reach `late` on the same r2 edge, the
second after r1. For sampler 1 that edge is one cycle after its own, since the flop captures
on the edge that sampler 1 samples on.

| | old | new |
|---|---|---|
| MOSFETs | 13 | 71 (4 x 11, 2 clock, 15 flop, 4 keeper, 6 dummy) |
| gates on each `up_k`, `dn_k` | PFD 1 only: PMOS and NMOS 0.42/0.15 | all four PFDs: PMOS and NMOS 0.42/0.15 |
| gates on each tap | r2 only: PMOS 0.42, 0.42; NMOS 0.84, 0.42 | r1 to r4: PMOS 0.42, 0.42, 0.84; NMOS 0.42, 0.84, 0.84 |

## Timing exception

`held1` falls just after the r2 edge that the flop captures on, so the path from r2 through
sampler 1 to the flop's input `x` must stay slower than the flop's hold. The flop has
captured once `y` is up; we take the hold as met while `x` is still below 10 % of VDD when `y`
reaches 90 %. This is conservative, since `x` has to rise most of the way to VDD before it
stops `y`. The pull-ups from the held nodes to `x` are 0.42/1 for this, and that costs setup
on the other side: sampler 4 fires on r1, 2.5 ns before r2.

`benches/blocks/pump_lksamp.sp`, schematic, at the r2 edge of 13.5 ns (PFD 1 alone at
2.7 ns) for the hold and at the r1 edge of 21 ns (PFD 4 alone at 2.7 ns) for the setup, in ps:

| | tt | ss | ff |
|---|---|---|---|
| r2 to `ck` at 50 % | 20.1 | 26.1 | 15.6 |
| r2 to `y` at 90 % | 106.3 | 136.6 | 84.8 |
| r2 to `held1` at 50 % | 33.8 | 52.7 | 24.3 |
| r2 to `x` at 10 % | 166.8 | 241.8 | 127.2 |
| hold margin | 60.5 | 105.2 | 42.4 |
| `x` when `y` reaches 90 % (V) | -0.11 | -0.11 | -0.11 |
| r1 to `x` at 90 % | 1341 | 2050 | 992 |
| setup slack to r2 | 1159 | 450 | 1508 |

With 100 ps tap edges instead of 40 ps (same deck with `tr=100p`, schematic), the hold margin
at ff is 35.7 ps and the setup slack at ss 438 ps.

## Results

`benches/blocks/pump_lksamp.sp`, schematic: four PFDs with their pump branches, monitor inputs
and wire loads, taps and fb through 200 ohm with 40 ps edges, 5 fF on `late`, each PFD
released 1.5 ns before its second reference edge. `late` read 5 ns after the r2 edges of
13.5, 23.5, 33.5 and 43.5 ns (1 = VDD, 0 = below 30 uV). The ss and ff runs used the same
deck with that corner's header.

| case | fb lag, PFDs 1 to 4 | tt | ss | ff |
|---|---|---|---|---|
| lock | 0.2 ns each | 0 0 0 0 | 0 0 0 0 | 0 0 0 0 |
| below T/4 | 1.9 ns each | 0 0 0 0 | 0 0 0 0 | 0 0 0 0 |
| past T/4 | 2.7 ns each | 0 1 1 1 | 0 1 1 1 | 0 1 1 1 |
| far past T/4 | 7 ns each | 0 1 1 1 | 0 1 1 1 | 0 1 1 1 |
| PFD 1 alone | 2.7, 0.2, 0.2, 0.2 ns | 0 1 1 1 | 0 1 1 1 | 0 1 1 1 |
| PFD 4 alone | 0.2, 0.2, 0.2, 2.7 ns | 0 1 1 1 | 0 1 1 1 | 0 1 1 1 |
| PFD 3 a cycle away | 0.2, 0.2, fb 9 ns ahead, 0.2 ns | 1 1 1 1 | 1 1 1 1 | 1 1 1 1 |

The first read of the lagging cases is 0 because no PFD has compared before the 13.5 ns edge
except PFD 1, which sampler 1 hands on a cycle later. From 28.5 ns to the end, a low `late`
stays between -35 and +129 mV (the peak is a glitch at the rising edge of r2, the dip one at
its falling edge), and a high one above 1.763 V (tt), 1.675 V (ss) and 1.847 V (ff).

Charge each tap takes at its rising edge, all four PFDs at 0.2 ns, PFD `ref` input included
(fC, same runs):

| corner | r1 | r2 | r3 | r4 |
|---|---|---|---|---|
| tt | 12.77 | 12.79 | 12.77 | 12.77 |
| ss | 14.21 | 14.20 | 14.21 | 14.22 |
| ff | 13.47 | 13.44 | 13.47 | 13.47 |

r2 differs from the others by 0.21 % at most, likely because its inverter drives the flop
and the dummies drive nothing.

## What went wrong on the way

**Keeper too strong.** With keeper devices of 0.42/1, `late` rose only to 0.46 V (tt, all
four PFDs at 2.7 ns). The keeper NMOS held out against the two series minimum PMOS that
pull `late` up, and the two settled there. Fix: both keeper devices 0.42/4;
`late` now reaches VDD.

**Sampler 1 raced the flop.** With minimum pull-ups (0.42/0.15) from the held nodes to `x`,
`x` reached 10 % of VDD 53 ps after r2 (tt, all four at 2.7 ns) and `y` stopped short of 90 %.
`held1` starts to fall within a few tens of picoseconds of r2, and a minimum PMOS lifted `x`
as fast as the flop's `y` rose. A longer NMOS under the held node (`xnc2`, 0.42/1) moved the
10 % point of `x` only to 76 ps, with `y` at 90 % at 108 ps, so we went back to 0.42/0.15.
Wider PMOS in the `y` stage (1.26 um) brought `y` up 10 ps sooner but `x` 26 ps sooner as
well. Fix: the four pull-ups onto `x` are 0.42/1; the figures above are with them.

## Not run

Mismatch samples, the crossed corners (ff at 125 C is the worst case for the dynamic nodes,
which float for up to 5 ns), the new block inside the whole-loop deck, and extracted layout.
