# CI CPU time

The clean-clone sign-off run of commit 2149339 took about 268 single-thread CPU minutes.
`make cpu-report RUN=<run folder>` (`benches/cpu_report.py`) reads them from the run's logs:

| bench | runs | CPU min | wall min | runs timed by wall only |
|---|---|---|---|---|
| div | 30 | 61.5 | 61.5 | 30 |
| logic | 1 | 2.2 | 2.2 | 1 |
| loop | 3 | 153.4 | 107.9 | 0 |
| model | 3 | 15.2 | 20.6 | 0 |
| vco | 3 | 18.4 | 18.4 | 3 |
| fault logic_release_offset | 1 | 1.8 | 1.8 | 1 |
| fault lpf_series_r_halved | 3 | 15.4 | 16.9 | 0 |
| all | 44 | 267.8 | 229.2 | 35 |

The report adds up the steps a bench times itself (`NAME: X s ngspice CPU, Y s wall`, from
`fit.Steps` and now `div.py`) and, for each deck run with `rusage all`, ngspice's CPU line or
else its elapsed line. A run with neither is counted by its wall time, from the command
record to the last write of its log. Note that the loop bench runs two decks at once, so its
CPU exceeds its wall time, and that ngspice's elapsed time is wall time, which runs above
CPU time on a loaded machine. The model bench's own Python time (about 16 s a corner) is
left out. A missing log or an unreadable time line fails the report.

With the divider deck and the filter fault below, the same run would take about 228 CPU
minutes (div about 37, the lpf fault and its clean check under 0.2). The loop bench's 153
minutes remain the bulk. The estimate scales the divider's share by its iteration count and
was not measured in a whole run.

## Divider bench

The old deck ran 26 ns at steps of 5 ps and judged the lanes from 12 ns. Its CPU goes almost
all into the transient: about 4 s of netlist parsing, under 1 s of operating point, and 3.7
Newton iterations a step at a fixed 5 ps (no step is rejected). A larger step does not help.
At 6.25 ps ngspice's own step control keeps the CPU where it was, and at 10 ps the CPU falls
by 30 % but quad_error_deg moves by +0.10 and +0.13 deg (ss, seeds 101 and 103).

The 12 ns were settling. The lane buffers' AC-coupled, self-biased inputs take 3 to 4 ns to
follow a disturbance, and the cold start disturbs them: the 0.4 V tank kick starts the tank
at nearly twice its running amplitude, the divider's bias is lifted 8 to 9 mV by its first
cycles, and the ip and in presets sit 10 mV either side of their mean. At ss on seed 101,
judged over 16 lane cycles from 4, 6, 8 and 10 ns, quad_error_deg read 0.10, 0.05, 0.02 and
0.006 deg under its value judged from 12 ns.

Presetting the tank's common mode, the CML means, the divider's bias and the buffers' bias
nodes to their running means (with the split corrected) did not settle the lanes any faster,
because the first cycles still kick the buffers' inputs by tens of millivolts through their
feedback resistors. These were one-off decks at ss, tt and ff on seed 101, not kept.

What works is a start on the running waveform. `div.py --write-start` runs the cold start
without mismatch at a corner, and writes every node of the clock side, its loads, vctrl and
the two bias lines at one instant of the settled run to `benches/div_start.csv`. The instant
is where the tank's differential falls through 0.1 V, so the coil's operating-point current,
0.1 V over its series resistance, is about its running peak. Left out are the bias block, the
fixed bench nets, the coil's inner nodes and nodes inside kit devices. The file must be
written again after any change on the clock side.

A mismatch sample starts from this nominal state, and its own buffers' bias points lie a few
millivolts away, which again settles over 3 to 4 ns. The lanes are judged over 12 cycles of
lane I from 6 ns, and the run stops at 14.3 ns. In settled runs (40 ns, ss seeds 101, 107
and 109, tt seed 101, windows starting between 14 and 24 ns) 12-cycle windows spread by
0.001 to 0.013 deg (sigma) and 16-cycle windows by 0.001 to 0.008 deg, so 12 cycles were
kept and the time went to settling. Judging 16 cycles from 4 ns in a 15 ns run was tried
first and missed on seed 107 at ss by 0.061 deg.

