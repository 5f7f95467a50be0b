# Loop bench: the PFD release from the RTL

Both transistor runs of `benches/loop.py loop`, the settling run and the ten cycles of the
whole deck, now take the four PFD resets and the pump's `pump_en` from `rtl/` itself. The logic runs in Icarus inside
ngspice through the `d_cosim` code model (`simulation="ivlng"`). Until now the resets were
PWL sources timed from pre-runs (`loop-pfd-release.md`), so no logic acted during the run.

## What runs

The wrapper `benches/cosim/loop_release.sv` is a bench aid, not part of the IP. It
instantiates these modules of `rtl/` unchanged:

- `tapctl`, the release chain on the master taps r1 to r4. PFD k leaves reset at r_k plus
  the offset in quarter periods.
- `rstsync`, the reference-domain reset from the bench's reset pin, and the feedback-domain
  reset that `fbcount` needs.
- `fbcount`, for `fine`, the feedback's lateness from the sampled slave phases f1 to f4.
- `release_offset`, now a function of `ribspur_pkg` that `seq` and the wrapper both call.

`seq` does not run. Two pieces of bench logic in the wrapper stand for it:

- seq's P_HOLD. The PFDs stay in reset and the pump off for HOLD_CYCLES = RELEASE_CYCLES + 2
  reference edges after the reference-domain reset is released. At the last of them
  `release_pfd` and `pump_en` rise together, with `release_offset(fine)`, as seq does.
- seq's P_RUN collection of `late`. `late` is taken by one flop on the reference edge, a copy
  of `ribspur_logic`'s input flop (`ribspur_logic` itself is not instantiated), and
  `late_seen` ORs it over the cycles in which the bench holds its `judge` input high.

| port bit | direction | bench node | use |
|---|---|---|---|
| rst_n | in | `rst_n`, a bench source rising at 50 ps | the logic's reset pin |
| ref | in | `ref` | reference clock |
| fb | in | `fb` | feedback clock, for the feedback-domain reset |
| r1 .. r4 | in | `tap_r1` .. `tap_r4` | release chain clocks, the tap buffers' outputs as on the top level |
| f1 .. f4 | in | `tap_f1` .. `tap_f4` | slave phases for `fine` |
| late | in | `late` | the lock samplers' output |
| judge | in | `judge`, a bench source | the window over which `late` is collected |
| pfd_run1 .. 4 | out | `pfd_rst1` .. `pfd_rst4` | the resets, inverted (see below) |
| release_pfd, offset, late_seen | out | nodes of the same names | read by the bench |
| pump_en | out | `pump_en`, the top's pin to cp4's `en` | the pump's enable |

The bench compiles the wrapper and its RTL with `iverilog -g2012` into the run folder at the
start of every loop bench, so a clean clone builds it from source. A missing `iverilog`, a
missing source or a compile error fails the bench.

## Bridges

- Inputs are `adc_bridge`s with one threshold at VDD/2 and delays of 1 ps, the least the
  model takes. An input is seen at the first time point after it crosses, so up to one step
  late (20 ps in the settling run, 6.25 ps in the whole deck).
- `d_cosim` takes 1 ps for its outputs in place of its 1 ns default.
- The resets leave through `dac_bridge`s with a 30 ps ramp and 1.5 kohm into the PFD pins.
  These are the `sky130_fd_sc_hd__inv_2` output at tt from the kit's Liberty: 12 to 18 ps
  of 20-80 % transition unloaded, and 2.13 ns/pF of fall transition with load. The release
  is the falling edge. The rising edge, the cell's at 3.2 kohm, is not timed in these runs.
- `pump_en` leaves through a `dac_bridge` of its own, not inverted, with the same 30 ps ramp.
  Its timed edge is the rise, so it drives the pin through the cell's pull-up, 3.2 kohm.
  Low at the operating point is the pump's off state, which is where seq holds it.
