# Loop model

The loop model is a sampled model of the PLL at the reference rate, fitted at each corner to
block simulations of that corner. It gives the closed-loop bandwidth and peaking (the jitter
transfer), the response to a phase step, and the cold lock time through the logic's own
counts. The code is `model/loop.py` (the loop) and `model/coldlock.py` (the start-up
sequence), and `benches/fit.py` measures the blocks and prints the figures.

## The sampled loop

We keep four states between compares, all as deviations from lock: the pump node `v_in`,
the series capacitor `v_c`, vctrl `v_out` and the feedback edge's lateness `y` (s).

    C1' dv_in/dt  = i - (v_in - v_c)/R - (v_in - v_out)/R2      C1' = C1 + C_pump
    C   dv_c/dt   = (v_in - v_c)/R
    C2' dv_out/dt = (v_in - v_out)/R2                          C2' = C2 + C_vco
        dy/dt     = -(Kvco v_out + f_error)/(N fref)

C_pump (1.27 pF, the pump's idle drains and `cw_cp_out`) and C_vco (0.63 pF, the varactor
wells and `cw_vctrl`) are the tt values of `benches/behavioural/lpf_budget.py`.

- The feedback edge samples `y` once a reference period.
- Both delay lines sit on the DLL's vdl, so PFD k gets the reference at k D/4 and the
  feedback at k D/4 + y, with D the line's delay at lock. All four PFDs see the same error.
- PFD k drives a pulse of Icp/4 between its two edges, so the four charges land D/4 apart
  and the charges of the last taps may fall in the next period.
- The network is linear and its modes are real, so the state is carried exactly from one
  pulse edge to the next (the matrix exponential, in closed form per mode).
- The pulse width is held at one period at most. An error beyond a period would slip a cycle
  in a real PFD; the model keeps pumping the same way.

For the jitter transfer the same equations are linearised: a change of `y` moves each PFD's
feedback edge, which adds Icp/4 of charge per second of error at that edge. This gives a
state-space loop at fref, whose transfer from reference to feedback phase at
z = exp(j 2 pi f T) is the jitter transfer. The bandwidth is the -3 dB frequency above the
peak, and the peaking is the largest gain. The closed loop must have every pole inside the
unit circle, or the model refuses the parameters.

`step_response` gives the PFD error at each compare after a phase step, with the series
capacitor preset below the lock voltage as the loop bench does. `best_offset` finds the
preset that settles a step to 50 ps soonest.

## Checks with known answers

`tests/test_model.py` holds the known answers:

- R and C alone, poles and delay far above the loop, sampled at 10 GHz: bandwidth within
  0.3 % and peaking within 0.01 dB of the closed-form type-II second-order loop, also with
  Icp doubled.
- The discrete filter against its continuous impedance within 0.3 % up to 100 kHz; the
  filter with both resistors near zero against the accumulator T/(C (z - 1)) exactly.
- One cycle adds Icp e of charge, with the sign of the error; a charge of the last tap of a
  12 ns line lands in the next period.
- The exact pulse loop against the linear loop for a 10 ps step, within 0.05 ps.
- Steps of either sign settle to zero; a preset of C removes the slow tail.
- Parameters that are zero, negative, not finite or not numbers are refused, as is an
  unstable loop.

## Block figures

`benches/fit.py` measures every figure at the corner through the `Sim` of
`benches/spicerun.py`, one ngspice run at a time. Each step's CPU time is in `fit.log` in
the run folder.

| figure | run | function |
|---|---|---|
| band, lock vctrl, Kvco | VCO with bias and divider load, band ends and three bands by 5 vctrl points | `vco_bands` (the runs of `vco.preset`) |
| band step at vsearch | the same curves, largest step between neighbours | `band_step` |
| vsearch | `bias` operating point | `search_voltage` |
| Icp | `cp4` DC at the lock vctrl, mean of up and dn | `cp.pump_current` |
| R, C, C1, R2, C2 | `lpf` AC, 1 kHz to 1 GHz, fitted to the network | `filter_values` |
| DLL lock time, line delay D, vdl | DLL closed on the master line from rst, 1 us | `dll_lock` (`dll.lock_run`) |
| line gain | master line at vdl +-20 mV | `line_gain` (`dll.line_delays`) |

The DLL settles 100 to 230 ps short of one period (`docs/notes/dll-detector-offset.md`),
and the slave line shares its vdl, so D is the DLL's own settled delay. Lock is counted
from rst until the delay stays within 10 ps of where it settles.

## Cold lock

The sequence is the logic's, counted in reference cycles from `rtl/ribspur_pkg.sv`:

| step | cycles |
|---|---|
| bias | BIAS_CYCLES |
| DLL | DLL_CYCLES; the measured DLL lock must fit, or the model stops |
| band search | BAND_BITS probes of BAND_SETTLE_CYCLES plus a window, the last one BAND_LAST_WINDOW_CYCLES |
| PLL | RELEASE_CYCLES, then the lock wait from the slowest start |
| one retry | DRIFT_CYCLES, BAND_SETTLE_CYCLES back at vsearch, and the PLL step again |
| trim | 3 pairs x TRIM_BITS x (TRIM_SETTLE_CYCLES + TRIM_INTEGRATE_CYCLES) |

The band search leaves the VCO, at vsearch, anywhere from one band step plus one count of
the last window below the target to one count above it. One count is a quarter feedback
cycle in the window, N fref/(4 W) at the VCO (5 MHz at W = 160). The PFD release puts the
first compare within half a period either way. We try 9 phases by 5 frequencies and take the
slowest.

The lock wait reads the loop as the lock detector does. Windows of LOCK_WINDOW_CYCLES run
from pump on. A window is good when `late` stayed low (error above T/4 late or 3T/4 early)
and the count moved by at most one quarter cycle since the last bad window. Lock comes at
the LOCK_WINDOWS-th good window in a row, and must come within PLL_TIMEOUT_CYCLES. The
model also counts the starts whose pull-in alone trips the drift check
(`docs/notes/model-drift-pull-in.md`).

The handshakes of the feedback counter, the PFDs' hold before release and the monitor's
sign wait add a few cycles a window or a step. They are not counted.

## Figures

Model, fitted to schematic block runs of the working tree with `rtl/ribspur_pkg.sv`
(LOCK_WINDOW_CYCLES 75, PLL_TIMEOUT_CYCLES 500). Each corner is one run of
`SIGNOFF_CORNER=CORNER .venv/bin/python benches/fit.py`, run folder `build/work/fit/CORNER`.

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| bw_mhz | 3 to 5 | 3.754 | 3.469 | 3.846 |
| peaking_db | at most 2 | 1.024 | 0.870 | 1.259 |
| cold_lock_us | at most 20 | 18.46 | 18.46 | 18.46 |
| PLL lock wait, slowest start (us) | | 3.75 | 3.75 | 3.75 |
| within 50 ps, that start (us) | | 1.59 | 2.15 | 1.20 |
| starts that trip the drift check, of 45 | | 29 | 25 | 30 |
| Icp (uA) | | 999.4 | 794.0 | 1254 |
| Kvco (MHz/V) | | 71.30 | 69.87 | 69.59 |
| R (kohm), C (pF) | | 6.590, 80.00 | 7.865, 89.76 | 5.520, 70.75 |
| C1, C2 (pF), R2 (kohm) | | 0.354, 0.704, 2.489 | 0.400, 0.793, 2.966 | 0.310, 0.620, 2.087 |
| line delay D (ns) | | 9.842 | 9.768 | 9.902 |
| line gain (ns/V) | | -35.2 | -18.8 | -52.0 |
| DLL lock (us) | | 0.340 | 0.670 | 0.190 |
| band step at vsearch (MHz) | | 18.1 | 22.8 | 15.0 |
| ngspice CPU (s) | | 345 | 299 | 317 |

The cold lock is the same at every corner because the lock wait is a whole number of
windows: the slowest start loses its first window to the pull-in and locks at the end of the
fifth. The bandwidth rows hold at every corner with at least 0.47 MHz to spare and the
peaking with 0.74 dB, so the filter and pump need no change for them.

## Fault

`tests/faults/lpf_series_r_halved.patch` draws both segments of the series resistor at half
length. On a patched copy of the working tree (`build/fit_fault`, run folder
`build/fit_fault/build/work/fit/tt`), `benches/fit.py` at tt fits R = 3.573 kohm (the
segments' end resistance keeps it above half) and gives bw_mhz = 2.015 and
peaking_db = 2.34, so both bandwidth_low and peaking fail. Only tt was run with the fault.

## What was run and what was not

Run: the tests above, and `benches/fit.py` at tt, ss and ff on the schematic blocks.
Not run or not modelled:

- The pump's compliance. The model's vctrl moves without limit, and a start 5 ns off swings
  it far beyond the rails for a few cycles; the transistor loop will be slower there.
- Line mismatch, and the phase buffers' and PFDs' own delay in the loop delay (a few hundred
  ps against D).
- The comparison with the transistor loop's phase step, which belongs to the loop bench.
- A DLL slower than the 1 us lock run fails the bench, though its window is 2 us.
- The jitter row has no model yet.