fb_mhz now reads whole periods of either edge, since the run holds only two falling edges
(near 3 and 13 ns at every corner). At tt without mismatch it reads 100.5 MHz against 99.6
before, because the old figure averaged the VCO's start-up as well.

### Old and new decks on our own seeds

`benches/div_draws.py` with the old deck (commit 2149339) and the new one, schematic, same
seeds. The new figures were read from the 15 ns runs of the first try, judged as the final
deck judges them. Seeds 102 and 107 at ss and 102 at tt were run again with the final deck and
gave the same figures to 0.0001 deg. The sign-off draws played no part.

| corner | seed | old (deg) | new (deg) | new - old |
|---|---|---|---|---|
| ss | 101 | 0.8808 | 0.8943 | +0.013 |
| ss | 102 | 0.6182 | 0.6385 | +0.020 |
| ss | 103 | 1.498 | 1.508 | +0.010 |
| ss | 104 | 0.4974 | 0.4977 | +0.000 |
| ss | 105 | 0.5483 | 0.5394 | -0.009 |
| ss | 106 | 0.5806 | 0.5740 | -0.007 |
| ss | 107 | 0.3717 | 0.3342 | -0.038 |
| ss | 108 | 0.3114 | 0.3149 | +0.003 |
| ss | 109 | 0.4672 | 0.4373 | -0.030 |
| ss | 110 | 0.3751 | 0.3886 | +0.014 |
| ss | 111 | 1.722 | 1.721 | -0.001 |
| ss | 112 | 0.7075 | 0.7106 | +0.003 |
| tt | 101 | 0.7075 | 0.7079 | +0.000 |
| tt | 102 | 0.5051 | 0.5199 | +0.015 |
| tt | 103 | 0.9506 | 0.9581 | +0.008 |
| tt | 104 | 0.4365 | 0.4362 | -0.000 |
| tt | 105 | 0.3937 | 0.3938 | +0.000 |
| tt | 106 | 0.3930 | 0.3885 | -0.005 |
| ff | 101 | 0.4663 | 0.4671 | +0.001 |
| ff | 102 | 0.3631 | 0.3713 | +0.008 |
| ff | 103 | 0.5934 | 0.6055 | +0.012 |

Every draw moves by less than 0.04 deg. The largest gaps are the slowest draws to settle: in a
40 ns run of the old deck, seed 107 at ss settles at 0.3685 deg and seed 109 at 0.4640 (16-cycle
windows from 14 to 24 ns), so the old deck read them 0.003 deg high and the new one reads them
0.034 and 0.027 deg low. A nominal tt run under `signoff sim` reads 0.0034 deg.

### CPU of a sample

| measure | old deck | new deck |
|---|---|---|
| Newton iterations, tt seed 103 | 19882 (5208 steps) | 10687 (2868 steps) |
| ngspice CPU, seed 103, old decks at tt and ss beside the new ones run one after the other | 68.6 s tt, 64.7 s ss | 40.9 s tt, 36.8 s ss |

The machine was shared with other simulations, which moved the CPU time of a run by up to
15 %. The iteration count, which load does not move, falls by 46 %, and with the same 4 to 5 s
of parsing a sample costs about 40 % less. At the CI run's rate the 30 samples would take about
37 CPU minutes in place of 61.5.

## Filter fault

The lpf fault used to rerun the whole model bench at every corner (15.4 CPU minutes in that
run). It now runs `make check-filter` (`benches/check_filter.py`), which fits `lpf` from its
AC run at tt and puts it in the sampled loop with the model bench's typical pump current,
Kvco and line delay from that CI run (999.6 uA, 71.85 MHz/V, 9.991 ns). The check holds the
bandwidth rows' 3 to 5 MHz and takes under 2 s.

| tree | filter_bw_mhz | result |
|---|---|---|
| clean | 3.794 | passes (the model bench read 3.793 at tt) |
| `tests/faults/lpf_series_r_halved.patch` applied to a copy | 2.031 | fails, "loop bandwidth 2.031 MHz outside 3 to 5 MHz" |

The check sees the filter only. A fault in the pump or the VCO is left to the model bench.

That check has since been taken out: it judged a row of the model with figures typed in. The
fault again fails the model bench's `bandwidth_low` row, rerunning that bench at each corner
(see the last section).

