# Start-up and lock logic

The logic in `rtl/` brings the loop up from reset and watches it in lock. It is synthesisable
SystemVerilog on the 100 MHz reference, with one counter in the feedback domain and a few
flops clocked by the master taps r1 to r4. The top module is `ribspur_logic`. It holds the
sequencer `seq`, the lock detector `lockdet`, the register block `regs`, the feedback counter
`fbcount` and `tapctl`, which retimes the PFD resets and the monitor controls on the taps.
Every count is a `localparam int` in `rtl/ribspur_pkg.sv`, in reference cycles unless its
name says otherwise, and the cold-lock model reads them from there.

## Sequence

After reset the sequencer starts on its own, since CTRL comes up enabled.

| state | what happens | leaves when |
|---|---|---|
| RESET | `en` low, DLL and divider in reset, PFDs in reset, `force_vc` high | CTRL enable is set |
| BIAS | `en` high | BIAS_CYCLES have passed |
| DLL | `dll_rst` falls just after a reference edge; the divider and the feedback domain leave reset | DLL_CYCLES have passed |
| BAND | vctrl held at vsearch, pump off, PFDs in reset; 4-bit search | the band is chosen, or BAND_FAIL |
| PLL | force off, pump on, PFDs released; lock wait | four holding windows, or PLL_FAIL |
| TRIM | slave-side trims 1, 3 and 4 searched against the monitor | the third code is set |
| LOCKED | lock detector armed | loss of lock with CTRL relock set, at the loss or later (back to BAND) |
| BAND_FAIL, PLL_FAIL | pump off, vctrl held at vsearch | CTRL enable is cleared |

CTRL enable low returns every state to RESET.

### Band search

The search keeps each trial bit whose band counts fewer quarter feedback cycles than the
reference in the same window, so it ends on the highest band that stays below the target at
vsearch. Each probe waits BAND_SETTLE_CYCLES, then counts over BAND_WINDOW_CYCLES, and the
last probe counts over BAND_LAST_WINDOW_CYCLES, where one count is about 5 MHz of VCO. If
every trial bit is dropped, band 0 gets a probe of its own, and BAND_FAIL follows when it too
counts at or above the target. If the top band is kept but falls short by more than
BAND_REACH_COUNTS in the last window, it cannot reach the target either, and that is a
BAND_FAIL too.

### Force

`force_vc` raises `force` on `cp4`, whose follower drives the pump node and the integrating
node to a buffered vsearch. The filter needs time to get there from where the pump left it,
about 0.4 us at ss from 1.6 V, and the logic waits for it wherever it relies on vctrl sitting
at vsearch.

| where force rises | wait before the filter is used |
|---|---|
| RESET, held through BIAS and DLL | BIAS_CYCLES + DLL_CYCLES; the buffer runs once `en` has brought the bias up |
| LOCKED to BAND on a relock | FORCE_SETTLE_CYCLES before the first probe, then BAND_SETTLE_CYCLES a probe |
| PLL to P_RETRY on a band step | FORCE_SETTLE_CYCLES before the PFDs are released again |
| PLL_FAIL, BAND_FAIL | none, the loop stays off |

BAND_SETTLE_CYCLES covers only a band change while force already holds the filter. The
cold-lock model refuses a package in which DLL_CYCLES is shorter than FORCE_SETTLE_CYCLES.

A count is the number of feedback edges between two reference edges plus a fine part in
quarter periods, read from the four slave phases sampled at each of those edges. The
feedback rose k quarter periods ago when f_k is high and f_(k+1) low, with f4 standing in
for f0 one period back. The edge count cannot be taken from a counter gated by a level that
crosses into the feedback domain, because an edge inside the crossing delay is placed in the
window by the fine part and missed by the counter (review case S2). We therefore keep a free
running counter on the rising feedback edge and a copy of it taken on the falling edge. Each
window edge is a change of the level `mark`. Both clock phases pass it through two flops,
snapshot their own count one edge later and echo it back. The reference side reads the two
snapshots once both echoes have arrived, and the fine part chooses the copy whose clock edge
lay away from the window edge: the rising copy for fine parts 1 and 2, the falling copy for 0
and 3. This holds while the counter's clock and the slave phases' reference differ by less
than a quarter period.

### PLL

