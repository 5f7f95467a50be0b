# Pump bench: the 100 MHz spur before and after trim

The pump bench (`benches/pump.py`, bench `pump` in `signoff/ribspur.toml`) holds the
specification's spur row: the 100 MHz reference spur after trim, under mismatch, at ss, with
the VCO's gain. It runs `ribspur_loop` on transistors (bias, both lines, the DLL detector, the
eight phase buffers, the four PFDs with the lock sampler, the monitor, `cp4`, `lpf` and the
loop's `cw_*` wire loads), the tap buffers with the logic's flops on their pins, and the clock
side's mirror inputs and varactor wells as loads. A behavioural VCO and divide-by-32, a bench
aid that the loop bench's settling run uses too, close the loop. Its Kvco and its vctrl at
3.2 GHz come from a short VCO run of the same corner and sample (`fit.vco_bands`), so the
spur is read with the sample's own gain.

## How a sample runs

Every transistor run of a sample is one deck. Only its sources differ: the monitor's pair
select, the trim codes and the monitor's controls. The kit draws mismatch in instance order,
so all runs hold one die, and the trim and the spur are taken on it.

- Each run starts near lock: vctrl and the filter at the VCO's 3.2 GHz point, vdl at the
  DLL's lock point, fb in step with ref. The PFDs leave reset half a period after their first
  master edge.
- The monitor is held in reset for TRIM_SETTLE_CYCLES and ten warm-up cycles, then makes two
  trim passes as seq makes them (16 cycles of integration, swap half way, the strobe), the
  controls retimed by kit flops on the control tap. The second pass's codes are set as the
  first strobe falls, and rst is held for TRIM_SETTLE_CYCLES before it.
- Round one: one run for each of pairs 2, 3 and 4, the three at once, with every code at 16
  in the first pass and the pair's own phase (1, 3 or 4) one code up in the second. Each
  pair's vmon - vmb at the strobe gives a line in the code, and the code is where seq's
  successive approximation ends on that line. Phase 4's pair also moves with phase 3's
  code, by the inverse of what a code of phase 3 reads on pair 3.
- Round two: a run with the codes found, and pair 2's phase one code up (one down at code 31)
  in the second pass. The code is confirmed when the monitor's sign turns between the two
  passes, the end point that the SAR reaches on a monotonic monitor. A code at 31, or at 0
  with the wrong sign, is reported as railed. Sign-off runs confirm pair 2 alone, whose run
  also gives the spur after trim; `--confirm-all` (as `make pump` runs it) adds a run each for
  pairs 3 and 4. `trim_checked_pairs` says how many were confirmed or not, and `trim_railed`
  judges only those.
- The spur before trim is read over the first pass of round one's pair-2 run (all codes 16),
  and after trim over the first pass of round two's pair-2 run, 16 whole reference cycles
  each. V100 is fitted on vctrl by least squares together with a quadratic trend and the
  first 20 harmonics (`benches/spur.py`), and the spur is 20 log10(Kvco V100 / (2 fref)).

The RTL's SAR itself stays in the logic bench: its 15 passes would cost 50 to 70 minutes of
CPU a sample.

The bench prints the spur after trim (`spur100_dbc`) and before (`spur100_before_dbc`), V100
and V400, the static error after and before trim (the mean of the four PFDs' f_k - r_k at the
taps), the four codes and their steps from 16, each pair's skew at the PFDs' outputs before
and after trim, the monitor's readings, whether every pair was confirmed and whether a code
railed, and `die_skew_spread_ps`, the largest spread of a PFD's skew over the three runs of
round one, which hold one die in one state through their first pass.

## Own seed 401 at ss

`benches/pump.py --corner ss --seed 401` (schematic, commit 90c7ba3 with the sign read fixed,
20 ps steps):