## Test suite

`make test` (513 tests) takes 85 s wall and 110 s CPU. With `OPENBLAS_NUM_THREADS=1` it takes
80 s CPU, so threaded BLAS spins about 30 s on other cores. The slowest
test takes 9.8 s (`test_fit.py::test_model_figures_from_the_blocks`); none takes over 20 s,
so none was cut.

## Clean-clone run of commit 7936860

`make cpu-report` on the clean-clone CI run of commit 7936860 (01:52 to 02:30, nothing else
running on the machine):

| bench | runs | CPU min | wall min | runs timed by wall only |
|---|---|---|---|---|
| div | 30 | 23.5 | 23.7 | 0 |
| logic | 1 | 1.7 | 1.7 | 1 |
| loop | 3 | 121.6 | 87.6 | 0 |
| model | 3 | 11.8 | 13.7 | 0 |
| vco | 3 | 11.5 | 11.5 | 3 |
| fault logic_release_offset | 1 | 1.3 | 1.3 | 1 |
| fault lpf_series_r_halved | 1 | 0.1 | 0.1 | 1 |
| fault checks on a clean copy | 1 | 0.1 | 0.1 | 1 |
| all | 43 | 171.8 | 139.8 | 7 |

With `make test` (64 s wall) CI took about 174 single-thread minutes and 38 minutes on the
8-core machine: within 180. Two things had made the run of commit 1352d57 read about 240:

- Its loop decks ran at `xtrtol=3` (`loop-rtl-release.md`). The ten cycles at ff took
  1999 s of ngspice analysis there, with 29268 steps accepted and 7007 rejected; at
  `xtrtol=7` the same run took 812 s (hand run, 25281 accepted, 20 rejected).
- The machine was shared with other simulations. The 12 ns tank pre-run of that run at ff
  (`locked_cm.sp`, no XSPICE device, so `xtrtol` plays no part) read 138.7 s of analysis
  there; the same deck, with its `xtrtol` line set to 7 and run again with nothing else on
  the machine, read 64.3 s. Eight copies of the hand run's `locked_cm.sp` at ff (commit
  8bf92c7) run at once read 68.8 to 75.5 s against 69.2 s for one alone,
  so a full machine of ngspice runs costs each about 5 %, and the doubling came from the
  sharing.

## Clean-clone run of commit 3094e30, and what followed

The next clean-clone CI run, of commit 3094e30 (02:34 to 03:16, the same benches, decks and
figures; only the README, notes and pending list had changed), read 187.0 CPU minutes: div
23.9, logic 2.0, loop 134.2, model 12.5, VCO 12.3, the faults 2.1. Nothing else ran on the
machine. The loop's long decks took 6 to 17 % more ngspice time than in the run before (the
ten cycles at tt 1268 s of analysis against 1126 s, the settling run at ss 788 s against
671 s) and its 12 ns pre-runs 4 to 8 % less, so the machine's own speed moves a whole run by
about a tenth, and 172 was not a margin. The same decks run by hand took much less again: the
settling run at tt 457 s of analysis against 774 s in that CI run, the ten cycles 774 s
against 1268 s.

Two cuts were tried.

1. **Settling run at a 40 ps step** in place of 20 ps (hand runs, `benches/loop.py loop
   --skip-locked`, schematic). At tt the run took 20156 steps in place of 36270 and 95742
   Newton iterations in place of 138178, and locked (worst skew -33.1 ps, vctrl step
   -0.19 mV). At ff it took as many iterations as at 20 ps (147423 against 148741) and failed
   lock: vctrl moved by 4.54 mV between the halves of the last 20 cycles, against at most 2.
   Over the last 400 ns vctrl wanders by a few millivolts either way at both steps (at ff,
   20 ps, hand run: -4.4 mV at 380 to 500 ns, back by 700 ns), so the step changes where the
   wander stands at the end. Not kept. The ff settling run's vctrl step read 0.66 mV in
   both CI runs and 1.99 mV in a hand run whose VCO fit put vctrl 6 mV away, so this figure
   has little room at ff.
