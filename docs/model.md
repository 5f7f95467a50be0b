# Loop model

The loop model is a sampled model of the PLL at the reference rate, fitted at each corner to
block simulations of that corner. It gives the closed-loop bandwidth and peaking (the jitter
transfer), the response to a phase step, and the cold lock time through the logic's own
counts. The code is `model/loop.py` (the loop) and `model/coldlock.py` (the start-up
sequence); `benches/fit.py` measures the blocks, and the model bench (`benches/loop.py
model`) runs it and prints the figures.

## The sampled loop

We keep four states between compares, all as deviations from lock: the pump node `v_in`,
the series capacitor `v_c`, vctrl `v_out` and the feedback edge's lateness `y` (s).

    C1' dv_in/dt  = i - (v_in - v_c)/R - (v_in - v_out)/R2      C1' = C1 + C_pump
    C   dv_c/dt   = (v_in - v_c)/R
    C2' dv_out/dt = (v_in - v_out)/R2                          C2' = C2 + C_vco
        dy/dt     = -(Kvco v_out + f_error)/(N fref)

C_pump (the pump's idle drains and `cw_cp_out`) and C_vco (the varactor wells and
`cw_vctrl`) come from the corner's own AC run at the lock point (`fit.filter_loads`): 0.56 and
0.59 pF at tt, 1.22 and 0.49 pF at ss, 0.48 and 0.73 pF at ff (hand runs on the presets of the
clean-clone CI run of 6e72dc4). The model imports nothing from `benches/`.

- The feedback edge samples `y` once a reference period.
- Both delay lines sit on the DLL's vdl, so PFD k gets the reference at k D/4 and the
  feedback at k D/4 + y, with D the line's delay at lock. All four PFDs see the same error.
- PFD k drives a pulse of Icp/4 between its two edges, so the four charges land D/4 apart
  and the charges of the last taps may fall in the next period.
- In the time-domain loop (`ZLoop`, the phase step and the cold lock) the pulse's current
  is a quarter of the pump's up or dn current at the pump node's voltage, read from the
  pump's output curve (`cp.pump_sweep`, every 20 mV from rail to rail, scaled by one factor
  so that the mean of up and dn at the lock point is Icp) and held for at most 20 ps at a
  time. Past a rail the pump pushes no further out. The jitter transfer uses Icp.
- The network is linear and its modes are real, so the state is carried exactly from one
  pulse edge to the next (the matrix exponential, in closed form per mode).
- The pulse width is held at one period at most. An error beyond a period would slip a cycle
  in a real PFD; the model keeps pumping the same way.

For the jitter transfer the same equations are linearised: a change of `y` moves each PFD's
feedback edge, which adds Icp/4 of charge per second of error at that edge. The linear loop
is built with python-control: the plant is a continuous `ss`, `sample_system` gives its
transition over a period and, impulse-invariant, each charge's path from its tap to the next
compare; the four paths and the errors still pending form the open loop from the PFD error
to `y`, and `feedback` closes it. Its transfer from reference to feedback phase at
z = exp(j 2 pi f T) is the jitter transfer, read with `frequency_response`. The bandwidth is
the -3 dB frequency above the peak and the peaking is the largest gain, each refined on
z = exp(j 2 pi f T) (`control.bandwidth` refines a discrete system at z = j w). The closed
loop must have every pole inside the unit circle, or the model refuses the parameters.
`linear_errors` runs the linear loop from a state with `forced_response`.

Each PFD's charge lands at its tap's time after the compare: k D/4 by default, or the four
times a transistor run measured (`LoopParams.taps`).

`step_response` gives the PFD error at each compare after a phase step, with the series
capacitor preset below the lock voltage as the loop bench does. `best_offset` finds the
preset that settles a step to 50 ps soonest; the loop bench presets its settling run with it, from
the corner's own loop with the pump curve.

## Checks with known answers

`tests/test_model.py` holds the known answers:

- R and C alone, poles and delay far above the loop, sampled at 10 GHz: bandwidth within
  0.3 % and peaking within 0.01 dB of the closed-form type-II second-order loop, also with
  Icp doubled.
- The discrete filter against its continuous impedance within 0.3 % up to 100 kHz; the
  filter with both resistors near zero against the accumulator T/(C (z - 1)) exactly.
- One cycle adds Icp e of charge, with the sign of the error; a charge of the last tap of a
  12 ns line lands in the next period.
- The pulse loop (`ZLoop`) against the python-control loop for a 10 ps step, within 0.5 %
  of the step at every compare; the bandwidth and peaking of the python-control loop equal
  the hand-written loop's they replaced to 1e-12 (compared once by hand, not a test) at the
  tt, ss and ff figures of the
  clean-clone CI run of 6e72dc4.
- Steps of either sign settle to zero; a preset of C removes the slow tail.
- Parameters that are zero, negative, not finite or not numbers are refused, as is an
  unstable loop.

## Block figures

