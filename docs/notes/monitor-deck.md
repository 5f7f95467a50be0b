# Monitor deck

`benches/monitor.py` runs the monitor on transistors in the loop's wiring and judges it on
+5 ps and -5 ps of skew on slave phase 2, read against phase 1. This is pair (2, 1), the
first pass of the trim (`sel` = 01, controls retimed on r3). The specification holds the
monitor to the right sign and a size within 30 % there.

## Deck

- The reference side of `ribspur_loop`, written out block by block: `bias` with the clock
  side's mirror inputs as loads, both `vcdl` on `vdl` with `dll_pd` closed and
  `dll_pd_dummy` on s4, eight `phase_buf` (master at code 16, slave at their codes through
  1 kohm), four `pfd`, `lksamp`, `cp4` with its bias, `lpf`, and `monitor`. The `cw_*` wire
  loads are read from `spice/ribspur_loop.spice`, and every tap carries a `tap_buf` and
  `logic_load` as on the top level.
- Every block is instantiated from its `.subckt` line by port name, so a port that the deck
  does not know fails the run. When the monitor has the ports `clk` and `vmb`, clk goes to
  the reference and vmb to a probe node; until then vmb is read inside the instance.
- ref and fb come from one pulse each, through 200 ohm with 40 ps edges. ref and fb carry
  different loads, and sources in step put the slave taps 36 ps ahead at tt, where the loop
  would hold the mean of f - r over the four PFDs near zero. A short run with the monitor in
  reset reads that lead (mean of f - r over the four phases, cycles 2 and 3), and fb's
  source is moved by it (`monitor-loop-offset.md`).
  `vdl` starts at the corner's lock point (`dll-design.md`: 0.943, 1.015 and 0.897 V) with
  the detector's state as the loop bench presets it, and the filter at 0.9 V.
- Each PFD leaves reset half a period after its first master edge, through 1.5 kohm.
- `rst`, `swap` and `strobe` come from three kit flops (`sky130_fd_sc_hd__dfxtp_1`, read
  from the PDK) clocked by tap_r3, as tapctl's last stage retimes them for pairs 1 and 2. Their
  inputs change a quarter period ahead, at the reference edges where seq changes them.
  The counts are read from `rtl/ribspur_pkg.sv`: `rst` falls after TRIM_SETTLE_CYCLES = 4
  edges, `swap` rises 8 cycles later, and `strobe` rises after TRIM_INTEGRATE_CYCLES = 16.
  `rst` is held 10 cycles longer (`WARMUP_CYCLES`, `--warmup-cycles N`), so that the pump's
  switched-capacitor reference, which settles within 3 % in 90 ns of power-up
  (`monitor-gain-reference.md`), has started before the pass. In the product the logic holds
  `mon_rst` from reset to the first pass, microseconds.
- `sign` drives a kit flop, the synchroniser's first stage, and 30 fF of route. Its latch
  starts at the wrong answer (`.ic`), so a right sign at the end shows that the strobe
  decided it. The strobe must start low and rise once, and the integration must last 16
  periods at the monitor's pins, or the run fails.

### Skew injection

The skew is a kit MIM on phase 2's tap of a delay line. One on the slave tap s2 delays f2
(+), and one on the master tap m2 delays r2 (-). Both are always present, at least 1 um
square, and the injection is the difference of their sizes. They are the deck's last devices,
so a mismatch draw is the same for every size. A tap's rising edge moves by
1.6 ps/fF at tt, 2.15 at ss and 1.2 at ff, read from the nominal runs below.

The first deck put the MIM on the phase buffer's output f2. That slowed the edge into the
PFD, and a 20 ps injection read 11.8, 16.7, 20.7, 25.3 and 28.7 ps at thresholds of 0.3, 0.6,
0.9, 1.2 and 1.5 V (tt, 4.2 fF), while the PFDs' pulses read 27.1 ps. On the line's tap the
phase buffer squares the edge again, and the skew at the taps and at the PFDs' outputs
agrees within 0.6 ps (table below).

### Reading