The four PFDs are held in reset through BAND and released together with pump-on. PFD k leaves
reset at r_k plus one offset, chosen from the feedback's lateness behind the reference in
quarter-period bins at the last reference edge: T/2 for bins 0 and 3, 3T/4 for bin 1 and T/4
for bin 2. The release is a chain of flops clocked by the taps in tap order, so every PFD
leaves reset at least T/4 from both its edges and takes the nearer feedback edge as its pair.
All four are out of reset RELEASE_CYCLES after the request.

The first lock window opens PULL_IN_CYCLES after the release, and windows of
LOCK_WINDOW_CYCLES then run back to back. The cumulative count, feedback minus reference in
quarter cycles, decides the rest at the end of each window.

- A window holds when `late` stayed low through it and the cumulative count is within one of
  its value at the start of the run of holding windows. LOCK_WINDOWS holding windows declare
  lock.
- A count that moves by DRIFT_COUNTS or more over DRIFT_CYCLES means a band the loop cannot
  reach. The band steps one toward the sign of that drift, force holds vctrl at vsearch for
  FORCE_SETTLE_CYCLES and the PFDs are released again.
- `late` high through a whole window while the count holds within one, in a window ahead of
  the first drift judgement, is a pairing fault, one PFD a cycle away from the others (review
  cases S1 and T2). The pump turns off, the PFDs are reset and released again by the same
  rule and the wait restarts in the same band. PAIRING_RETRIES counts these over the whole
  lock, band steps included. Once they are spent, or later in the wait, `late` held through a
  window means a band that cannot hold the phase, and it is handled like a timeout.
- PLL_TIMEOUT_CYCLES after a release with no lock, the band steps toward the drift of the last
  DRIFT_CYCLES. With no drift the band stays and the wait restarts.

Band steps and restarts count as retries. The retry after BAND_RETRIES, or a step past band 0
or 15, ends in PLL_FAIL. A pairing fault is judged only in the first windows because a PFD that
took the wrong edge at its release shows `late` from the start, while a wrong band that drifts
too slowly for the drift check shows it only once its phase has run off, and re-releasing it
would only add attempts to the cold lock.

The counts are set so that every path that the sequencer can take from the release of rst_n
to LOCKED stays within the specification's 20 us. The paths, their times at the corners and
the reasons for the counts are in `docs/notes/logic-cold-lock-paths.md`.

### Trim

Slave phase 2 is the anchor at code 16. Phase 1 is trimmed against 2 on monitor pair 2,
phase 3 against 2 on pair 3 and phase 4 against 3 on pair 4, each by a 5-bit search from the
top bit. A step sets the trial code and holds `mon_rst` for TRIM_SETTLE_CYCLES, integrates for
TRIM_INTEGRATE_CYCLES with `mon_swap` low for the first half and high for the second, strobes
the comparator and reads `mon_sign` three cycles later. The monitor's sign is high when PFD k
saw more up than PFD k-1, so for phase 1 a high sign keeps the bit and for phases 3 and 4 a
low sign does. A final code of 0 or 31 sets TRIM_RAIL, and the sequence goes on.

### Lock detector

`lockdet` is armed only in LOCKED. It flags a loss of lock when `late` is high in
LATE_LIMIT of the last LATE_HISTORY_CYCLES cycles, when the cumulative count moves by
DRIFT_COUNTS from its value at arming, or when the feedback handshake times out. The flag in
STATUS is sticky until CTRL clear or RESET. With CTRL relock set the sequencer goes back to
BAND; otherwise it stays in LOCKED with STATUS locked low. The sequencer keeps the loss until
it leaves LOCKED, so setting relock after the loss restarts the search as well.

A stopped feedback clock never echoes a window edge. FB_TIMEOUT_CYCLES after a window edge
with no echo the counter reports a timeout, which is a loss of lock in LOCKED, BAND_FAIL in
BAND and PLL_FAIL in PLL (review case R10).

## Ports