- Both bridges swing between ground and the corner's VDD.
- An XSPICE digital output is low at the operating point, before the logic has run. The
  wrapper therefore hands out the complements of `tapctl`'s resets and the bridge inverts
  them, so the PFDs are held in reset from t = 0.
- A deck with XSPICE devices has its `trtol` cut from 7 to 1 by ngspice, which shortens every
  step. The loop decks first set `xtrtol=7`, the step control of the decks without bridges.
  At ss the ten cycles then stopped at 66.7 ns, just after the release, on a timestep too
  small (`cosh` out of range in a varactor of slice 3). Its cause is below: the `judge`
  source's corner met the reference source's. With `judge` still there, the same deck
  (`signoff sim ... loop --corner ss` on commit 2e96ee0) also ran to 90 ns with `xtrtol=3`
  in 394 s of analysis (444 steps rejected), with the default of 1 in 609 s (5206
  rejected), and with 7 and a 5 ps step in 445 s. Both changes went into the clean-clone
  CI run of commit 1352d57. There the ten cycles at tt and ff started out of lock: the
  feedback period before the first compare was off 10 ns by -1.04 and -1.82 ps (limit 1 ps;
  ss -0.24 ps), where the tt run of commit 4e5cf15 with `xtrtol=7` read 0.10 ps and the ss
  hand run with `judge` moved and `xtrtol=7` -0.43 ps. The decks are back at `xtrtol=7`
  with `judge` moved. In the clean-clone CI run of commit 7936860, in that form, both runs
  locked at tt, ss and ff: the feedback period before the first compare was off 10 ns by
  0.10, -0.01 and 0.40 ps, and the ten cycles took 18.8, 19.0 and 19.5 minutes of ngspice
  time where the run of 1352d57 had taken up to 33.4.

## Timing of the runs

The first compare now comes at the reference edge RELEASE_CYCLES + 4 after the first one:
two edges of the reset synchroniser, the hold, and one cycle of the chain. That is 60 ns on
with the package's counts. The bench reads the releases from the run's own `pfd_rst`
waveforms and the first compare from them and the taps, and fails the run if it is not the
planned edge.

- Settling run. The VCO starts at 3.2 GHz, so the feedback stays near 1.08 ns behind every
  reference edge until the PFDs act, wherever the release falls (the filter's relaxation
  below adds about 0.1 ns). The run is 700 ns, with the
  first compare at 62 ns where it was at 12 ns in 650 ns. `settle_pre`, which only timed the
  PWL releases, is gone. `late_seen` is collected over the last 20 cycles.
- Ten cycles. The reference is placed from the 40 ns pre-run as before, and the first
  compare is at the planned edge, 20 ns later than before. `late_seen` is collected from
  there to the end of the run.
- The pre-runs (`locked_cm`, `locked_pre`) hold the PFDs through 1 kohm from VDD and
  `pump_en` through 1 kohm to ground.
- In both main runs `pump_en` rises at the reference edge before the first compare. PFD 1
  leaves reset half a period to a whole period later, by the offset, plus its tap's delay
  (8.4 ns at tt with offset 2). The bench reads that edge
  from the run and fails the run if it is not at the planned edge or comes after a release.
  `force` stays low through 1 kohm in every run, since a force during the hold would pull the
  preset filter toward vsearch.

During the hold of the settling run the filter is no longer quite where the preset left it.
The preset starts vctrl and the pump node at the lock point and the integrating capacitor
89 mV below it (tt). Over the 60 ns before the first compare the small capacitors share
their charge with the large one through the 6.6 kohm, so vctrl falls toward the capacitor's
voltage and the VCO runs up to 0.2 % slow. The model comparison starts from the run's own
filter state at the first compare, so it is not affected.

`locked` is 1 only when `late_seen` is low in both runs, besides the tests of
`loop-run-split.md`.

## Result at tt