| figure | how it is read |
|---|---|
| `skew_ps` | mean of (f2 - r2) - (f1 - r1) at VDD/2 over the 16 cycles between rst falling and strobe rising; the judge |
| `pulse_skew_ps` | (up2 - dn2) - (up1 - dn1) high time a cycle over the same window, what the monitor and the pump see; the second judge (`*_pulses`) |
| `vdiff_mv` | vmon - vmb where strobe rises through 10 % of VDD |
| `vdiff_settled_mv` | vmon - vmb 0.6 ns before that point, ahead of the reset pulse of PFD 3, inside which the controls change |
| `size_ps` | vdiff over the gain that the LSB case of the same run reads (below); the judged size |
| `size_design_gain_ps` | vdiff over the design's gain, 0.48 mV/ps (tt, `pump-monitor.md`), printed beside it |
| `lsb_gain_mv_per_ps` | the LSB case's vdiff over one trim LSB, taken as 15 ps |
| `sign` | the sign output 5 ns after the strobe; a level within 10 % of neither rail fails |
| `measured_gain_mv_per_ps` | difference of vdiff over difference of skew between the two cases |

The sign is right when it is 1 for a positive skew and 0 for a negative one, and the size is
within 30 % of the skew measured in the same run.

### Size against one trim LSB

The monitor's gain moves -37 % and +41 % from tt to ss and ff (`monitor-gain-pump-delivery.md`),
so no fixed gain turns vmon - vmb into a size within 30 % at every corner. The deck runs a
third case with the same fb and codes as the other two and phase 2's code one step up (17),
its MIMs taking out the draw's residual, and takes the gain from it: vmon - vmb over one trim
LSB, read as 15 ps at every corner as the logic would know it. The phase buffer's LSB is 14.6,
15.9 and 15.9 ps at tt, ss and ff (`dll-design.md`), so that reading is within 6 % of the
corner's own LSB. A case that reads one LSB up as zero or negative fails the run. The LSB case
is judged on its sign too.

## Nominal runs with ref and fb in step (first deck)

`make monitor CORNER=tt|ss|ff` (`.venv/bin/python benches/monitor.py --corner C`), schematic,
no mismatch, steps of at most 10 ps, branch wip-mon-deck on the monitor of commit e37fa4a.
All three took a tap slope of 1.6 ps/fF, so the ss and ff injections are off 5 ps, and the
slopes above come from these runs. The tt figures are from the run that `make test` made.
Run folders `build/work/monitor/CORNER`.

| figure | tt, +5 | tt, -5 | ss, +5 | ss, -5 | ff, +5 | ff, -5 |
|---|---|---|---|---|---|---|
| skew at the taps (ps) | 5.38 | -4.70 | 6.98 | -6.44 | 4.50 | -3.05 |
| skew at the PFDs (ps) | 5.83 | -4.74 | 7.58 | -6.45 | 4.53 | -3.45 |
| vmon - vmb (mV) | -0.05 | -5.15 | +0.70 | -3.32 | -2.22 | -8.11 |
| size at 0.48 mV/ps (ps) | -0.11 | -10.73 | 1.45 | -6.91 | -4.63 | -16.90 |
| sign | 1 | 0 | 1 | 0 | 1 | 0 |
| size error (%) | -102 | +128 | -79 | +7 | -203 | +455 |

| figure | tt | ss | ff |
|---|---|---|---|
| gain between the cases (mV/ps) | 0.51 | 0.30 | 0.78 |
| offset, mean of the two cases' vmon - vmb (mV) | -2.60 | -1.31 | -5.17 |
| CPU of one case (s of ngspice analysis) | 179 to 181 | 180 to 208 | 170 to 180 |

The sign is right in every case, and the size is not: in this deck today's monitor reads
about -5 ps of offset at tt, -4.4 ps at ss and -6.6 ps at ff, against -0.6, -0.1 and -1.7 ps
in the block bench of `pump-monitor.md`. The gain between the cases agrees with that bench
(0.48, 0.29, 0.73). The sign of +5 ps is 1 at tt and ff although vmon sat 0.05 and 2.2 mV
below vmb at the strobe, so the comparator decided against its inputs there, and the right
sign of +5 ps at tt has no margin. Most of that
reading was the transient of PFD 3's reset pulse, inside which the strobe comes, and the
slave taps led the master taps by 35 ps at tt (`monitor-loop-offset.md`).