2. **Block fits shared between the model and loop benches.** Both benches fit the VCO
   bands, filter, pump current and curve, search voltage and filter loads at each corner
   with the same decks, which took the loop bench 118 to 157 s of ngspice time a corner in
   the run of 3094e30. `fit.Steps` now keeps each step's result in a folder beside the
   benches' run folders (`spec/shared_steps/CORNER`, emptied with them at every sign-off
   run) under a key of the step's name, function and arguments, the corner, supply,
   temperature and seed, the models header and netlist without their comment lines, and a
   digest of every file under `benches/`, `model/`, `spice/` and `rtl/`. A bench that asks
   for a step another bench is running waits on a file lock and takes its result. In a
   hand run of both benches at tt with the sign-off's layout (SIGNOFF_DIR and the CI run's
   header and netlists), the model bench took all six steps from the loop bench, waited
   70 s on the VCO fit, and logged 0.0 s of ngspice time for them. `signoff sim` and hand
   runs outside the sign-off's layout share nothing.

### Clean-clone run of commit 51b1bcb

With the fits shared, the clean-clone CI run of commit 51b1bcb (03:51 to 04:32, nothing else
running) printed the same verdict and figures and read 185.6 CPU minutes: div 28.5, logic
1.7, loop 127.7, model 12.2, VCO 13.4, the faults 2.2. Each of the 18 shared steps (six a
corner) was simulated once: the loop bench took 14 of them from the model bench and the
model bench 4 from the loop bench, whichever asked first. The divider and VCO benches, which share nothing, read 19 % and 9 % above the run of
3094e30 on the same decks, so the run was slower again and the saving does not show in the
total. `ci_cpu_time` stays in `signoff/pending` with these runs and the attempts above.


### Sharing taken out, and the aim restated

The block fits are no longer shared: `fit.Steps` keeps only its timing log, and each bench
measures its own blocks through its own header and netlist. The model bench's filter fault
reruns that bench at each corner.

The budget of 180 CPU minutes came from a 2-core machine with a 120-minute limit. The
specification aims CI at 30 minutes, and CI runs on an 8-core machine, so the figure the
project holds is the CI's wall time there, with each bench's CPU minutes beside it. The
clean-clone run of commit ea15ff8 (8 cores, empty HOME, block fits still shared) took 19
minutes of wall and 81.6 bench CPU minutes (`make cpu-report`), where the earlier machine
read 185.6 for the same kind of run; the runs differ by the machine. Without the sharing the
loop bench fits its own blocks again, about 7 of its CPU minutes at the earlier machine's
speed. On those figures the aim looked met.

The clean-clone run of commit 2b0dc21 (8 cores, empty HOME, 16:49 to 17:21 UTC, with other work
on the machine reading code but running no simulation) took 31.8 minutes of wall: set-up
and tests 1.1, the spec checks 25.2, the faults 5.5. `make cpu-report` gave 140.0 bench CPU
minutes:

| bench | runs | CPU min | wall min |
|---|---|---|---|
| loop | 3 | 86.1 | 63.3 |
| div | 30 | 16.0 | 16.2 |
| fault lpf_series_r_halved | 3 | 15.2 | 15.9 |
| model | 3 | 12.0 | 13.0 |
| vco | 3 | 8.1 | 8.1 |
| fault logic_release_offset | 1 | 1.4 | 1.4 |
| logic | 1 | 1.2 | 1.2 |

The loop bench's three corners run side by side, and each corner's ten-cycle run (about 16
minutes of wall) is the longest path of the spec checks. The faults run after them, and the
filter fault reruns the model bench at every corner. The aim is missed by 1.8 minutes, and
`ci_cpu_time` stays in `signoff/pending` with this run.

## Monitor fault on the gain bench, pump gain in 8 cycles of warm-up

### Monitor fault

The monitor fault (`tests/faults/monitor_swap_inverted.patch`) ran the monitor deck's pytest on
a clean copy and on the patched one, three cases of the whole reference side each. It now runs
`.venv/bin/python -m pytest tests/faults/monitor_gain_check.py -q -p no:cacheprovider`, and still
says "monitor gain". The file is not named `test_*.py`, so `make test` does not collect it; the
monitor deck's pytest stays in `make test` as it was.