| figure | before trim | after trim |
|---|---|---|
| spur (dBc) | -63.34 | -68.51 |
| V100, V400 (mV) | 1.906, 1.104 | 1.051, 1.101 |
| static error (ps) | 35.36 | 37.78 |
| pair skews at the PFDs, pairs 2, 3, 4 (ps) | -21.5, -65.8, -20.0 | 52.1, -84.9, 36.5 |
| codes 1, 2, 3, 4 | 16, 16, 16, 16 | 12, 16, 15, 18 |

All three codes were confirmed. The spur fell by 5.2 dB, but two of the three pair skews at
the PFDs grew: the monitor read -19.3 mV on pair 2 at code 16, about 71 ps at its gain of
0.27 mV/ps, where the PFDs' pulses read -21.5 ps. This is the monitor's offset under mismatch
(70.6 ps sigma on its own draws at ss, `docs/notes/monitor-deck.md`), which the trim converges
on. The round's three runs read the same PFD skews within 0.09 ps.

A run of round one at ss takes 212 s of ngspice's analysis time on this machine (519 ns,
27,074 steps), the VCO fit 42 s. The bench prints the CPU of all its ngspice runs
(`cpu_minutes`): 21.41 minutes for seed 401 on a near-idle machine (`make pump SEED=401`,
which also drew `docs/plots/pump_spur.png`), over the 20 that the plan gives a sample.

Own seed 402 (the same command with `--seed 402` on commit f757276, schematic) read
-61.77 dBc before trim and -76.90 dBc after, codes 4, 16, 12 and 22, with one code of three
confirmed (the other two miss by a code or two), in 22.5 CPU-minutes beside two other ngspice
runs. Its pair skews at the PFDs grew from -125.0, 3.0 and -65.4 ps to 97.5, -69.3 and
112.4 ps while the spur fell by 15 dB: the spur follows the four phases' 100 MHz pattern, not
the pairs' sizes.

## Solver and confirmation in sign-off

The clean-clone CI of commit 13bb9cf ran past its two hours: every pump sample was stopped at
its 60 minutes, with its first round done. On that day the machine ran this bench at about a
third of the speed recorded above. Own seed 401 at ss, near-idle machine, 24 December 2026
(`benches/pump.py --corner ss --seed 401`):

| bench | CPU minutes | wall minutes | figures |
|---|---|---|---|
| sources of commit 13bb9cf: default solver, three runs in round two | 68.54 | 24.9 | as in the table above |
| KLU, pair 2 alone in round two | 30.59 | 15.7 | the same to the last printed digit but `trim_confirmed_pairs` (1 of 1) |

Every closed-loop transient (`loop.transient`: the pump bench, the loop bench's decks and the
monitor in the closed loop) now selects KLU. The round-one runs took 7.6 minutes of wall in
place of 11.1, and round two 5.9 in place of 12.1. The loop bench at tt with KLU
(`signoff sim signoff/ribspur.toml loop --corner tt` on the sources before the commit that
sets KLU, with KLU added) read the same figures as the CI run of 13bb9cf but
`step_error_pct` 13.40 against 13.42 and `cycles_bw_mhz` 3.784 against 3.783.

## Step and warm-up

- 40 ps steps (seed 401, the same commit): 141 s a run in place of 212, but the static error
  moved by 1.5 ps, the monitor's readings by up to 0.9 mV and code 1 from 12 to 13. We kept
  20 ps.
- Six warm-up cycles in place of ten: the first pass read 1.4 to 1.9 mV off the ten-cycle
  run's on every pair while the second passes agreed within 0.05 mV, so the monitor's
  reference had not settled by the first pass. We kept ten, as the monitor deck has them.

## Floor

`benches/pump.py --corner ss --floor` runs pair 2 with every code at 16 and no mismatch, at the
bench's tolerances and again at a tenth of ngspice's default tolerances (reltol, abstol,
vntol, chgtol) and half the step (schematic):