`benches/fit.py` measures every figure at the corner through the `Sim` of
`benches/spicerun.py`, one ngspice run at a time, for the model bench. Each step's CPU time is in `fit.log` in
the run folder.

| figure | run | function |
|---|---|---|
| band, lock vctrl, Kvco | VCO with bias and divider load, band ends and three bands by 5 vctrl points | `vco_bands` (`vco.sweep` on the band ends, then on the three bands) |
| band step at vsearch | the same curves, largest step between neighbours | `band_step` |
| vsearch | `bias` operating point | `search_voltage` |
| Icp | one `bias` feeding one `cp4` behind four PFDs with their loads, out held at the lock vctrl; charge a cycle against a common skew of the slave taps | `pump_gain.measure_gain` |
| Icp DC, pump curve | `cp4` DC at the lock vctrl, mean of up and dn; DC sweep over out | `cp.pump_current`, `cp.pump_sweep` |
| R, C, C1, R2, C2 | `lpf` AC, 1 kHz to 1 GHz, fitted to the network | `filter_values` |
| C_pump, C_vco | idle `cp4` output and VCO control input on AC sources at the lock vctrl, 1 MHz, plus the wire loads | `filter_loads` |
| DLL lock time, line delay D, vdl, lock offset | DLL closed on the master line from rst, 1 us | `dll_lock` (`dll.lock_run`), `dll.lock_offset` |
| line gain | master line at vdl +-20 mV | `line_gain` (`dll.line_delays`) |

### Pump current

The model's Icp is the charge that the pump delivers in a reference cycle per second of phase
error, the gain that the loop sees. One deck holds the bias block feeding `cp4`, the four PFDs
as the loop wires them, the monitor and `lksamp` on the PFD outputs and the wire loads that
`ribspur_loop` puts on the taps and PFD outputs. The master taps r1 to r4 come from sources
through 200 ohm with 40 ps edges, T/4 apart, and the slave taps f1 to f4 follow them by a
common skew. A source holds out at the corner's lock vctrl, and the charge into out is read
over whole cycles.

- The skew steps through -5, +20, -20, 0 and +5 ps in one transient, so every skew sees the
  same devices and the same mismatch draw. That order cancels a drift of the charge that is
  linear in time.
- The first 16 cycles at zero skew are dropped. The operating point leaves `cp4`'s decoupled
  bias gates where no event has kicked them, and they settle with a time constant of three
  cycles at tt and six at ss. One cycle after each change of skew is dropped too.
- Icp is the slope of a line through the five charges, and the charge at zero skew is the
  static offset. A slope that is not positive fails, since a late feedback edge must charge
  the filter.
- The DC curve is scaled to Icp at the lock point, keeping its shape, for `ZLoop` and the
  swing ends. The bench prints the gain as `icp_ua`, the DC current of the four branches as
  `icp_dc_ua` and the offset as `pump_offset_fc`.

The gain and the DC current agree within 0.7 % at every corner. Most of an event's charge
flows after its pulse, but that tail is the same at every skew and goes into the offset. The
extra width that a skew adds runs at the branch's full current.

Model bench, `signoff sim signoff/ribspur.toml model --corner tt,ss,ff -j 2`, schematic, no
mismatch. "Before" is commit ea15ff8 (Icp the DC current), "after" commit 2d11e75:

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| icp_ua | 999.6 | 1005 | 794.2 | 800.0 | 1255 | 1256 |
| icp_dc_ua | | 999.6 | | 794.2 | | 1255 |
| pump_offset_fc | | -0.379 | | -4.452 | | -0.643 |
| bw_mhz | 3.713 | 3.735 | 3.494 | 3.522 | 3.893 | 3.897 |
| peaking_db | 0.9478 | 0.9448 | 0.8439 | 0.8409 | 1.169 | 1.169 |
| cold_lock_us | 19.22 | 19.22 | 19.22 | 19.22 | 19.22 | 19.22 |
| slope from 0 to -20 ps, 0 to +20 ps (uA) | | 1019, 990 | | 808, 782 | | 1268, 1243 |
| ngspice CPU of the gain run (s) | | 79 | | 83 | | 79 |

The gain run is now the model bench's longest block run. At tt it took the bench's ngspice
CPU from 114 to 200 s, against 49 s for the VCO bands and 53 s for the DLL lock run. Its
accuracy and a hand run with the filter on out are in `docs/notes/model-pump-gain.md`.

The DLL settles within 20 ps of one period (`docs/notes/dll-detector-offset.md`); the bench
prints that offset as `dll_offset_ps`, |D - T|, for the row `dll_offset`. The slave line
shares its vdl, so D is the DLL's own settled delay, and vdl is its mean over each of the last
cycles. Lock is counted from rst until the delay stays within 10 ps of where it settles.

## Cold lock