The check builds the deck of `benches/monitor_gain.py` at tt: four PFDs, `cp4` through `bias`,
the monitor clocked from the reference, pair (2, 1). f2 runs at -20 ps and then at +20 ps, one
chopped integration each. The gain, the difference of vmon - vmb over the difference of skew,
must lie within 30 % of the design's 0.48 mV/ps (`monitor.GAIN_V_PER_S`, `SIZE_TOLERANCE`), so
a factor of 2 or a swapped sign fails; the sign output must be 1 at +20 ps and 0 at -20 ps.

We chose the reset and the step limit on hand runs of the same deck at tt (schematic, commit
ecfeb1d, without the sign-off's `.spiceinit`, run folders `build/x3/mg_clean_20`, `mgA`, `mgB`,
`mgC`):

| reset cycles | cycles between | step limit | vmon - vmb at -20, +20 ps (mV) | gain (mV/ps) | ngspice CPU (s) |
|---|---|---|---|---|---|
| 20 | 2 | 5 ps | -10.54, +10.54 | 0.527 | about 330 |
| 20 | 1 | 10 ps | -10.538, +10.536 | 0.527 | 174 |
| 8 | 1 | 5 ps | -11.653, +10.534 | 0.555 | 251 |
| 8 | 1 | 10 ps | -11.652, +10.533 | 0.555 | 133 |

The step limit moves nothing; 8 cycles of reset leave the pump reference short of its current
in the first segment. The check takes 12 cycles of reset, one between and 10 ps. Both outcomes,
each in a clone of commit ecfeb1d with the check of commit 987c88f, the patch applied by
`git apply` in the second, run with and without the sign-off's `.spiceinit` as HOME
(`build/x3/clean`, `build/x3/patched`); both ways gave the same figures:

| tree | vmon - vmb at -20, +20 ps (mV) | gain (mV/ps) | sign at -20, +20 ps | result | wall (min) |
|---|---|---|---|---|---|
| clean | -10.551, +10.535 | 0.527, 1.10 of the design's | 0, 1 | 6 passed | 2.3, 2.9 on a loaded machine |
| patched | +9.859, -11.231 | -0.527, -1.10 of the design's | 1, 0 | 3 failed, "monitor gain -0.527 mV/ps, -1.10 of the design's 0.48" | 2.3, 2.9 |

### Pump gain

`pump_gain.measure_gain` ran 16 cycles at zero skew before its ten measured cycles. With the
skews in their drift-cancelling order, 8 cycles read the gain within 0.04 % of a 40-cycle
warm-up at every corner. We hold the gain to 0.1 % and the model's bandwidth and peaking to
their printed digits.

`signoff sim signoff/ribspur.toml model --corner C`, schematic, one corner at a time; before at
commit ecfeb1d (ss at 987c88f, the same benches), after at commit f318a95. Run folders
`build/x3/base_model_C` and `build/x3/after_model_C`. The 40-cycle runs are the same deck by
hand with the sign-off's `.spiceinit` (`build/x3/pgh_C_w40`).

| figure | tt before, after, 40 cycles | ss before, after, 40 cycles | ff before, after, 40 cycles |
|---|---|---|---|
| pump gain (uA) | 1010.19, 1010.28, 1010.18 | 807.79, 808.08, 807.76 | 1261.85, 1261.81, 1261.85 |
| after against before (%) | +0.009 | +0.036 | -0.003 |
| charge at zero skew (fC) | -0.222, -0.197, -0.224 | -3.927, -3.850, -3.938 | -0.426, -0.423, -0.426 |
| bw_mhz | 4.307, 4.307 | 3.992, 3.993 | 4.487, 4.487 |
| peaking_db | 0.8113, 0.8113 | 0.7739, 0.774 | 1.001, 1.001 |
| time points of the run | 26988, 18796 | 26988, 18796 | 26988, 18796 |
| ngspice CPU of the step (s) | 111.1, 79.7 | 101.5, 73.7 | 113.1, 79.5 |
| model bench, `make cpu-report` (CPU min) | 3.7, 3.3 | 3.5, 2.9 | 3.8, 3.4 |

Every other figure of the model bench is unchanged. The charge at zero skew is printed only
and feeds no row. The machine ran 6 to 20 other ngspice processes during these runs, so the
time points are the fairer measure: 30 % fewer. A
4-cycle warm-up at ss read the gain 0.25 % high (hand run without the `.spiceinit`,
`build/x3/pg_ss_w4`), so 8 stays.