At tt a pair at a tap slope of 1.5 ps/fF, run at steps of 10 ps and of 20 ps, read the taps within 0.13 ps, and vmon - vmb 0.12 mV
higher for +5 ps and 0.42 mV higher for -5 ps, at 115 to 121 s of analysis a case against
212 to 221 s.

## With fb where the loop locks it

`make monitor CORNER=tt` and `.venv/bin/python benches/monitor.py --corner ss|ff --jobs 1`,
schematic, no mismatch, branch wip-mon-offset, run folders `build/work/monitor/CORNER`.
The settled difference is `vdiff_settled_mv`, before PFD 3's reset pulse; the reading at the
strobe falls on that pulse's transient.

| figure | tt, +5 | tt, -5 | ss, +5 | ss, -5 | ff, +5 | ff, -5 |
|---|---|---|---|---|---|---|
| fb moved (ps) | 36.05 | 36.05 | 40.46 | 40.46 | 38.32 | 38.32 |
| skew at the taps (ps) | 5.28 | -4.84 | 4.98 | -5.07 | 6.01 | -4.16 |
| vmon - vmb at the strobe (mV) | 2.20 | -2.88 | 1.39 | -1.66 | 3.10 | -4.74 |
| vmon - vmb settled (mV) | 5.11 | 0.04 | 3.74 | 0.69 | 6.68 | -1.15 |
| size at 0.48 mV/ps (ps) | 4.58 | -6.00 | 2.90 | -3.47 | 6.45 | -9.88 |
| sign | 1 | 1 (wrong) | 1 | 1 (wrong) | 1 | 0 |

| figure | tt | ss | ff |
|---|---|---|---|
| gain between the cases, settled (mV/ps) | 0.50 | 0.30 | 0.77 |
| offset, mean of the cases, settled (mV) | +2.58 | +2.21 | +2.77 |
| the same in ps at that gain | +5.1 | +7.3 | +3.6 |
| offset at the strobe (mV) | -0.34 | -0.14 | -0.82 |

The settled difference carries +2.2 to +2.8 mV of offset at every corner, and the
comparator, deciding on PFD 3's transient, gives 1 for -5 ps at tt and ss. The size is within
30 % at tt only, and there only because the reading falls on the transient; at ss the gain
is 0.30 mV/ps against the 0.48 the size is read with (review finding V7). The causes and the changes they call for are in
`monitor-loop-offset.md`.

## The repaired monitor

`.venv/bin/python benches/monitor.py --corner C --jobs 3` (`--jobs 2` at ss), schematic, no
mismatch, steps of at most 10 ps, 10 cycles of warm-up, on the monitor of commit dfba6ae
(branch wip-i20: the auto-zeroed preamplifier, the reference's start-up and the offset
repairs of `monitor-loop-offset.md`), run folders `build/work/monitor/C`. Sizes against the
gain of the LSB case; the size at the fixed tt gain of 0.48 mV/ps beside them.

| figure | tt, +5 | tt, -5 | ss, +5 | ss, -5 | ff, +5 | ff, -5 |
|---|---|---|---|---|---|---|
| skew at the taps (ps) | 5.29 | -4.86 | 4.97 | -5.07 | 6.04 | -4.11 |
| vmon - vmb at the strobe (mV) | +2.871 | -2.565 | +1.693 | -1.778 | +4.419 | -3.034 |
| sign | 1 | 0 | 1 | 0 | 1 | 0 |
| size against one LSB (ps) | 5.03 | -4.50 | 4.21 | -4.42 | 5.11 | -3.51 |
| its error (%) | -4.9 | -7.4 | -15.4 | -12.9 | -15.3 | -14.7 |
| size at 0.48 mV/ps (ps) | 5.98 | -5.34 | 3.53 | -3.71 | 9.21 | -6.32 |
| its error (%) | +13.1 | +10.1 | -29.1 | -26.9 | +52.5 | +53.7 |