| port | dir | width | clock | pin of `ribspur_top` and meaning |
|---|---|---|---|---|
| ref_clk | in | 1 | | `ref`, the 100 MHz reference |
| fb | in | 1 | | `fb`, the divider output |
| r1 .. r4 | in | 1 each | | master taps after the phase buffers, clocks of the release chain and the monitor controls |
| rst_n | in | 1 | async | chip reset, low active |
| f1 .. f4 | in | 1 each | async | slave taps after the phase buffers, sampled for the fine part and the release bin |
| late | in | 1 | ref, timed | `late` from `lksamp`, changes on r2 |
| mon_sign | in | 1 | async | `mon_sign` |
| addr | in | 4 | ref | register address |
| wdata | in | 8 | ref | register write data |
| we | in | 1 | ref | register write strobe |
| rdata | out | 8 | ref | register read data, from addr without a clock |
| en | out | 1 | ref | `en`, bias on |
| pump_en | out | 1 | ref | `pump_en` |
| force_vc | out | 1 | ref | `force`, vctrl tied to vsearch |
| dll_rst | out | 1 | ref | `dll_rst` |
| div_rstb | out | 1 | ref | `div_rstb` |
| pfd_rst1 .. pfd_rst4 | out | 1 each | taps | `pfd_rst1` .. `pfd_rst4`, high holds the PFD in reset |
| band | out | 4 | ref | `b3` .. `b0` |
| trim1 .. trim4 | out | 5 each | ref | `tk_4` .. `tk_0` of slave phase buffer k; trim2 is fixed at 16 |
| mon_sel1, mon_sel0 | out | 1 each | ref | monitor pair k = 2 mon_sel1 + mon_sel0 + 1 |
| mon_rst, mon_swap, mon_strobe | out | 1 each | taps | monitor reset, chopper state, comparator strobe |

`ribspur_top` does not bring out r1 to r4 and f1 to f4 yet; the logic needs them as pins.

## Registers

| addr | name | access | bits |
|---|---|---|---|
| 0 | CTRL | read, write | 0 enable (reset 1), 1 relock (reset 1; set in LOCKED after a loss, it restarts the search), 2 clear sticky flags (write 1, reads 0) |
| 1 | STATUS | read | 3:0 state, 4 locked, 5 loss of lock (sticky), 6 TRIM_RAIL (sticky), 7 feedback timeout (sticky) |
| 2 | BAND | read | 3:0 band, 5:4 retries |
| 3 .. 6 | TRIM1 .. TRIM4 | read | 4:0 trim code of slave phase 1 .. 4 |
| 7 | MON | read | 0 sign, 2:1 pair (mon_sel), 3 swap |
| 8 .. 15 | | read | 0 |

The state codes are RESET 0, BIAS 1, DLL 2, BAND 3, PLL 4, TRIM 5, LOCKED 6, BAND_FAIL 7 and
PLL_FAIL 8. Writes to addresses other than CTRL are ignored.

## Counts

| name | value | name | value |
|---|---|---|---|
| BIAS_CYCLES | 50 | LOCK_WINDOWS | 4 |
| DLL_CYCLES | 100 | DRIFT_CYCLES | 150 |
| BAND_BITS | 4 | DRIFT_COUNTS | 2 quarter cycles |
| BAND_SETTLE_CYCLES | 8 | PLL_TIMEOUT_CYCLES | 342 |
| BAND_WINDOW_CYCLES | 64 | BAND_RETRIES | 1 |
| BAND_LAST_WINDOW_CYCLES | 160 | PAIRING_RETRIES | 1 |
| BAND_REACH_COUNTS | 8 quarter cycles | TRIM_BITS | 5 |
| RELEASE_CYCLES | 2 | TRIM_SETTLE_CYCLES | 4 |
| PULL_IN_CYCLES | 30 | TRIM_INTEGRATE_CYCLES | 16 |
| LOCK_WINDOW_CYCLES | 75 | FB_TIMEOUT_CYCLES | 150 |
| LATE_HISTORY_CYCLES | 8 | LATE_LIMIT | 2 |
| FORCE_SETTLE_CYCLES | 50 | | |

Some cycles have no name. Each count is read 6 or 7 cycles after its window closes,
depending on the feedback's phase, after one more cycle to start it. Each trim step spends
4 more cycles on the strobe and the sign read, and the PFDs sit in reset for
RELEASE_CYCLES + 2 cycles before each release.

## Resets and clock-domain crossings

Every reset asserts asynchronously and is released by two flops in its own domain. The
feedback domain is released only after BIAS, by `fb_enable` from the sequencer, so its flops
are held while the feedback clock may not run. Its falling-edge flops share the release,
which comes half a feedback period before their first edge.

### Reset release at the taps

The flops in `tapctl` are clocked by r1 to r4 and reset by the reference domain's `ref_rst_n`,
which `rstsync` releases on a reference edge. The taps follow the reference by the master
line's delay, and r4 lands within about 50 ps of a reference edge, so the release can fall on
either side of an r4 edge. No synchroniser is placed there, and the release is not timed, for
the following reason:

- at the release every tap-clocked flop's D equals its reset value. The release chain's first
  stage takes `release_pfd`, which the sequencer holds low from reset until the PLL state, and
  each later stage takes a stage still in reset. The monitor flops take `mon_rst`, `mon_swap`
  and `mon_strobe`, which the sequencer resets to 1, 0 and 0, the monitor flops' own reset
  value.
- these inputs stay at those values for BIAS_CYCLES and more after the release, since the
  sequencer leaves RESET on the first edge after it and changes none of them before the PLL
  or TRIM state.

A tap edge just before the release leaves the flop in reset, and one just after it loads the
value it already holds, so both orders give the same state. The reset test checks both
conditions at the release of `ref_rst_n` and a reference period later. The flow's constraints
set a false path from `ref_rst_n`'s release to the tap-clocked flops with this argument as its
reason. The argument fails if a tap-clocked flop gets a reset value that the sequencer does
not drive at its D in RESET, or a D that changes within a cycle of the release.

| from | to | signal | scheme |
|---|---|---|---|
| pin rst_n | ref | reset | asynchronous assert, two-flop release (`rstsync`) |
| ref `fb_enable` | fb | feedback-domain reset | asynchronous assert, two-flop release on fb |
| ref `mark` | fb rising | window edge | level, two flops (`rise_mark`) |
| ref `mark` | fb falling | window edge | level, two flops on the falling edge (`fall_mark`) |
| fb `rise_mark`, `fall_mark` | ref | echo of the window edge | two flops each (`u_ack`) |
| fb `rise_snap`, `fall_snap` | ref | edge counts at the window edge | held until the next window edge, read after both echoes; no synchroniser |
| f1 .. f4 | ref | fine part, release bin | two flops each (`u_slave`) |
| late | ref | lock sampler | one flop; timed, `late` changes on r2, half a period from the reference edge |
| mon_sign | ref | monitor sign | two flops, read three cycles after the strobe |
| ref `release_pfd` | r1 | start of the release chain | timed, r1 follows the reference edge by T/4 |
| ref `mon_rst`, `mon_swap`, `mon_strobe` | r1 | monitor controls | timed as above |
| ref `offset`, `mon_sel1` | tap-clocked outputs | output selects | static while the selected stages change |
| taps r_k | r_(k+1) | release chain, monitor retiming | timed, T/4 |
| fb rising | fb falling | counter copy | timed, half a feedback period |
| ref | taps | reset | asynchronous assert; release untimed, every D at its reset value (above) |

The register interface is synchronous to `ref_clk`.

## Synthesis front end

The RTL is read by Yosys through `read_slang`, which is built into the Yosys on this machine,
so no plug-in is loaded (`yosys -p "read_slang rtl/*.sv; synth -top ribspur_logic"`). Yosys's
own `read_verilog -sv` cannot serve, because it stops at the package imports in the module
headers (`module seq import ribspur_pkg::*; (`) with a syntax error. The flow script must read
the RTL the same way.

## Testbench

`benches/logic.py` builds the RTL in Icarus Verilog 13 and runs each case in
`tests/logic/cases.py` as its own cocotb 2.1 simulation, then the reset test. It prints
`cases`, `failures` and `reset_unknowns`. A case fails by raising the harness's CheckFailed
with the list of its failed checks, and any other exception, a missing or unreadable results
file or a missing tool stops the bench with a non-zero exit.

The cases close the logic's loops around `model/plant.py`, a cycle-by-cycle model of the
analog side. It turns band, pump-on, force, the PFD releases and the trim codes into the
feedback clock and the slave phases (edges placed to the picosecond), `late` as `lksamp`
makes it, and the monitor's sign.

- VCO frequency against vctrl and band comes from `tests/cases/vco_tt.csv`, `vco_ss.csv` and
  `vco_ff.csv`, written by `benches/vco.py --cases` from the `vco` bench's band curves
  (schematic, 16 bands by 5 points from 0.4 to 1.4 V), straight beyond the ends. The tt and
  ss runs were made with `make vco` in the work tree. The ff run was made on a copy of
  commit 09e2711's `spice/` and `benches/`, because `bias.spice` was changing in the work
  tree at the time; its figures match the sign-off run's ff figures in the README.
- The loop is `ZLoop` of `model/loop.py`, driven with the mean error of the four PFDs and
  the table's frequency error; the plant keeps each PFD's own skew, trim and pairing. The
  filter and pump are the README's values at tt. vctrl stops at 0.2 V and 1.6 V, an
  estimate of where the pump's current collapses.
