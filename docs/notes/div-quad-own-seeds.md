# Quadrature error over our own mismatch seeds

The div bench now loads the clock side as the top level does: it instantiates
`ribspur_clock` (VCO, `cml_div2`, four `cml2cmos`, `tspc_div16`, three `tspc_dummy` and the
wire loads) and reads its port order from the `.subckt` line. Besides quad_error_deg it
prints the divider's own quadrature at its differential outputs (`div_quad_error_deg`) and
each lane's delay from the divider crossing it follows to its rising edge
(`lane_delay_LANE_ps`). `make div-draws CORNER=ss` runs the bench on seeds 101 to 130, three
runs at once with one ngspice thread each, and writes the mean, sigma, worst and mean plus
three sigma of both quadrature figures and the sigma of each lane's delay to
`build/div_draws/CORNER.txt`. The lane delay sigma is the rms over the four lanes of each
lane's sigma over the draws. The lane skew sigma takes each lane's delay less the mean of
the four in its own draw, so that what moves all lanes together, and leaves the quadrature
alone, is left out. Both hold the buffer's own mismatch and the divider's single-ended edges
as the buffer reads them.

## Changes

- `cml2cmos`: the three feedback resistors went from `res_xhigh_po_0p35`, 2 um long
  (15 kohm, 5.5 % sigma) to `res_xhigh_po_1p41`, 16 um long (23 kohm, 1 % sigma). Each
  resistor feeds a ramp from its inverter's output back into the input, by estimate 80 mV at
  15 kohm, against the CML edge. Its value and its mismatch moved the lane edge, and its
  current cost power. The bias time constant with the 200 fF coupling is now about 5 ns.
- `cml_div2`: tails from 1.44 to 1.6 mA (142 um tail devices on the 8 um diode) and loads
  from 410 to 370 ohm, so the swing stays.

No transistor of the lane buffers changed size.

## Results

Schematic, `benches/div.py` by `benches/div_draws.py` on commit b457892, seeds 101 to 130
each corner. Before is the same bench on commit 160f2f8 (the blocks of the base commit), ss
only. The sign-off draws played no part in the choice. After it was made, one `signoff sim`
at tt ran them as well (ten samples, worst 1.12 deg).

| corner | mean | sigma | worst | mean + 3 sigma | divider's own, mean / worst | lane delay sigma | lane skew sigma |
|---|---|---|---|---|---|---|---|
| ss, before | 1.177 | 0.637 | 2.831 (seed 103) | 3.088 | 0.566 / 1.119 | 0.94 ps | 0.88 ps |
| ss | 0.780 | 0.415 | 1.929 (seed 124) | 2.026 | 0.388 / 0.785 | 0.84 ps | 0.68 ps |
| tt | 0.562 | 0.283 | 1.353 (seed 124) | 1.412 | 0.243 / 0.530 | 0.58 ps | 0.49 ps |
| ff | 0.360 | 0.181 | 0.774 (seed 124) | 0.903 | 0.172 / 0.385 | 0.33 ps | 0.33 ps |

Figures in deg but the lane sigmas. The ss and tt summaries were written before the lane skew
sigma was added to `div_draws.py`; it was computed from their per-seed tables with the same
code.

Power at tt without mismatch (`signoff sim signoff/ribspur.toml div --corner tt --samples 0`
on commit a4eeef7, same blocks as b457892; before, a hand run of the bench on 160f2f8):

| supply | before (mW) | now (mW) |
|---|---|---|
| `cml_div2` | 4.95 | 5.47 |
| four `cml2cmos` | 10.55 | 10.21 |
| TSPC and dummies | 0.41 | 0.41 |
| lane samplers (outside the IP) | 2.61 | 2.60 |

Divider and lane buffers together take 0.19 mW more than before. The larger feedback
resistors saved 0.34 mW in the buffers, and the divider's tails cost 0.53 mW.

A sample takes 77 s at ss and 78 s at tt (mean over the 30 draws, three runs at once on a
machine shared with other work), the same as the base blocks on this bench (68 to 87 s). The
deck still simulates 26 ns with 5 ps steps, so sign-off costs the same per sample; 30 draws
a corner take about 39 CPU minutes.

## Attempts

Each form was run at ss on seeds 101 to 105 (mean and worst quad_error_deg, rms over the
draws of the lane delays' spread within a draw) and once at tt without mismatch for power.
The seeds give each device the same draw in every form, so the forms compare sample by
sample.

| form | mean | worst | lane spread | lanes mW, tt | CML mW, tt |
|---|---|---|---|---|---|
| base commit | 1.304 | 2.831 | 1.00 ps | 10.55 | 4.95 |
| every self-biased inverter at L = 0.21 um, 1.4 times as wide (about the same current), interpolator NMOS 10/5 um, output 14/36 um, coupling 250 fF | 1.983 | 3.936 | 1.60 ps | 10.51 | 4.95 |
| feedback resistors `0p69`, 8 um (23 kohm) | 0.875 | 1.707 | 0.71 ps | 10.16 | 4.95 |
| the same with the a side at 8/24 um and the interpolator NMOS at 9/4.5 um | 0.864 | 1.769 | 0.71 ps | 10.71 | 4.95 |
| the same with the output at 14/40 um and the interpolator NMOS at 9/4.5 um | 0.789 | 1.784 | 0.75 ps | 10.88 | 4.95 |
| feedback resistors `1p41`, 16 um (23 kohm) | 0.841 | 1.591 | 0.71 ps | 10.25 | 4.95 |
| the same with 300 fF coupling | 0.843 | 1.605 | 0.70 ps | 10.21 | 4.95 |
| `1p41` resistors and the divider at 1.6 mA (present) | 0.813 | 1.525 | 0.68 ps | 10.21 | 5.47 |

- A sum of each buffer device's delay change for a 10 mV threshold shift times the kit's
  threshold sigma for its size (a one-off deck at ss without mismatch, not kept in the
  tree) put 0.63 ps a lane on the base buffer, the input PMOS of the a side (0.34 ps) and
  the output PMOS (0.26 ps) first. Widening either did not move the draws, and longer
  devices made them worse, as they did in `div-lane-skew.md`. The sum missed most of what
  the feedback resistors do: it fell only to 0.58 ps with the `0p69` resistors while the
  draws' lane spread fell from 1.00 to 0.71 ps.
- `0p69` resistors 16 um long (46 kohm) left a nominal tt run at 0.018 deg, because the bias
  has not settled by 12 ns with a 10 ns time constant. We stopped that form after one seed.

## State

- quad_error meets 2 deg at tt and ff with margin on these seeds, mean plus three sigma
  1.41 and 0.90 deg. At ss it misses by a hair, 2.03 deg, with a worst draw of 1.93 deg.
- The lane skew sigma fell by a quarter at ss (0.88 to 0.68 ps), not by half. What remains
  is mostly in the lane delays. Recombining the same 30 ss waveforms with the lane delays'
  deviations halved gives a mean plus three sigma of 1.32 deg, and with the divider's own
  error halved 1.88 deg.
- Widening the devices of the signal path, the lever the sensitivity sum pointed to, moved
  nothing in the draws, so we did not spend the remaining 1 mW of the allowance on it. The
  next step is a buffer that reads the differential crossing with a steeper slope at its
  first stage, rather than more area in the present form.
- Not run with these blocks: the divider's toggle range (`div_toggle.sp`), the loop bench.