| figure | tt | ss | ff |
|---|---|---|---|
| fb moved (ps) | 40.65 | 45.91 | 42.52 |
| LSB case: skew at the taps (ps) | 15.13 | 16.48 | 17.17 |
| LSB case: vmon - vmb (mV), sign | +8.559, 1 | +6.038, 1 | +12.97, 1 |
| gain read against one LSB (mV/ps) | 0.571 | 0.403 | 0.865 |
| gain between the +5 and -5 ps cases (mV/ps) | 0.536 | 0.346 | 0.734 |
| vmon - vmb at 0 ps on that line (mV), in ps | +0.037, +0.07 | -0.026, -0.07 | -0.014, -0.02 |

Every sign is right and every size against one LSB is within 30 % at the three corners. At
the fixed tt gain the ss sizes sit just inside 30 % and the ff sizes 52 to 54 % over, as the
gain's spread predicts (`monitor-gain-pump-delivery.md`). The LSB case reads 6 to 18 % more
gain than the +5 and -5 ps pair, partly because its skew at the taps (15.1 to 17.2 ps) is
above the 15 ps it is read as, and partly the pump's larger delivery per ps at 15 ps; so the
sizes read low by 5 to 15 %. The line through the two cases crosses zero within 0.07 ps of
skew at every corner, so the whole monitor's offset in the loop's wiring, comparator
included, is inside the plan's 0.5 ps there (no mismatch).

## Pytest

`tests/test_monitor_deck.py` runs the tt deck in `make test` (the short taps run, then the
three cases three at once) and holds:

- the injected skew at the taps between 3.5 and 6.5 ps either way, and the LSB case's within
  30 % of the tt LSB;
- the right sign for the +5 ps, -5 ps and LSB cases;
- the gain between the +5 and -5 ps cases within 30 % of 0.48 mV/ps;
- the size against one LSB within 30 % of the skew for both cases.

With fb moved, the old monitor read the sign of -5 ps wrong at tt; the repaired monitor reads
every sign right, and `monitor_sign_tt` left `signoff/pending`.

The reading functions have their own tests on waveforms with a known answer, in both orders,
and fail on a missing or garbled input.

The circuit fault `tests/faults/monitor_swap_inverted.patch` swaps the gates of the chopper's
bus switches, so the pump turns round in both halves and the reading changes sign
(`[[fault]]` in `signoff/ribspur.toml`, which runs this pytest alone). `signoff run
signoff/ribspur.toml --only faults` on a scratch clone of commit 763c77c, with the other two
faults taken out of its copy of the configuration: the clean copy passed all 46 tests, and
the patched one failed six (the three signs, the gain, and both sizes, its LSB case reading
-9.14 mV); faults 1 of 1 caught, 1290 s of wall with the draws running beside it.

## Draws

`make monitor-draws` (`benches/monitor_draws.py`) runs both cases on 30 mismatch draws of
seeds 301 to 330 at `CORNER` (ss unless given), two draws at once, one folder a draw under
`build/monitor_draws/CORNER/`, with the summary in `build/monitor_draws/CORNER.txt`. The
draws run at steps of 20 ps, for half the CPU.

The lines' and the PFDs' own mismatch put tens of ps on the pair, so each draw first reads the
pair's skew at the PFDs' outputs in a short run at the anchor codes. The code of phase 1 takes
out whole LSBs of it, and the MIMs set the rest to +5 and -5 ps from the corner's LSB (15.9 ps
at ss). Each case is then judged twice, against the skew at the taps of its own run and
against the skew at the PFDs' outputs.

The first attempt trimmed the skew at the taps. On seeds 301 and 302 at ss the taps then read
+2.1 and -7.8 ps (seed 301) while the PFDs' pulses read +29.6 and +19.2 ps, so PFDs 1 and 2
differ by about 27 ps under mismatch there, against the plan's 3 ps for up and dn within
one PFD. The monitor and the pump see only the pulses, so the draws trim on them.