- Force moves the filter as `cp4`'s follower does, once `en` is high: the integrating node
  slews at 3.3 V/us down to 0.15 V from vsearch and then settles with a 46 ns time constant,
  and the other two nodes follow it. Both figures are fitted at ss to the model bench's
  forced-filter runs, so that the plant settles no sooner than the transistors from 0 V or
  1.6 V. The filter starts at vsearch, and in the cold starts at 0 V.
- A PFD released less than 150 ps before an edge misses it (from the PFD release runs in
  `docs/blocks.md`), and a PFD whose error passes a period slips a cycle, as a tri-state PFD
  does.
- The phase buffers add 200 ps to both lines and the trim LSB is 15 ps. The monitor adds an
  unchopped 3 ps a cycle, which cancels only with equal halves.

The plant leaves out the DLL's own lock (the taps are T/4 apart as soon as `en` is high),
the corners of the filter and pump (the tt values serve every table) and any setup window or
metastability: a flop whose clock and data move in the same picosecond takes the old value.
The crossing-delay sweep stands in for the clock-tree and synchroniser delays that RTL
simulation does not have.

| case | what it checks |
|---|---|
| cold_tt, cold_ss, cold_ff | cold start on each corner's table with the filter discharged and untrimmed skews of 60, -45, 110 and -95 ps: LOCKED within 20 us, the expected band, no retry, releases at least 2 ns from both edges, trimmed phases within one LSB, VCO on target, STATUS |
| band_zero_probe | target half way between bands 0 and 1 at vsearch: band 0's own probe, lock in band 0 with no retry, within the bound that `cold_lock()` gives for that path on the plant's loop and table, and within 20 us |
| slow_wrong_band_timeout | the band's floor moved a quarter band step above the target after the search, a drift too slow for the check: left at the timeout, lock one band down, within that path's bound and 20 us |
| two_timeouts | as above, and the band after the step a quarter step fast as well: the second timeout ends in PLL_FAIL with BAND_RETRIES spent, within two timeouts of PLL and 20 us |
| relock_after_loss | loss of lock with CTRL relock clear is held in LOCKED; relock written later restarts the search, lock again within the path's bound from BAND and 20 us |
| target_between_bands | target half way between bands 7 and 8 at vsearch: band 7, lock, no retry |
| target_at_band | target at band 8's own frequency at vsearch: band 7 or 8, lock, no retry |
| band_count_crossing | feedback phase over a period (4 steps) by crossing delay from -2.0 to 2.4 ns (6 steps), against the slave phases' reference: every band count within 1.25 quarter cycles of the plant's own count, one band chosen (S2) |
| pairing_fault_late, pairing_fault_early | PFD 3 a cycle away at the first release, on either side: pairing fault, second release, lock in the same band with no retry (S1, T2) |
| release_sweep | feedback phase over a period (4 steps) at residuals 0, +-0.02 % and +-0.2 % with skews of +-200 ps in both patterns: releases at least T/4 - 250 ps from every edge, four PFDs on one cycle, lock with no pairing fault or retry, every lateness bin used (T3) |
| late_glitch | glitches on `late` across the capture edge in LOCKED: single ones 20 cycles apart keep lock, two within 8 cycles flag a loss (T1) |
| wrong_band_retry | VCO moved up after the search beyond its band's reach: drift found before the timeout, one band down, lock (T4) |
| pll_fail | VCO moved far beyond reach: BAND_RETRIES retries, PLL_FAIL, pump off |
| trim_rail | phase 1 400 ps late against phase 2: TRIM1 at 0, TRIM_RAIL set, LOCKED, flags cleared by CTRL |
| band_fail_low, band_fail_high | target below band 0 or above band 15 over the pump's swing: BAND_FAIL, pump off |
| fb_stop | feedback stops in LOCKED: loss of lock, new search, BAND_FAIL on the handshake timeout (R10) |
| fb_stop_timeout | feedback stops and `late` stays low: loss of lock from the handshake timeout alone (R10) |
| frequency_step | 8 MHz VCO step followed in lock; 60 MHz step is a loss of lock and a new lock in a lower band, loss flag held (R9) |
| registers | reset values, read-only and unused addresses, enable off and on from LOCKED with the window mark high |

Every case also checks the plant's filter at each band window's opening and at each release of
the force: all three nodes within 5 mV of vsearch.