The cold lock follows `rtl/seq.sv` cycle by cycle, from the release of rst_n to LOCKED, with
the counts of `rtl/ribspur_pkg.sv`; the cycles that the package does not name are constants
in `model/coldlock.py`, each with the state that spends it. The figure is the worst path that
the sequencer can take, not one schedule:

- a right band, with and without band 0's probe, locking at the slowest of 45 starts that the
  band search can leave (9 phases by 5 frequencies), counted to the later of the lock's
  declaration and the error settling within 50 ps
- every sequence of steps that the counts allow: a pairing re-release, then a band step by a
  drift at its first judgement, by `late` held, or by the timeout, then the right-band lock
- wrong bands followed through a mirror of the sequencer on the corner's VCO band curves, with
  the pump's swing ends where its output curve falls to half of Icp

Paths that end in PLL_FAIL, and wrong bands declared locked that never settle, bound no path;
they are printed as `wrong_band_failed` and `wrong_band_unsettled` and stand in
`signoff/pending`. `docs/notes/logic-cold-lock-paths.md` gives every path, its cycles and the
counts changed for it (DLL_CYCLES 100, PLL_TIMEOUT_CYCLES 342, BAND_RETRIES 1,
PAIRING_RETRIES 1 over the whole lock). A band step's P_RETRY waits FORCE_SETTLE_CYCLES (50)
for the forced filter. The worst path, a pairing re-release and a timeout step with band 0
probed, is 1964 cycles (19.64 us) at every corner, 1922 with the earlier 8-cycle P_RETRY.

## Figures

Model, fitted to schematic block runs with the earlier `rtl/ribspur_pkg.sv`
(LOCK_WINDOW_CYCLES 75, PLL_TIMEOUT_CYCLES 500), the pump's output curve and the lpf budget's
loads on the filter (the README gives the figures of the present model). Each corner is one run of `signoff sim signoff/ribspur.toml model --corner CORNER`
(the model bench, `benches/loop.py model`); the clean-clone CI run of commit e959e52 printed
the same bandwidth, peaking and cold lock.

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| bw_mhz | 3 to 5 | 3.763 | 3.476 | 3.854 |
| peaking_db | at most 2 | 1.023 | 0.869 | 1.257 |
| cold_lock_us | at most 20 | 15.69 | 15.69 | 15.69 |
| PLL lock wait from pump on, slowest start (us) | | 3.37 | 3.37 | 3.37 |
| within 50 ps, that start (us) | | 1.66 | 2.19 | 1.27 |
| starts that trip the drift check, of 45 | | 0 | 0 | 0 |
| Icp (uA) | | 999.6 | 794.2 | 1255 |
| Kvco (MHz/V) | | 71.42 | 69.99 | 69.70 |
| R (kohm), C (pF) | | 6.590, 80.00 | 7.865, 89.76 | 5.520, 70.75 |
| C1, C2 (pF), R2 (kohm) | | 0.354, 0.704, 2.489 | 0.400, 0.793, 2.966 | 0.310, 0.620, 2.087 |
| line delay D (ns) | | 9.842 | 9.768 | 9.900 |
| line gain (ns/V) | | -35.2 | -18.8 | -52.0 |
| DLL lock (us) | | 0.340 | 0.670 | 0.190 |
| band step at vsearch (MHz) | | 18.1 | 21.8 | 15.0 |
| ngspice CPU (s) | | 226 | 227 | 259 |

The cold lock is the same at every corner because
the slowest start locks at the fourth window at each, and every other step is a fixed count.
The bandwidth rows hold at every corner with at least 0.47 MHz to spare and the
peaking with 0.74 dB, so the filter and pump need no change for them.

## Fault

`tests/faults/lpf_series_r_halved.patch` draws both segments of the series resistor at half
length; sign-off applies it to a copy and runs the model bench, which must then fail
bandwidth_low. In an earlier run on a patched copy (before the pump curve, at tt only, with
the block fit then run as `benches/fit.py`), the fit gave R = 3.573 kohm (the segments' end
resistance keeps it above half), bw_mhz = 2.015 and peaking_db = 2.34, so both
bandwidth_low and peaking fail.

## What was run and what was not

Run: the tests above, and the model bench at tt, ss and ff on the schematic blocks.
Not run or not modelled:

- Line mismatch, and the phase buffers' and PFDs' own delay in the loop delay (a few hundred
  ps against D).
- The comparison with the transistor loop's phase step, which belongs to the loop bench.
- A DLL slower than the 1 us lock run fails the bench, though its window is 2 us.
- The jitter row has no model yet.

## Agreement with the transistor runs

The loop bench holds the model to both of its runs (`model/agreement.py`): the model starts
from the run's own state and charge times, a gain and a damping factor are fitted to the
run's errors and to the model's, and the figure is the largest of the fitted bandwidths' gap,
the fitted dampings' gap and the largest error gap over the whole run, each as a share. The
ten cycles fit the gain alone. The measure, its known answers and the figures it gives are in
`docs/notes/model-agreement-measure.md`.