| run | spur (dBc) | V100 (uV) | PFD skews at the taps (ps) |
|---|---|---|---|
| 20 ps, default tolerances | -85.29 | 154.7 | 10.03, 9.60, 8.89, 8.50 |
| 10 ps, a tenth of the tolerances | -85.26 | 155.3 | 10.38, 10.07, 9.33, 8.91 |
| 40 ps, default tolerances | -82.67 | 209.2 | 11.66, 12.02, 11.02, 10.19 |
| 20 ps, a tenth of the tolerances | -85.28 | 154.8 | 10.30, 10.01, 9.25, 8.84 |

At 20 ps the two agree within 0.03 dB, so the floor is the circuit's, not the solver's; at
40 ps the gap is 2.6 dB, one more reason to keep 20 ps. It stands
about 5 dB above the plan's -90 dBc. The tap skews' 1.5 ps slope over the four phases would
give about -97.6 dBc, so most of the 155 uV comes from elsewhere in the nominal circuit; we
have not found where. It lies 20 dB or more below every figure that the samples report.

## Sign-off's five draws at ss

`signoff sim signoff/ribspur.toml pump --corner ss --samples 5` on commit 90c7ba3 (schematic,
five samples at once beside two other ngspice runs; a round took 24 and 17 minutes of wall
there):

| sample | Kvco (MHz/V) | spur before, after (dBc) | codes 1, 3, 4 | confirmed | pair skews at the PFDs before trim (ps) | after trim (ps) | static error before, after (ps) |
|---|---|---|---|---|---|---|---|
| 1 | 67.02 | -64.59, -65.58 | 11, 9, 13 | 2 of 3 | -147.7, 99.2, -2.5 | -56.4, -27.8, 68.1 | 23.18, 33.63 |
| 2 | 71.29 | -58.35, -62.07 | 24, 20, 28 | 3 of 3 | 121.5, 14.4, -137.1 | -20.2, 89.1, 4.1 | -11.24, -28.73 |
| 3 | 68.16 | -64.53, -60.26 | 10, 0, 10 | 0 of 3 | -130.0, 153.5, -56.2 | -17.1, -147.8, 132.0 | -1.81, 18.35 |
| 4 | 76.34 | -58.31, -61.71 | 17, 6, 5 | 0 of 3 | -40.7, 112.6, 61.8 | -59.2, -77.9, 40.0 | 3.07, 19.55 |
| 5 | 72.38 | -61.20, -63.15 | 18, 9, 6 | 2 of 3 | 21.2, 117.5, -45.7 | -16.9, -14.0, -107.6 | 14.75, 26.22 |

- ref_spur is met on every sample, the worst -60.26 dBc against -45, and so is the stretch
  row (-50). No code railed.
- The trim moves the spur by -3.7 to +4.3 dB. The pair skews before trim span 154 ps, as the
  plan expects of the lines and PFDs untrimmed, and after trim they still span 148 ps, since
  the codes follow the monitor's offset (X1).
- 7 of the 15 codes are confirmed by the sign's turn. Where one is not, the monitor's reading
  has bent away from the line through codes 16 and 17: on sample 3 pair 3 read 81.4 mV at 16
  and 4.5 mV more at 17, but -16.0 mV at code 0, about 6.1 mV a code on average. The others
  miss by one to three codes. A wider second reading, or a third round for the pairs not
  confirmed, would cost about 11 CPU-minutes a sample; we leave that to the monitor's repair,
  which should straighten the reading.
- The three runs of round one read the same PFD skews within 0.02 to 0.06 ps.

The clean-clone CI run of commit 5a183a3 (KLU, pair 2 alone confirmed, samples at nice 10,
schematic) printed the same spur before and after trim and the same codes on all five samples
as this table. Pair 2's code was confirmed on samples 2 and 5 (`trim_confirmed_pairs` 1 of
`trim_checked_pairs` 1) and not on samples 1, 3 and 4. Each sample took 57.5 to 58.5
CPU-minutes there, among 20 to 25 other ngspice runs on eight cores (`docs/notes/ci-cpu-time.md`).