The reset test `tests/logic/reset_tb.sv` runs in Icarus without cocotb. It counts output bits
that are unknown or floating with reset held and no clock, after its release on the running
reference, with the taps started, through a search with no feedback until its timeout, and
with reset asserted while running. Into the same count go the tap-clocked flops whose D is not
at its reset value when `ref_rst_n` rises and a reference period later. `rdata` is checked at all 16 addresses at each step. The
analog inputs are driven low, as the static outputs of powered analog blocks hold a level.

## Results

Run by hand with `benches/logic.py` (run folder `build/work/logic`) on the RTL and plant
model of this change, with the VCO tables of schematic runs. It was not run under
`signoff sim` for this change.

| figure | value |
|---|---|
| cases | 23 |
| failures | 2 (slow_wrong_band_timeout, two_timeouts) |
| reset_unknowns | 0 |
| cold lock from the release of rst_n, each corner's table, filter discharged | 12.69 us: BAND at 1.54 us, PLL at 5.66 us, TRIM at 9.09 us, LOCKED at 12.69 us |
| cold lock with band 0's probe | 14.44 us, against a bound of 14.50 us for that path |
| relock written after a held loss, to LOCKED | 11.61 us, against 11.67 us for that path from BAND |
| forced filter at band windows and releases, worst case | 0.02 mV from vsearch |
| worst band-count error over 96 windows of the crossing sweep | 0.52 quarter cycle |
| closest PFD release to an edge over the release sweep | 2.47 ns |
| wrong band found after pump-on | 1.93 us |
| loss of lock after the feedback stops, with `late` / with the timeout alone | 7 / 175 cycles |

The two failing cases stay in. In both, the band's VCO runs a quarter band step (about 4 MHz)
fast at the pump's low end, and the sequencer declares lock in that band with the mean PFD
error at -12.9 ns and still moving, where a timeout and a step down were meant. The lock
sampler flags a feedback edge more than T/4 late, but an early one only past 3T/4, so a
slowly gaining feedback holds four windows in lock. The lock detector catches it later. The
model finds the same (`docs/notes/logic-cold-lock-paths.md`); it needs a two-sided lock
sampler or a longer judgement, not counts.

The bench catches the slips we tried on copies of the RTL. With FORCE_SETTLE_CYCLES at 8,
the old wait, wrong_band_retry, pll_fail, relock_after_loss, fb_stop and frequency_step fail
their forced-filter check: the filter is up to 186 mV from vsearch at a relock's first probe
and 80 mV at the release after a band step. With the release offset for
lateness bin 1 taken as T/4 (`tests/faults/logic_release_offset.patch`), release_sweep sees
releases 120 ps from an edge and PFDs on different cycles. With the count taken from the
rising-edge counter alone, band_count_crossing sees counts a whole feedback cycle off and a
different band.

The RTL passes `yosys -p "read_slang rtl/*.sv; synth -top ribspur_logic"` with no error and
no warning from slang (2239 cells, 355 flops, log in `build/work/logic/yosys.log`).
The OpenROAD flow, timing of the crossings marked timed and the crossings check of the flow
are not run yet.

## Bring-up failures

- The first lock wait opened its windows at the release and judged drift only from the
  second window on, to keep the pull-in out. It found the wrong band of wrong_band_retry
  3.13 us after pump-on, and by our count a cold lock with one retry came out over 20 us.
  The first window now opens PULL_IN_CYCLES after the release, and drift is judged over the
  last DRIFT_CYCLES at the end of every window from the second on.
- The timeout first stepped the band toward the sign of the whole count since the release,
  which includes the pull-in's own phase change. In wrong_band_retry the loop was still
  settling in the right band, near the pump's low end, and was sent back to the wrong one.
  The band now follows the drift of the last DRIFT_CYCLES and stays when there is none.
- STATUS locked was LOCKED without the loss flag, so after a relock it stayed low while the
  flag was held. It now follows the detector's armed state.
- The plant first stopped vctrl at the ends of the VCO table, 0.4 and 1.4 V, which bound the
  pump's linear range rather than its swing. A pull-in from half a period then rode the
  0.4 V stop for over a microsecond, the drift check read it as a wrong band and good bands
  failed the release sweep. The plant now extends the table straight to 0.2 and 1.6 V. The
  logic still relies on the pull-in settling within PULL_IN_CYCLES and the first windows, so
  a pump that slews much slower than the plant at its ends would need a longer wait.