### Run at ss on the repaired monitor

`.venv/bin/python benches/monitor_draws.py --corner ss --jobs 8` on commit 763c77c (the
monitor of `The repaired monitor` above), schematic, steps of 20 ps, seeds 301 to 330, each
draw's residual read in a second short run at its code. It was stopped for time after about
45 minutes: every draw had run its +5 and -5 ps cases, 24 had run the LSB case, and the
runner had written `draw.json` for the 13 whose LSB case read a positive gain. The other 11
read one LSB up as -1.35 to -26.1 mV, and `size_by_lsb` failed them, as it must. The figures
below were read from the 30 draws' case files with the deck's own `read_case` (a script in
the run folder, not kept); run folders `build/monitor_draws/ss/seedN`.

| figure | +5 ps | -5 ps |
|---|---|---|
| right sign against the taps (%) | 60 | 50 |
| right sign against the PFDs' pulses (%) | 46.7 | 70 |
| skew at the PFDs' pulses, min to max (ps) | -7.6 to +16.5 | -17.6 to +6.3 |

| figure | value |
|---|---|
| both signs right, against the taps (%) | 43.3 |
| both signs right, against the pulses (%) | 30 (the plan asks 90) |
| gain between the two cases, against the pulses, mean and sigma (mV/ps) | 0.320, 0.014 (0.291 to 0.352) |
| vmon - vmb at zero pulse skew on that line, mean and sigma (ps) | +7.1, 70.6 (-109.5 to +207.2) |
| draws within 5 ps of zero offset | 4 of 30 |

The gain holds within 4 % sigma from draw to draw, but the offset under mismatch spreads
70.6 ps sigma, as on the monitor before its repairs (77 ps over seeds 301 to 320). The offset
repairs took out the nominal offset of the loop's wiring and left the mismatch one, so the
size is not judged here: against one LSB it reads the offset, and 11 draws read one LSB up
with the wrong sign. The trim's landing is loose as well: the second short run's skew at the
pulses missed the cases' by up to 11 ps, so the cases lie between -17.6 and +16.5 ps, and the
shares above are not those of a clean +5 and -5 ps; the offset figure does not depend on it.

### Where the mismatch offset comes from

Not proven; what the waveforms show and what we take from it. On seed 302 (+207 ps) vmon
fell 15 mV over the half with swap low and vmb 84 mV over the half with swap high; on seed
303 (+0.7 ps) they fell 31 and 33 mV. So the pump's net charge a cycle differs between the
chopper's states by far more than any skew. The chopper cancels a mismatch behind it (source
against sink), but not one between the paths of bus c and bus d, and the pump's charge a
pulse is set by those paths: it delivers about half the ideal charge per ps
(`monitor-gain-pump-delivery.md`), because src and snk dump into the minimum switches of each
bus, so the charge follows the switches' resistance. A Vt mismatch of about 20 mV on a
minimum switch at 0.5 V of overdrive is about 4 % of its resistance, and 4 % of the 300 fC or
so that each bus carries over the 16 cycles is 12 fC, 60 mV on 200 fF, the size seen. The
repair is a pump whose charge is set by its current: switches that settle well inside a
pulse, sources steered between pn and a node held at pn's level, or the chopper ahead of the
selection (review finding R5). This is the same cause as the gain's spread over corners.

### Earlier run at ss, monitor before its repairs

`make monitor-draws` at ss on commit 474fbeb, schematic, steps of 20 ps, seeds 301 to 320
(the rest not run), cases trimmed by whole LSBs from the predicted residual: both signs right
on 45 % of draws against the taps and 40 % against the pulses; vmon - vmb at zero skew,
extrapolated on each draw's gain, between -123 and +246 ps (mean +23.5, sigma 77 ps).

## Not run

- Draws with the monitor's pump repaired for mismatch; the draws at tt and ff.
- Pairs other than (2, 1), and controls retimed on r1 (pairs 3 and 4).
- The crossed corners.
- The monitor in the loop while it trims.