The pump gain runs in the model bench, in the loop bench's presets and in the filter fault's
model reruns, nine times a CI run; at about 30 s each that is about 4.5 CPU minutes, an
estimate not yet read in a whole run. The loop bench was not run with the shorter warm-up.

### Not shortened

- **VCO bands** (`fit.vco_bands`, `vco.sweep`). With a 3 ns start in place of 4 ns at tt, vctrl
  at 3.2 GHz read 1.0042 V against 0.9769 and Kvco 71.13 against 71.85 MHz/V, for 39 s of
  CPU against 47 (hand run with the sign-off's `.spiceinit`, `build/x3/vcoh_tt_s3`). Both feed the model's bandwidth and the
  loop's presets, so the start stays.
- **DLL lock run** (`fit.dll_lock`). At a 40 ps step limit in place of 20 ps at tt, the
  settled offset read 9.474 ps against 9.244 and the lock time one cycle earlier, for 30 s of
  CPU against 43 (hand run with the sign-off's `.spiceinit`, `build/x3/dllh_tt_40p`). The offset is the `dll_offset` row's
  figure, so the limit stays. The run's length is set by the ss lock at 0.64 us and its 20-cycle
  flat tail.

### Hand runs and sign-off runs

`signoff` runs ngspice with a `.spiceinit` that sets `ngbehavior=hsa`; a bench run by hand,
and `make test`, read none. At ff the pump gain deck with the same cells and header read
1261.27 uA and -1.736 fC by hand against 1261.85 uA and -0.426 fC under sign-off; at tt the
two agree to the printed digits. Every before and after figure above is from a sign-off run or
from a hand run with the sign-off's `.spiceinit` as HOME.

## The run that passed its two hours (commit 13bb9cf)

The clean-clone run of commit 13bb9cf took 137.7 minutes of wall and 709 CPU-minutes (user) on
8 cores: `make test` 20.7 (the monitor in the closed loop at tt, ss and ff is nearly all of it),
the chargepump configuration about 6, the ribspur spec checks 95 and the faults 14.5. Every pump
sample was stopped at its 60 minutes with its first round done (its runs took 41 minutes of
wall each beside 14 other ngspice runs), and the model bench at 20 minutes, so the lpf fault
could not be judged. On a near-idle machine that day own seed 401 took 68.54 CPU-minutes
where it had taken 21.41 (`docs/notes/pump-bench.md`).

What followed, each with its figures in that note:

- every closed-loop transient selects KLU (`loop.transient`): the pump bench's figures on seed
  401 unchanged to the last printed digit, the loop bench's at tt within 0.02 %;
- sign-off's pump samples confirm pair 2's code alone (4 runs a sample in place of 6); own seed
  401 took 30.59 CPU-minutes with both changes;
- `make test` runs `tests/test_monitor_loop.py` in a pytest of its own beside the other tests
  (917 tests in 71 s of wall in the clean-clone run of commit 19b7299);
- `.ci/run` runs the two sign-off configurations side by side;
- time-outs: model 45 minutes, pump 90, the chargepump's cp bench 30.

The clean-clone run of commit 19b7299 passed `make test` (the monitor's closed-loop tests in
16:01) and printed the chargepump's verdict, but was stopped with the session before ribspur's
spec checks ended. The project's CI of the next commit, bb26d83 (docs and one constant's source
only), again ran past its 7200 s: it printed `make test` (16:05) and the chargepump's verdict,
and no ribspur verdict.

## The loop bench's path, and sign-off's order

Sign-off starts the bench runs in its rows' order, eight at a time. In the clean-clone run of
19b7299 it started the three vco runs and the five pump samples at once (14:39), each pump
sample three ngspice runs; div's thirty samples can then only use the places the vco runs free,
and the loop bench, the longest, starts after them. On this machine that day a div sample took
74 s of CPU alone (`signoff sim signoff/ribspur.toml div --corner tt`: 83.6 to 96.6 s each,
ten samples, eight at once; 40.9 s on seed 103 when the divider note above was written).

`signoff sim signoff/ribspur.toml loop --corner tt` on the sources of bb26d83 (schematic, two
other benches running), from its log:

| step | wall |
|---|---|
| vco bands, lpf fit, pump current, pump curve, pump gain, vsearch, filter loads, dll lock point, one after another | 11.3 min (vco bands 168.7 s, pump gain 366.1 s, dll lock point 84.5 s, pump curve 39.9 s) |
| tank pre-run (12 ns, whole deck) | 2.5 min (150 s of analysis) |
| placing pre-run (40 ns, whole deck) | 5.8 min |
| ten cycles (156 ns, first compare at 60.9 ns), the settling run (700 ns) beside them | 27.7 min (settling run 21.8) |
| the bench, start to end | 47.4 min |

None of the first three needed to wait as it did. The whole deck's runs need only the VCO's fit
and the DLL's lock point; the pump's gain, current and loads feed the settling run alone. So:

- `fit.Steps.run_all` runs independent steps at once and logs one line for the group.
  `fit.free_blocks` runs the steps that need no lock point (the VCO fit, lpf fit, pump curve,
  vsearch, and the DLL's lock point for the loop bench), and `fit.lock_point_blocks` those at the
  lock point (pump current, pump gain, filter loads).
- The loop bench starts the tank and placing pre-runs, then the ten cycles, as soon as the first
  group is in; the second group runs beside them, and the settling run starts when both are in.
- The model bench runs its DLL lock run and line gain beside all the other blocks, and the
  forced filter's two starts at once.
- `vco.sweep_codes` runs the vco bench's sixteen bands in four sessions at once, four
  neighbouring bands each (220 s of wall at tt in place of 741, hand runs with the sign-off's
  header and `.spiceinit`, 24 December 2026). Its printed figures at tt were the same to the
  last digit, but three points of `band_curves.csv` were not: the first point of each session
  after the first (bands 4, 8 and 12 at 0.4 V) read 0.8 to 1.0 MHz higher (3.107782 against
  3.106941 GHz for band 4) and its swing 3 mV lower. A point's run starts from its own
  operating point, yet its frequency moves by up to 0.03 % with the point run before it in the
  session, the measure's own spread. The loop, model and pump benches' VCO fit ran its three
  bands a session each in a first try, which moved the fit's Kvco at tt from 71.85 to 71.42
  MHz/V (the first point of a band enters its slope), and so would have moved every figure fed
  by it; the fit keeps its one session.
- The pump samples run at nice 10 (`signoff/ribspur.toml`), so that div and then the loop
  bench take the cores first; their time-out is 110 minutes.

The decks are the same, so every figure should be too. Since steps now run at once, and beside
other runs, a step's CPU is no longer the process's children's time over the step:
`spicerun.Sim.run` reaps each ngspice run with `os.wait4` and adds its own CPU to the tally of
the step whose context started it (`spicerun.in_step`, `spicerun.submit` for the workers that
a step starts). The vco bench logs its sessions' CPU in the same form, so `make cpu-report` no
longer counts it by wall time.

### Clean-clone run of commit 5a183a3

`.ci/run` in a clean clone of commit 5a183a3 (`env -i`, empty HOME, CI=true, 8 cores, nothing
else simulating), 18:09 to 20:10 UTC on 24 December 2026: exit 0, both
configurations `SIGNOFF OPEN` with only the rows of `signoff/pending` open (ribspur's spec 24 of
28 items; chargepump's pump_mismatch), and the lock check N/A there because the clone had no
`../shared` beside it (`signoff lock` in the project reads `LOCK PASS`). It took **120.8 minutes
of wall**, 822 user CPU-minutes (`/usr/bin/time -v`), so it would have run past the project
CI's 7200 s by about a minute.

| stage | from, to (UTC) | wall |
|---|---|---|
| set-up, extraction and `make test` (930 tests in 1:55; the monitor's closed-loop tests 24:55) | 18:09, 18:35 | 26.2 min |
| vco, three corners, four sessions each | 18:36, 18:40 | 4.6 min |
| div, thirty samples through the places the vco runs freed | 18:40, 18:53 | 13 min |
| model, three corners | 18:52, 19:05 | 12.2 min |
| loop, three corners (tt 36.0, ss 34.3, ff 36.3) | 19:04, 19:42 | 38 min |
| pump, five samples at nice 10: presets about 7, round one 60.2 to 60.5, round two 12.0 to 12.6 minutes | 18:36, 19:57 | 80.5 min |
| faults: lpf (model at three corners) 12.9, logic 2.2, monitor on a clean copy then patched 6 + 6 | 19:57, 20:10 | 13.1 min |

Every figure of the loop bench at tt is the one that `signoff sim` printed on the sources of
bb26d83 (above), and so is every figure of the model bench at tt; only the minutes differ. The
loop bench took 36.0 minutes in place of 47.4 (the settling run 16.8 and the ten cycles 21.4
minutes, beside the pump samples).

What the run shows:

- **The pump samples set the end of the spec checks**, 14 minutes after the loop bench: at nice
  10 their first round got little of the machine while div, model and loop ran (60 minutes for
  three runs at once), and their second round ran alone on five cores after 19:44.
- **A sample's CPU nearly doubles in a full machine.** Each sample printed 57.5 to 58.5
  CPU-minutes (`cpu_minutes`, the bench's own count of its ngspice runs), where own seed 401
  took 30.59 on a near-idle machine the same morning with the same sources. For most of the
  run 20 to 25 ngspice runs shared the eight cores (load average 18 to 21); the measurement
  below puts most of the cost on the eight cores being busy, not on the runs past eight.
- **The model bench gates the loop bench's start**: sign-off started the loop bench only as the
  model runs ended, 29 minutes after the spec checks began.
- `make test` took 26.2 minutes where it took about 18 in the run of 19b7299, with the same
  monitor decks: the machine's speed moved by that much between runs.

`make cpu-report` on this run reads pump 978.6 CPU-minutes, which is wrong: the pump runs
record `rusage all` without a CPU line, so the report takes ngspice's elapsed time, and a run at
nice 10 among twenty others spends most of its elapsed time waiting. The same holds, less, for
every run timed by its elapsed line. The other rows (minutes): div 35.6, loop 180.1, model 49.1,
vco 27.7, logic 1.6, lpf fault 26.5, monitor fault 6.2 and its clean copy 6.8, logic fault 2.1.
`Sim.run` now reads each run's own CPU when it reaps it, which the report could take in place
of the elapsed line; that is not done yet (`signoff/pending`, cpu_report_elapsed).

Not tried yet, and where the next minutes are:

- fewer ngspice runs at once would win back little. The first 120 ns of sample 1's round-one
  deck for pair 2 (the run's own header and cells, the sign-off's `.spiceinit`, `/usr/bin/time`,
  20:33 to 20:44 UTC, nothing else running) took 100.6 s of user CPU alone, 148 to 166 s
  (mean 157) as eight copies at once, and a mean of 166 s as sixteen at once. A full machine
  costs each run about half again; crowding it past its eight cores costs another 5 %. So
  the samples' doubled CPU comes mostly from sharing the machine at all, and the lever is the
  work itself;
- the pump samples at normal priority, or a lower nice, so that they do not end last;
- the model bench's path: its VCO fit (one session of 17 points, about 4 minutes) comes before
  its pump gain run (about 6), and neither can start the other's work early without moving
  the fit's figures (see the split sessions above).


## Clean-clone run of commit ccd01d3

`.ci/run` on a clean clone (env -i, empty HOME, CI=true, 8 cores, 00:13 to 01:56 UTC on
25 December 2026, nothing else simulating), with the same benches as 5a183a3: exit 0, both
configurations OPEN on pending rows only, 102.6 minutes of wall and 697 user CPU-minutes.
`make test` passed 938 tests, and the monitor's closed-loop tests passed 22 with 5 listed
misses in 17.6 minutes. `make cpu-report` read div 33.7, loop 152.3, model 35.5, vco 24.8 and
logic 2.0 CPU-minutes; lpf fault 27.8, monitor fault 6.2, logic fault 2.8, fault checks on a clean copy 7.7. The pump
samples counted 50.0 to 50.7 CPU-minutes each (252 in all); the report's 823.3 for them is
the known miscount (`cpu_report_elapsed`). The machine ran the benches faster than in the
run of 5a183a3, so the 18 minutes less are mostly the machine's.