`signoff sim signoff/ribspur.toml loop --corner tt` on commit 4e5cf15 (schematic of every
block, no mismatch, the two main runs side by side). Both runs locked, and the RTL chose
offset 2 (T/2) in both, as the feedback was less than T/4 late.

| figure | this run | before (CI run of 6e72dc4) |
|---|---|---|
| settling run: releases of PFD 1 to 4 (ns) | 60.50, 62.97, 65.46, 67.98 | PWL, from `settle_pre` |
| settling run: first compare (ns) | 62.03 | 12 |
| settling run: feedback behind at the first compare (ns) | 1.175 | 1.086 |
| settling run: skews within +-50 ps after the first compare (us) | 0.167 | 0.167 |
| settling run: worst skew over the last 20 cycles (ps) | -20.4 | -12.9 |
| settling run: vctrl, second half minus first half of the window (mV) | 0.30 | 0.27 |
| settling run: `late_seen` | 0 | not read |
| settling run: largest gap to the model (%) | 4.31 | 4.52 |
| ten cycles: releases of PFD 1 to 4 (ns) | 59.35, 61.81, 64.35, 66.85 | PWL, from `locked_pre` |
| ten cycles: first compare (ns) | 60.93 | 40.93 by the former rule from this pre-run |
| ten cycles: feedback period off 10 ns before the first compare (ps) | 0.10 | -0.18 |
| ten cycles: mean error at the first and last compare (ps) | 133.0, 52.2 | 132.3, 52.1 |
| ten cycles: vctrl rise (mV) | 48.6 | 48.4 |
| ten cycles: `late_seen` | 0 | not read |
| ten cycles: largest gap to the model (%) | 11.71 | 13.13 |
| power (mW) | 22.80 | 22.80 |
| locked | 1 | 1 |

The first error of the settling run is 95 ps above the 1.08 ns the bench aims for. The
VCO ran slow through the hold as the filter relaxed, and vctrl was 0.820 V at 60 ns against
the 0.904 V preset. The ten cycles read as before to within 1 ps and 0.2 mV.

## The whole deck stopped at ss

`signoff sim signoff/ribspur.toml loop --corner ss` on commit bfcee5e ran the settling run
through, but the ten cycles stopped at 66.745 ns with a time step too small ("trouble with
node b3"), after eight overflows of cosh in the kit's varactor model (`xvco.xs6.xvn`). The
`judge` source then rose half a period after a reference edge, which is where the
reference's pulse source starts its falling edge. The two corners were the same instant
written with different rounding, and a step of that size was forced between them. The
settling run and the tt run had the same coincidence and got through.

`judge` now rises a quarter period after a reference edge, where the reference source has
no corner. The same ss deck with only that change (hand run of the signoff run's
`locked_main.sp`, 157 ns, 731 s) ran to its end. Read by the bench's own functions:

| figure at ss | settling run | ten cycles |
|---|---|---|
| releases of PFD 1 to 4 (ns) | 60.67, 63.15, 65.58, 68.13 | 60.38, 62.86, 65.31, 67.85 |
| RTL offset, `late_seen` | 2, 0 | 2, 0 |
| feedback behind at the first compare | 1.163 ns | 131.8 ps |
| settling run: skews within +-50 ps (us), worst skew (ps), vctrl step (mV) | 0.178, 4.5, 0.01 | |
| ten cycles: edges, mean error at the last compare (ps), vctrl rise (mV) | | 10 and 10, 56.4, 41.8 |
| ten cycles: feedback period off 10 ns before the first compare (ps) | | -0.43 |
| lock tests of the run | met | met |

The model gaps at ss were not computed. The tt run above had `judge` at half a period, and
the ss deck with the fix was not run under sign-off.

At ff only the settling run was made, on commit 3850ee0 with the fix
(`SIGNOFF_CORNER=ff benches/loop.py loop --skip-locked`, hand run, schematic, 513 s). It
locked: RTL offset 2, releases at 60.47, 62.93, 65.45 and 67.96 ns, `late_seen` 0, first
error 1.194 ns, skews within +-50 ps after 0.158 us, worst skew -30.9 ps, vctrl step
0.60 mV, gap to the model 3.29 %. The ten cycles at ff were not run.

## CPU

ngspice's own times from the same run at tt, one thread each, two at a time on the shared
machine:

| run | this run (s) | before, at tt (s) |
|---|---|---|
| `settle_pre` | dropped | 27 ns of the settling deck |
| `settle_main` | 894 (700 ns) | 925 (650 ns) |
| `locked_main` | 1417 | 1350 |

The pre-runs `locked_cm` and `locked_pre` are unchanged (141 s and 387 s here). A simulated
nanosecond cost no more than before (1.28 against 1.42 s in the settling run, 9.1 against
9.9 s in the whole deck), so the bridges and Icarus do not show beside the machine's load.
What the change adds is simulated time: 50 ns more of the settling run, less the 27 ns
pre-run it no longer needs, and 20 ns more of the whole deck.

## Settling run with pump_en stepped, at tt

`SIGNOFF_CORNER=tt .venv/bin/python benches/loop.py loop --skip-locked`, on the working tree
of branch wip-looprows with the bench code of commit 37ff0eb (schematic, no mismatch, the
settling run only, 245 s of ngspice analysis). It did not lock.

| figure | value |
|---|---|
| pump on (ns) | 52.07 |
| releases of PFD 1 to 4 (ns) | 60.50, 62.97, 65.46, 67.98 |
| first compare (ns), error there (ns) | 62.03, 1.150 |
| settle_locked | 0 |
| worst skew over the last 20 cycles (ps) | 1359 |
| vctrl step over the window (mV) | -499.5 |
| settle_bw_mhz | 0.561 (model 3.767) |
| settle_icp_factor, settle_r_factor | 0.186, 0.135 |
| step_error_settle_pct | 245.3 |

The PFDs work as before. From the first compare they ask for up, 1.45 ns of up against the
325 ps reset pulse of dn, and the up pulses widen every cycle. The pump gives nothing for
them. The pump node held 0.844 V from 62 to 100 ns, then fell to 0.54 V by 300 ns while every
PFD still asked for up. The feedback error grew from 1.17 to 2.79 ns, and vctrl swung from
0.49 to 1.68 V and back by the end of the run.

This is V10 of the review. On the present `cp4`, `en` low pulls nb to ground and pb and
pcas to VDD, and on 25 uA through the decoupling MIMs they take 0.2 to 0.4 us to return.
The net charge ran down while the PFDs asked for up, which suggests that the sinks came back
ahead of the sources. The bias nodes were not probed in this run. The fix is in the pump,
where `en` is to gate only the switches and leave the bias running. The bench is left as the
RTL drives the pin, and no delay was added to the release to hide the recovery.

The ten cycles were not run with `pump_en` stepped. They start in lock and end about 100 ns
after the pump is enabled, so on the present pump they would get no correction.

## Test

`tests/test_cosim.py` compiles the wrapper and runs it in a short ngspice deck on ideal test
taps (0.3 ns behind their quarter periods). For feedback 1.25, 3.75, 6.25 and 8.75 ns late
it gives offsets 2, 3, 1 and 2, and each PFD leaves reset that many quarter periods after its
own tap's last edge, within 60 ps. The first compare is at the edge planned from the
package. A `late` held high shows in `late_seen` one reference edge after the flop takes it,
and not when the window has not opened. `pump_en` is low until the reference edge at which
`release_pfd` rises, and high from there, ahead of every release. A missing source, a compile
error or a missing `iverilog` fails, and so does a `pump_en` that is high from the start,
never rises, is garbled or is missing. `tests/test_loop_bench.py` fails a run whose
`pump_en` rises a cycle early or at the first compare's edge.
