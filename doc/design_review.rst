Design review
=============

The plan was reviewed in three rounds, each by reading only, with nothing simulated. Each
round gives the failing case of every finding, its severity, the fix, its state in the
repository and the run or test that shows the fix. A fix is fixed when every part of it
is built and shown by a run or test that exists, partly fixed when some part is, and open
when none is. For what is not shown yet, the row names the bench or test that will show it
and, in parentheses, the name under which it stands in ``signoff/pending``.

Review of plan rev 1
--------------------

Three reviewers each hunted one kind of failure across the whole plan: ordinary operation,
limits and mode changes, and the budgets. The bandwidth figures of R1 were checked by
evaluating the loop's transfer function numerically. The DLL's first lock was worked
through and found sound (its reset is released just after a reference edge, so the
detector takes the right edge first).

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 23 8 30

   * - id
     - failing case
     - severity
     - fix
     - state
     - shown by
   * - R1
     - A 3.9 MHz crossover was taken for the -3 dB bandwidth. With the zero at fc/4,
       C/C1 = 12, the ripple pole at 5 fc and 11 ns of loop delay, the margin is about
       37 degrees, the peaking about 4 dB and f3dB about 7.6 MHz at tt.
     - high
     - Crossover near 2.1 MHz, zero at fc/8, C/C1 at least 50 and the ripple pole at
       12 fc or more, for f3dB near 3.9 MHz with about 60 degrees of margin.
     - fixed
     - The model bench (``benches/loop.py model``) fits the sampled loop to the blocks at
       each corner and gives 3.76, 3.48 and 3.85 MHz with 1.02, 0.87 and 1.26 dB of peaking
       at tt, ss and ff (``docs/model.md``). Known-answer tests in ``tests/test_model.py``;
       the planted fault ``tests/faults/lpf_series_r_halved.patch`` takes it to 2.0 MHz.
   * - R2
     - One feedback count in a 200-cycle window is worth 16 MHz against band steps of 26
       to 38 MHz. The search ends one band low, vctrl rails and the loop never locks.
     - high
     - A fine count from the four slave phases at the window edges, the search at vsearch
       in the low third of the range, Kvco of at least 60 MHz/V, and a PLL timeout that
       steps the band and retries.
     - fixed
     - The logic bench's cases ``cold_tt``, ``cold_ss``, ``cold_ff``,
       ``target_between_bands``, ``target_at_band`` and ``band_count_crossing`` on each
       corner's VCO table, and the model bench's cold_lock of 15.69 us with one band retry
       (``benches/logic.py``, ``docs/logic.md``, ``docs/model.md``).
   * - R3
     - The MIM spread was applied to the whole tank, which made the band steps too coarse
       and left 7 to 16 % overlap at ss.
     - high
     - Band span from the tank's own make-up, about 3.04 to 3.38 GHz at tt, with steps
       near 26 MHz.
     - fixed
     - ``benches/vco.py``: vco_low_edge, vco_high_edge and band_overlap met at tt, ss and
       ff in the clean-clone sign-off run (figures in ``README.md``).
   * - R4
     - With reference and feedback from sources, the net charge of the four branches ramps
       vctrl out of range in about 2 us, so spur and static error are undefined.
     - high
     - Close the pump bench with a behavioural VCO and divide-by-32 fitted to the VCO
       bench at the corner.
     - fixed
     - ``benches/pump.py`` closes ``ribspur_loop`` with the behavioural VCO fitted to a VCO
       run of the same corner and sample; at ss over sign-off's five draws it prints the
       spur after trim, -65.58 to -60.26 dBc, and static_error, -28.73 to 33.63 ps
       (``signoff sim`` of commit 90c7ba3, schematic, ``docs/notes/pump-bench.md``).
   * - R5
     - A pair multiplexer outside the chopper leaves 1 to 2 ps of path mismatch. With 1 ps
       of offset and 20 % of gain error, the size read on 5 ps can be 44 % off.
     - medium
     - The monitor takes all four PFDs and selects inside, the chopper acts ahead of the
       selection, and the pump current comes from a switched-capacitor reference.
     - partly fixed
     - The monitor takes all four PFDs with equal loads and selects inside. Its chopper
       sits after the selection and its current comes from a resistor
       (``docs/notes/pump-monitor.md``). ``benches/blocks/pump_monitor.sp`` gives the right
       sign for +-5 ps at tt, ss and ff, with offsets up to 1.7 ps. The monitor deck
       (``benches/monitor.py``: both lines, phase buffers, PFDs, lock samplers, pump, filter
       and monitor on transistors, controls from kit flops on ``tap_r3``) is read by
       ``tests/test_monitor_deck.py`` at tt in ``make test``: +5.29 and -4.86 ps read 5.03 and
       -4.50 ps against one trim LSB, signs right; at ss and ff (runs outside CI) sizes within
       15.4 % and every sign right, schematic, no mismatch (``docs/notes/monitor-deck.md``).
       The fault ``monitor_swap_inverted`` is caught by the gain bench at tt
       (``tests/faults/monitor_gain_check.py``: on a patched copy the gain reads -0.527 mV/ps,
       against 0.527 on the clean one). Still open: the chopper acts after the selection, and under mismatch
       at ss both signs are right on 30 % of own draws 301 to 330, the offset spreading
       70.6 ps sigma from the bus paths' switches (``monitor_draws_ss``,
       ``docs/notes/monitor-deck.md``).
   * - R6
     - The feedback tap and three dummy buffers put about 0.3 pF on each divider node
       (pole near 1.3 GHz), and the re-summed power is about 28 mW.
     - high
     - TSPC clocked from lane I with dummy loads on Q, Ib and Qb, and a power budget of
       23.6 mW.
     - partly fixed
     - The TSPC is clocked from lane I and ``tspc_dummy`` loads Q, Ib and Qb.
       ``benches/div.py`` meets quad_error over 10 mismatch samples at tt, ss and ff with
       the three-stage lane buffers (worst 1.874 deg at ss), on the sign-off draws only:
       hand-run seeds give two ss samples past 2 deg (``docs/notes/div-quad-draws.md``).
       ``benches/loop.py`` reads 22.64 mW at tt by block group, with the lane loads' own
       inverters (2.58 mW) read apart; five groups are still over the plan's split
       (``docs/notes/power-budget.md``).
   * - R7
     - 1 mW for 24 line cells gives about 1.5 ps a stage and 1.05 ps at the lane clocks
       before flicker, against 0.8 ps.
     - medium
     - Lines, buffers and PFDs at most 1.4 ps with at least 1.5 mW, pump and bias at most
       0.4 ps.
     - open
     - The model bench's jitter row with the split by source at every corner (``jitter``).
   * - R8
     - Trimming phase 4 against phase 1 carries three stage differences (3 sigma about
       220 ps), beyond the reach of an 8 ps LSB, and a code at a rail ended the sequence.
     - medium
     - Anchor on phase 2, LSB 12 to 18 ps at every corner, and a rail sets TRIM_RAIL while
       the sequence goes on.
     - partly fixed
     - ``benches/dll.py`` prints lsb_ps, 14.6 to 15.9 ps at tt, ss and ff
       (``docs/notes/dll-trim-lsb-corners.md``). The logic trims against phase 2 and the
       logic bench's case ``trim_rail`` sets TRIM_RAIL and still locks. Still to show: the
       pump bench's five ss samples with their codes (``ref_spur``).
   * - R9
     - A loop slipping by one count a short window read as locked, loss of lock was armed
       before the first lock, and the PLL state had no exit.
     - medium
     - The phase sampler ``lksamp`` and a cumulative count, loss of lock armed only in
       LOCKED, and a PLL timeout.
     - fixed
     - ``lksamp`` samples every PFD (``benches/blocks/pump_lksamp.sp`` at tt, ss and ff).
       The logic bench's cases ``frequency_step``, ``late_glitch``, ``wrong_band_retry``
       and ``pll_fail`` (``docs/logic.md``).
   * - R10
     - A stopped feedback clock hung the handshake with STATUS = LOCKED, and the feedback
       domain's flops got no reset edge before feedback ran.
     - medium
     - Asynchronous assert with a release in each domain, start and stop as levels, and a
       reference-side timeout on the handshake.
     - fixed
     - The logic bench's cases ``fb_stop`` and ``fb_stop_timeout``, and the Icarus reset
       test with no unknown output (``tests/logic/reset_tb.sv``).

Start-up review
---------------

A second round, also before any circuit existed, worked start-up sequences through the
phase detectors and the band counter.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 23 8 30

   * - id
     - failing case
     - severity
     - fix
     - state
     - shown by
   * - S1
     - The PFDs run free during the band search, where feedback is slower than the
       reference, so each one wraps. With untrimmed skew one PFD can wrap a few cycles
       after the others, and if the pump turns on in that gap it settles a whole cycle
       away. The loop then balances three PFDs at dn 2.5 ns against one at up 7.5 ns. The
       balance is stable, ``late`` (PFD 1 sampled on r2) stays low and the count holds, so
       lock is declared with a 2.5 ns static error. Runs that start near lock never show
       it.
     - high
     - Each PFD has a reset input. At pump-on the sequencer releases the four resets in
       tap order, T/4 apart, while the sampled slave phases show feedback well away from
       the reference edge. Lock needs all four PFDs to agree.
     - fixed
     - ``pfd`` has its reset and ``ribspur_top`` one reset net a PFD.
       ``benches/behavioural/pfd_wrap.py`` shows the false state and its removal by the
       tap-order release (``docs/notes/pfd-wrap.md``, ``tests/test_pfd_wrap.py``).
       ``lksamp`` flags a PFD a cycle away at tt, ss and ff (``pump_lksamp.sp``), and the
       loop bench reports wrong_cycle_pfds. The sequencer releases the four resets in tap
       order and the logic bench's cases ``pairing_fault_late``, ``pairing_fault_early`` and
       ``release_sweep`` lock with all four PFDs on one cycle (``docs/logic.md``).
   * - S2
     - The fine part of the band count is taken at the reference edge, but the whole count
       starts when a level reaches the feedback domain, later by the synchroniser and the
       clock tree. A feedback edge in that gap is counted by the fine part and missed by
       the counter, so the count is one feedback cycle (about 21 MHz at W = 150) low. A
       band 20 MHz too high is accepted, and lock then needs vctrl near 0.32 V, below the
       pump's 0.4 V limit. RTL simulation has no such delay.
     - high
     - Count on two opposite feedback phases and let the sampled slave phases choose the
       count that was stable at each window edge.
     - fixed
     - The counter counts on two opposite feedback phases (``rtl/fbcount.sv``). The logic
       bench's case ``band_count_crossing`` sweeps feedback phase over a period against
       crossing delays of -2.0 to 2.4 ns, every count within 1.25 quarter cycles
       (``docs/logic.md``).

Review of plan rev 3
--------------------

One reviewer took the rev 3 changes where they meet the rest of the design: the four lock
samplers, the PFD release rule and the measured power. By then the first loop bench had
shown S1 on transistors, with a PFD released 89 ps before its reference edge settling a
cycle away. Three points were worked through and found sound: PFD 4's sampler on r1 of the
next cycle (low at lock, and it catches the odd PFD of S1 with margin), no false ``late``
at lock (skew and reset pulse at most 0.6 ns against 2.5 ns), and pump-on with feedback
0.2 % slow, which does not slip.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 23 8 30

   * - id
     - failing case
     - severity
     - fix
     - state
     - shown by
   * - T1
     - PFD 3's sampler is clocked by r4, which the DLL places one phase-buffer delay after
       the reference edge the logic captures on. Its output changes, and the dynamic
       sampler glitches, within a few hundred picoseconds of that edge, so at some corner
       the logic reads a false ``late`` every cycle. The loop never locks, or loses lock
       in LOCKED.
     - high
     - OR the four samplers and retime them on r2 inside the analog block, half a period
       from the logic's edge, into one static ``late``.
     - fixed
     - ``lksamp`` retimes on r2 and reads every case right at tt, ss and ff, with 42 ps of
       hold margin at ff and 450 ps of setup slack at ss (``benches/blocks/pump_lksamp.sp``,
       ``docs/notes/lksamp-four-samplers.md``). The loop bench's ten cycles on the whole
       deck from lock print the time ``late`` is high (``cycles_late_high_ns``, 0 at tt,
       ss and ff), and the logic bench's case ``late_glitch`` keeps lock through single
       glitches at the capture edge (``docs/logic.md``).
   * - T2
     - With one PFD a cycle away the count holds and ``late`` stays high. The only exit is
       the band step of the 5 us timeout, which moves the phase by about 0.6 ns and cannot
       leave a 2.5 ns false balance, so the sequence ends in PLL_FAIL.
     - high
     - In PLL, ``late`` high with the count holding is a pairing fault. The pump is turned
       off, the four PFDs are reset and released again by the rule, and the lock wait
       restarts. The band steps only when the count drifts.
     - fixed
     - The logic bench's cases ``pairing_fault_late`` and ``pairing_fault_early`` lock in
       the same band with no retry (``docs/logic.md``). In the behavioural run of that
       state ``late`` is high at every r2 edge (``benches/behavioural/pfd_wrap.py``).
   * - T3
     - After the band search the feedback can have any phase. With f_k near r_k + T/2 no
       instant is half a period from both edges, and waiting for drift takes 200 to 2000
       cycles, and forever at zero residual.
     - high
     - Release PFD k at least T/4 from both r_k and f_k, at r_k plus one common offset
       chosen from the slave phases sampled in T/4 bins (+T/2 for bins 0 and 3, +3T/4 for
       bin 1, +T/4 for bin 2), by flops clocked from the taps.
     - fixed
     - The loop bench releases PFD k (T - abs(e))/2 from both edges of its first compare
       (``release_times`` in ``benches/loop.py``, ``tests/test_loop_bench.py``). The PFD
       misses only edges that come within 0.13 ns of its release at tt, ss and ff
       (``benches/blocks/pfd_release.sp``, ``docs/blocks.md``). The logic bench's
       ``release_sweep`` covers feedback phase over a period at residuals 0, +-0.02 % and
       +-0.2 % with +-200 ps of skew, releases at least T/4 - 250 ps from every edge
       (``docs/logic.md``).
   * - T4
     - A band retry waits out the whole 5 us timeout, so cold lock takes 20 us with one
       retry and 25 us with two. Four 150-cycle lock windows take 6 us, longer than the
       timeout, and ``late`` sees a dn error only above 3T/4, so short windows can call a
       0.3 % slip locked.
     - high
     - Keep the fine count in PLL (four windows of about 85 cycles), find a wrong band
       early from the count drifting instead of waiting out 5 us, and show cold lock with
       one retry.
     - fixed
     - The model bench's cold_lock of 15.69 us with one retry at tt, ss and ff, counted
       cycle for cycle as the RTL runs (``model/coldlock.py``, ``docs/model.md``), and the
       logic bench's cases ``wrong_band_retry`` and ``frequency_step``.
   * - T5
     - The lane load alone takes 1.3 mW a lane, and a buffer fast enough for quadrature
       needs about 2.3 to 2.7 mW a lane with it. The other blocks measure 9.8 mW against
       8.4 mW, so the total is 24.5 to 26.1 mW before the logic.
     - high
     - Budget again from the measured blocks, with the lanes at about 10 mW and at least
       1.5 mW found elsewhere (the CML tail at tt, the other blocks' overrun).
     - partly fixed
     - The loop bench's ten cycles read power by block group from separate supplies:
       22.80 mW at tt in the clean-clone CI run of commit 6e72dc4, with the lane and logic
       loads' own inverters (2.60 mW) read apart (README, Power by block). The lane
       buffers (10.13 mW) and the divider (5.47 mW) are still over their budget lines.

Review of the logic, model and corners
--------------------------------------

Two reviewers read the netlists, the benches, the model and the RTL after the second loop
landed (commit d5e9091). They reran the kit's varactor and MIM models over mismatch seeds,
the divider bench over 30 draws at ss, four VCO points at ff and the project's own model
from the ten-cycle run's starting state; U8 is an estimate. They found sound the
model's loop gain (an independent calculation gave its bandwidth within 0.3 % and its
peaking within 0.02 dB at tt, ss and ff), the RTL's lack of latches, initial blocks and
multiple drivers, the cocotb cases' checks, junction areas and ``mult`` on the kit MOSFETs,
and the pump's DC matching.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 23 8 30

   * - id
     - failing case
     - severity
     - fix
     - state
     - shown by
   * - U1
     - The VCO wrote ``m=N`` on its varactors and bank MIMs, so each side's array took
       one unit's mismatch draw: 247 varactor units spread 1.07 to 1.61 pF over 8 seeds
       at tt. At ss, seed 9, the tank sides swung 1.13 and 0.91 V and the divider read
       92.10 degrees from I to Q.
     - high
     - ``vm=N`` in place of ``m=N`` on the varactors, ``mult=N`` beside ``m=N`` on the
       MIMs (the combined library's MIM reads ``mult`` and has no ``mf``), and a test over
       ``spice/`` and ``benches/``; the tank refitted.
     - fixed
     - ``tests/test_multipliers.py`` (fails on the old VCO) and
       ``docs/notes/kit-passive-multipliers.md``; the VCO rows and quad_error at tt, ss and
       ff in the clean-clone CI run of commit 6e72dc4 (README).
   * - U2
     - The ten-cycle run was not started in lock: the feedback period fell from 10.0073
       to 9.988 ns as the pump started, and the deck took a 114 ps step to 71 ps in ten
       cycles at tt where the model from the same step gave 23 ps.
     - high
     - Start the tank about its running common mode, read the frequency from a pre-run
       started the same way, hold the run to a feedback period within 1 ps of 10 ns before
       the first compare, and run the model from the deck's own state; model_agreement is
       the larger of the two runs' gaps.
     - fixed
     - The loop bench at tt, ss and ff in the clean-clone CI run of commit 6e72dc4: the
       feedback period off 10 ns by -0.18, -0.16 and 0.02 ps before the first compare, the
       ten cycles' gap to the model 13.13, 10.04 and 11.62 % (README, Closed loop);
       ``docs/notes/loop-ten-cycles-in-lock.md``; tests of ``fb_period_error``,
       ``model_errors`` with a frequency offset and ``common_mode``.
   * - U3
     - cold_lock counts one schedule (15.69 us at every corner, unmoved by Icp x 0.3 to 2).
       A slowly drifting wrong band reaches 18.80 us, the band-0 probe 20.55 us and two
       timeout retries 23.9 to 25.7 us.
     - high
     - ``cold_lock()`` takes the worst of every path the counts allow and of wrong bands
       followed through a mirror of the sequencer on each corner's VCO curves and pump
       swing, lock counted to settling within 50 ps; DLL_CYCLES 100, PLL_TIMEOUT_CYCLES 342,
       BAND_RETRIES 1, PAIRING_RETRIES 1 over the lock; relock acts when set while a loss
       is held.
     - fixed; two misses listed
     - Model bench at tt (``signoff sim``) and ``cold_lock()`` on the ss and ff blocks of
       the clean-clone CI run of 6e72dc4: 19.22 us worst path at each corner, 29.3 us with
       the old counts; logic cases for the band-0 probe (14.44 us against a bound of
       14.50), a held loss with relock set later (11.19 against 11.25), a slowly drifting
       wrong band and two timeouts (``docs/notes/logic-cold-lock-paths.md``). The last two
       fail on a false lock in a fast wrong band (the lock sampler is one-sided) and stand
       in ``signoff/pending`` with the wrong bands that end in PLL_FAIL.
   * - U4
     - model_agreement can't see a loop 30 % off: R x 0.7 (2.52 MHz), R x 1.4, Icp x 0.8
       and Kvco x 0.7 all give gaps under 20 %.
     - high
     - ``model/agreement.py``: the model from the run's own state and charge times, a gain
       and a damping factor fitted to the run and to the model, the figure the largest of
       the bandwidth gap, the damping gap and the whole-run gap (the ten cycles fit the
       gain alone); ``model_errors`` gave way to it, with the run's tap times in place of
       D/4 steps.
     - fixed
     - ``tests/test_agreement.py``: R x 0.7, R x 1.4, Icp x 0.8 and Kvco x 0.7 each read
       over 20 %, the model against itself under 0.5 %. The clean-clone CI run of commit
       7936860 read 18.89/11.40/12.74 % at tt/ss/ff over both runs (the ten cycles from the
       second compare), with lock met at every corner and the PFD release from the RTL; on the waveforms of commit 6e72dc4 (PWL release) the ten cycles read
       13.7 to 21.9 % (``docs/notes/model-agreement-measure.md``).
   * - U5
     - The linear sampled loop is hand code, and python-control is a requirement that is
       imported nowhere.
     - medium
     - The linear loop on python-control (``ss``, ``sample_system`` with impulse-invariant
       charge paths, ``feedback``, ``frequency_response``, ``forced_response``); the
       averaged hand loop ``model/settle.py`` removed, the loop bench's preset taken from
       ``best_offset`` on ``ZLoop``; the model's pump and VCO loads from the corner's own
       AC run, nothing imported from ``benches/``.
     - fixed
     - ``tests/test_model.py``: ``ZLoop`` against the python-control loop within 0.5 % of a
       10 ps step; bandwidth and peaking equal to the replaced hand code to 1e-12 (a
       comparison run once by hand) at the
       tt, ss and ff block figures of the clean-clone CI run of 6e72dc4
       (``docs/model.md``).
   * - U6
     - The divider and VCO benches left out the top level's wire loads (10 fF on each VCO
       output, 16 fF on each divider output).
     - medium
     - The div bench instantiates ``ribspur_clock``; the VCO bench reads the ``cw_*``
       loads from ``spice/ribspur_clock.spice``.
     - fixed
     - The div and VCO benches in the clean-clone CI run of commit 6e72dc4;
       ``docs/notes/vco-design.md`` (the wire loads move the band edges down 8 to 10 MHz at
       tt) and ``docs/notes/div-quad-own-seeds.md``.
   * - U7
     - At ff, band 15, the off bank plates swung to 2.52 V with the switch gate at 0 V, and
       the fixed slice's varactor plate reached 2.15 V over its well, past the kit's
       1.95 V and 2.071 V.
     - high
     - Off plates biased at VDD/2 from the ladder, the fixed slice on tap 6 (0.75 VDD),
       the tail from 18 to 17 units; the VCO bench prints both oxide voltages as project
       rows.
     - fixed
     - Rows ``vco_switch_oxide`` (at most 1.95 V) and ``vco_varactor_oxide`` (at most
       2.071 V) at tt, ss and ff in the clean-clone CI run of commit 6e72dc4;
       ``docs/notes/vco-oxide-stress.md``.
   * - U8
     - The master line settled 98 to 231 ps short of a period, so the four pump events were
       unevenly spaced (estimate: the 100 MHz line at ss above the 400 MHz one before
       trim).
     - high
     - The detector's tap-side first inverter skewed to trip near 0.7 V (PMOS 0.42,
       NMOS 3 um), which cancels the slow tap's lag and the pump's turn-on charge; the
       slave's dummy copies it.
     - fixed
     - Project row ``dll_offset`` (at most 20 ps, the model bench's DLL lock run, nominal)
       in the clean-clone CI run of commit 6e72dc4; ``docs/notes/dll-detector-offset.md``,
       which also gives about 25 ps rms under mismatch on three own seeds, not yet judged by
       any row (the pump bench will carry it).
   * - U9
     - ``ribspur_top`` brought no r1 to r4 or f1 to f4 out to the logic; the RTL reads only
       through ``read_slang``; the reference-domain reset is released within about 50 ps
       of an r4 edge.
     - medium
     - Tap buffers (``spice/tap_buf.spice``) on all eight taps to the top level's
       ``tap_*`` pins, loaded in the loop bench by ``benches/logic_load.spice``; the flow
       on ``read_slang`` with the reset release constrained.
     - fixed; the flow's constraint file waits for the flow
     - The loop bench's both runs with the tap pins loaded (clean-clone CI run of commit
       6e72dc4). ``docs/logic.md`` (Synthesis front end) keeps the RTL on ``read_slang``,
       and (Reset release at the taps) argues the release: every tap-clocked flop sees its
       reset value at D when ``ref_rst_n`` rises, which ``tests/logic/reset_tb.sv`` checks
       in Icarus, so the flow's constraints set a false path from that release to them.
       CI time: clean-clone CI runs of the same benches took 171.8 (commit 7936860), 187.0
       (3094e30) and 185.6 (51b1bcb, block fits shared between the model and loop benches)
       CPU minutes of benches (``make cpu-report``; loop 121.6 to 134.2) and about a minute
       of tests, 38 to 42 minutes on 8 cores; over 180 in two of three runs, so
       ``ci_cpu_time`` stands in ``signoff/pending`` with six attempts
       (``docs/notes/ci-cpu-time.md``).
   * - U10
     - quad_error held on the sign-off draws only: of 20 other draws at ss one read
       2.393 degrees, and with U1 mended the spread stayed (mean 0.88, sigma 0.45).
     - high
     - Lane buffer feedback resistors from 15 kohm on 0.35 um to 23 kohm on 1.41 um,
       divider tails 1.6 mA with 370 ohm loads; ``make div-draws`` runs 30 draws a corner
       on seeds 101 to 130.
     - partly fixed
     - ``docs/notes/div-quad-own-seeds.md``: at ss mean 0.780, sigma 0.415, mean + 3 sigma
       2.026 degrees (budget 2, first attempt, ``quad_own_draws`` in
       ``signoff/pending``); tt 1.412 and ff 0.903. Lane skew sigma at ss 0.88 to 0.68 ps,
       not halved.

Review of the repaired loop
---------------------------

Two reviewers read the RTL, the cold-lock model, the logic cases, the netlists and the benches
of commit ea15ff8, ran a clean-clone ``.ci/run`` of it, read its loop bench's decks and made
three short transistor runs (force settling, pump enable, pump ratio over 12 seeds); a third
read plan rev 5 and worked its rules by hand (W1 to W4). Figures they marked as estimates come
from device sizes and the kit's mismatch coefficients.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 23 8 30

   * - id
     - failing case
     - severity
     - fix
     - state
     - shown by
   * - V1
     - A band whose VCO runs a few MHz fast, vctrl pinned low, is declared locked: ``late``
       flags a feedback edge more than T/4 late but an early one only past 3T/4. The cases
       ``slow_wrong_band_timeout`` and ``two_timeouts`` lock with the mean PFD error at
       -12.9 ns.
     - high
     - A vctrl window comparator read at every lock judgement and in LOCKED; ``lksamp``
       two-sided.
     - open
     - Waits for the window comparator and the two-sided sampler; both cases stand as
       listed misses (``logic_miss_slow_wrong_band_timeout``, ``logic_miss_two_timeouts``).
   * - V2
     - The timeout steps the band on one window's drift, so a band 5 MHz fast keeps its
       band about half the time and ends in PLL_FAIL.
     - high
     - Step by the sign of the cumulative count since the pull-in.
     - open
     - Waits for the sequencer's repair; ``cold_lock_wrong_bands`` in ``signoff/pending``.
   * - V3
     - After a calibration hot, cooling to -40 degC at ss needs about 0.2 V of vctrl, below
       the pump's swing (estimate).
     - medium
     - The window comparator of V1 raises a status bit in LOCKED; the model gives the span
       held after a calibration at each end of the range.
     - open
     - Waits for the window comparator (V1).
   * - V4
     - ``force_vc`` reached the filter through about 1 kohm from a 5.7 kohm ladder tap, with
       R = 6.6 kohm and 80 pF behind it: vctrl 1.18 V 80 ns after force from vz at 1.6 V,
       against vsearch's 0.644 V (tt).
     - high
     - A follower in ``cp4`` copies vsearch and drives ``out`` and, through a second gate,
       ``vz`` (new port of ``cp4`` and ``lpf``); its tail is off while force is low.
       FORCE_SETTLE_CYCLES = 50 in the package, used on a retry and at a relock; the model's
       cold lock and the plant count it.
     - fixed
     - Project row ``force_error`` (at most 5 mV): the model bench's forced-filter deck,
       bias, ``cp4`` and ``lpf`` on transistors from 0 V and 1.6 V on every filter node,
       read 1.097, 1.702 and 1.029 mV at tt, ss and ff (``signoff sim`` runs
       ``build/signoff/model1_*`` of the commit that adds this section, schematic); settled
       within 5 mV after 259, 404 and 160 ns against the 500 ns wait; ``cold_lock`` 19.64 us
       at each corner. ``docs/notes/pump-force-buffer.md``.
   * - V5
     - The search's coarse probes are 12.5 MHz a count, half to nine tenths of a band step;
       ``coldlock.py`` and the cases assume 5 MHz.
     - medium
     - The search ends on the band nearest below the target within the last window's
       resolution; model and cases use each probe's own resolution.
     - open
     - Waits for the search's repair.
   * - V6
     - The monitor's comparator offset is not chopped: 5.2 mV sigma over seeds 301 to 316
       at tt, 11 to 18 ps of skew.
     - high
     - A preamplifier ahead of the latch, auto-zeroed during ``mon_rst`` (W2).
     - fixed
     - Three resistor-loaded low-Vt PMOS stages with coupling MIMs, zeroed at the reset level
       while ``rst`` is high; 96, 92 and 106 of gain to the latch. ``benches/monitor_offset.py``
       (whole monitor, inputs held, schematic) over own seeds 301 to 316 on the committed
       monitor: 0.144, 0.123 and 0.160 mV sigma at tt, ss and ff, against 5.2 mV for the latch
       alone (X6; ``docs/notes/monitor-comparator-autozero.md``). In the loop's wiring, with the offset
       repairs of ``docs/notes/monitor-loop-offset.md`` (only the selected pair's PFDs on the
       integrating node, the idle pair on an integrator of its own, break-before-make steering
       with dummies, equal reset switches), the monitor deck reads the line through its +5 and
       -5 ps cases crossing zero at +0.07, -0.07 and -0.02 ps at tt, ss and ff, no mismatch
       (``docs/notes/monitor-deck.md``). Under mismatch the comparator is no longer the
       limit, but the pump's bus paths are: over own seeds 301 to 330 at ss the monitor deck's
       offset spreads 70.6 ps sigma (``monitor_draws_ss``, open).
   * - V7
     - The monitor's gain moves -40 % and +52 % over corners.
     - medium
     - A switched-capacitor reference current, vmb brought out; the size read against one
       trim LSB of the same run.
     - fixed
     - ``vmb`` and ``clk`` are ports; the pump current is 2.5 Cref Vref fref and starts within
       3 % in 70 to 90 ns (``benches/monitor_startup.py``, tt, ss, ff,
       ``docs/notes/monitor-gain-reference.md``). The gain still moves -35 % and +37 % (the
       pump's delivery per ps, ``docs/notes/monitor-gain-pump-delivery.md``;
       ``monitor_gain_spread`` in ``signoff/pending`` with three attempts), so the deck reads
       the size against a third case with phase 2 one trim code up, taken as 15 ps: +5 and
       -5 ps read -4.9 and -7.4 % off at tt, -15.4 and -12.9 % at ss, -15.3 and -14.7 % at ff,
       every sign right (``benches/monitor.py``, schematic, ``docs/notes/monitor-deck.md``);
       at the fixed tt gain ff would read 52 to 54 % over.
   * - V8
     - The pump's up/down ratio rested on two tenth-size replicas: 3.0 % sigma at tt over
       seeds 201 to 212, worst +5.3 %.
     - high
     - The NMOS bias leg, its copy and the PMOS replica are five whole branch fingers each
       (125 uA a leg), ``bias`` gives 125 uA on ``ib_cp`` (W4).
     - fixed
     - ``make pump-draws CORNER=ss``, seeds 201 to 230, schematic: ratio sigma 1.53 %
       (3.32 % with the old legs), worst +3.36 %; tt 1.68 %
       (``docs/notes/pump-ratio-draws.md``, with the static error it implies: 7.8 ps sigma
       at ss). The pump bench's static error under mismatch waits for that bench
       (``ref_spur``).
   * - V9
     - ``_pump_deck`` read up and down from two dice; ``pump_charge.sp`` fed ib from an
       ideal 25 uA; the model took the branches' DC current.
     - high
     - One bias and one ``cp4`` a deck, both sweeps in one run; the model's Icp is the
       charge a cycle against a common skew through bias, four PFDs and ``cp4``
       (``benches/pump_gain.py``), its DC curve scaled to it.
     - fixed
     - ``tests/test_cp_bench.py`` and ``tests/test_pump_gain.py``; the model bench prints
       ``icp_ua`` and ``icp_dc_ua``: 1010 and 999.6, 807.8 and 794.3, 1262 and 1255 uA at
       tt, ss and ff (``build/signoff/model1_*``). The two agree within 1.7 %, so the DC
       current was not the cause of V13 (``docs/notes/model-pump-gain.md``).
   * - V10
     - ``en`` low collapsed the pump's bias; 20 and 100 ns after ``en`` rose the four up
       branches gave 0.25 uA.
     - high
     - ``en`` holds only the switch gates (``SWITCH HOLD`` in ``cp4``); the bias runs. The
       settling run takes ``pump_en`` from the RTL, the pump idle before it.
     - fixed
     - ``benches/cp.py`` at tt (hand run, schematic): 0.0006 uA before the edge, 1001 uA
       20 ns and 100 ns after (``docs/notes/pump-enable.md``); the loop bench's settling run
       with ``pump_en`` from ``benches/cosim/loop_release.sv`` locked at tt, ss and ff
       (``docs/notes/loop-rtl-release.md``).
   * - V11
     - ``fit.Steps`` kept block fits in ``spec/shared_steps/`` and the loop bench took the
       model bench's.
     - high
     - ``Steps`` keeps only its timing log; each bench measures its own blocks.
     - fixed
     - ``grep -rn shared_steps benches model tests`` finds nothing; CI time in
       ``ci_cpu_time`` (``docs/notes/ci-cpu-time.md``).
   * - V12
     - ``benches/check_filter.py`` judged the filter fault with tt figures typed in.
     - high
     - The script is gone; the fault's ``fails = "spec:bandwidth_low"`` on the model bench.
     - fixed
     - The fault check of ``signoff run signoff/ribspur.toml --only faults`` on the sources of commit d5a0816: with
       the patch the model bench's bandwidth read 2.008 to 2.398 MHz over tt, ss and ff and
       ``bandwidth_low`` failed; the clean copy met it (faults: 2 of 2 items passed).
   * - V13
     - The transistor loop's gain was 12 to 19 % under the model's.
     - high
     - Cause: the pump's small-skew charge in the loop is the model's (1021, 757 and
       1305 uA against 1010, 808 and 1262 at tt, ss and ff, ``benches/loop_charge.py`` on
       the settling runs); the runs read lower from the pump's start-up and pull-in (10 to
       25 % less charge a ps at about 1 ns of skew, 0.77 in the ten cycles' first whole
       cycle) and a whole-deck Kvco near 68.5 MHz/V against 71.85 (tt). The loop is centred
       higher: R from 6.6 to 7.4 kohm. The loop bench prints the fitted bandwidth of both
       runs as four project rows, 3 to 5 MHz.
     - fixed
     - The loop bench's rows ``loop_bandwidth_settle_low`` and ``_high`` and
       ``loop_bandwidth_cycles_low`` and ``_high`` (``signoff sim`` runs
       ``build/signoff/loop1_*`` of the commit that adds this section, schematic), with
       R = 7.4 kohm: settling run 4.193, 3.784 and 4.408 MHz, ten cycles 3.784, 3.576 and
       4.340 MHz at tt, ss and ff; lock met, model_agreement 13.40, 11.41 and 5.15 %. With
       R = 6.6 kohm the same runs read 3.662, 3.422 and 3.824 MHz and 3.295, 3.138 and
       3.783 MHz. The model bench's bandwidth 4.307, 3.992 and 4.487 MHz, peaking 0.81,
       0.77 and 1.00 dB (``build/signoff/model1_*``). ``docs/notes/loop-transistor-gain.md``,
       ``docs/notes/loop-bandwidth-rows.md``; tests in ``tests/test_loop_bench.py`` and
       ``tests/test_loop_charge.py``.
   * - W1
     - A step after a window trip lands outside the window again (thresholds at 0.45 V).
     - medium
     - Thresholds near 0.35 V and VDD - 0.35 V; a second step on the same side spends no
       retry.
     - open
     - Waits for the window comparator (V1).
   * - W2
     - Chopping the comparator with the caps can't cancel its offset.
     - high
     - A preamplifier auto-zeroed during ``mon_rst``.
     - fixed
     - As V6: the latch's offset counts about a hundredth behind the preamplifier; on the
       committed monitor the offset is 0.144, 0.123 and 0.160 mV sigma over own seeds 301 to
       316 at tt, ss and ff (X6), 0.18 to 0.31 ps at the deck's gains.
   * - W3
     - A careless +-1 band decision breaks 20 us (21.40 us by count).
     - medium
     - Probe band + 1 on the long window only after a coarse reject that read 0.
     - open
     - Waits for the search's repair (V5).
   * - W4
     - A 1 % ratio budget would cost about 1.8 mW, more than is left.
     - medium
     - 125 uA legs and a 2 % sigma budget.
     - fixed
     - As V8: 1.53 % sigma at ss on 30 own draws; the loop's power at tt 23.17 mW with R
       = 6.6 kohm (``build/signoff/loop0_tt``), 23.17 mW with R = 7.4 kohm (``build/signoff/loop1_tt``).

Review of the monitor and the pump bench
----------------------------------------

One reviewer read the changes to ``cp4``, ``lpf``, ``bias`` and ``monitor``, the RTL's force
wait and the monitor's benches and notes after the pump and monitor repairs, ran a
clean-clone ``.ci/run`` of commit ecfeb1d and the loop-gain calculation on its model fits, and
tried the monitor with its chopper ahead of the selection over own seeds 301 to 306 at ss. The
spur sensitivity of X4 is a calculation from the filter's fitted values. A second reviewer read
plan rev 6 and worked its changes by hand (Y1 to Y4), with Avt of 5 mV um (nfet) and 6 mV um
(pfet) for the mismatch figures.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 23 8 30

   * - id
     - failing case
     - severity
     - fix
     - state
     - shown by
   * - X1
     - The monitor's offset under mismatch is as wide as the skew it trims: at ss over own
       seeds 301 to 330 vmon - vmb at zero pulse skew spreads 70.6 ps sigma, both signs right
       on 30 % of draws; the gain holds. With the chopper ahead of the selection seeds 301 to
       306 still read 78 ps sigma.
     - high
     - Find where the offset lives on a short bench, then make the charge a pulse the
       current times the pulse width, with the chopper ahead of the selection where it helps.
     - open
     - Waits for the monitor's repair. The pump bench shows the cost: on sign-off's five
       draws at ss the trim leaves pair skews at the PFDs of up to 148 ps and moves the spur
       by -3.7 to +4.3 dB (``docs/notes/pump-bench.md``; ``monitor_draws_ss``).
   * - X2
     - The trim must take out the PFDs' own mismatch as well as the lines': on seed 301 at
       ss the PFDs of pair (2, 1) differ by about 27 ps, against 3 ps in the nominal budget.
     - medium
     - None to the circuit; the pump bench prints each pair's skew at the PFDs' outputs and
       the codes, so a code near a rail shows.
     - fixed
     - The pump bench prints ``code1`` to ``code4``, each pair's skew at the PFDs before and
       after trim and ``trim_railed``; sign-off's five draws at ss: codes from 0 to 28, pair
       skews before trim up to 154 ps (``signoff sim`` of commit 90c7ba3).
   * - X3
     - CI reached 47 minutes before the pump bench, and 90 minutes on a crowded machine of
       the same kind.
     - high
     - Aim the monitor fault at the shortest bench it moves; run the block fits at the length
       their figures need; keep CI within 60 minutes with the pump bench in it.
     - partly fixed
     - The monitor fault runs ``tests/faults/monitor_gain_check.py`` (the gain bench at tt,
       2.3 minutes of wall, against 8.4 and 7.7 for the deck's pytest); the pump-gain run warms
       up for 8 cycles in place of 16 (74 to 80 s of CPU against 102 to 113, the gain within
       0.04 %; ``docs/notes/ci-cpu-time.md``). The pump bench costs 21.4 CPU-minutes a
       sample (own seed 401); the CI figures stand in ``ci_cpu_time``.
   * - X4
     - The spur row is loose for this loop (one phase 1 ps off gives about -100.6 dBc, -45
       dBc is about 600 ps), so the bench must show its own floor.
     - medium
     - Report the spur before and after trim and each pair's residual, and show the floor
       with no mismatch and equal codes, again at a tenth of the tolerances and half the step.
     - fixed
     - ``benches/pump.py --corner ss --floor`` (sources of commit 90c7ba3, schematic): -85.29
       dBc at 20 ps steps, -85.26 dBc at 10 ps and a tenth of the tolerances, -85.28 dBc at
       20 ps and a tenth of the tolerances; at 40 ps steps -82.67 dBc, 2.6 dB off, so the
       bench keeps 20 ps. The floor stands about 5 dB above the plan's -90 dBc
       (``pump_floor``).
   * - X5
     - The idle integrator ``pn_idle`` is reset only with ``rst`` and its level under
       mismatch is unchecked.
     - medium
     - Show its level at the end of a pass on the draws, or reset or clamp it.
     - open
     - Waits for the monitor's repair.
   * - X6
     - ``benches/monitor_offset.py`` fails on every seed on the committed monitor ("ports
       without a net ['vmb', 'clk']").
     - medium
     - Mend the bench for the committed monitor and give the figure with its run.
     - fixed
     - ``benches/monitor_offset.py`` drives ``clk`` from a 100 MHz source behind 200 ohm and
       gives ``vmb`` its own net; on the committed monitor over own seeds 301 to 316
       (schematic, reltol 1e-4, commits 7ccf289 to 7025e7f) the comparator's offset is 0.144,
       0.123 and 0.160 mV sigma at tt, ss and ff, worst 0.32 mV; the earlier 0.14 to 0.16 mV
       were of a cell that is not the committed one
       (``docs/notes/monitor-comparator-autozero.md``). ``tests/test_monitor_offset.py``
       builds the deck against the committed cell.
   * - Y1
     - An offset of 5 ps sigma fails the plan's own sign test (68 % of draws right for
       +-5 ps); minimum input switches alone give 3.3 to 4.2 ps sigma (estimate).
     - high
     - Offset budget 2.5 ps sigma, input switches of about four times the area, the PFDs'
       output stages refitted.
     - open
     - Waits for the monitor's repair (``monitor_draws_ss``).
   * - Y2
     - The pump bench with the RTL's whole trim sequence costs 50 to 70 minutes a sample.
     - high
     - Read each pair's vmon - vmb at the anchor code and one code up, take the code where
       seq's search ends on the line through them, and confirm it by the sign's turn between
       that code and its neighbour; then read the spur with the codes found.
     - fixed
     - ``benches/pump.py``: two rounds of three runs, 519 ns each; a run takes 212 s of
       ngspice time at ss, a sample 21.4 CPU-minutes with the VCO fit (own seed 401), over
       the plan's 20 (``pump_cpu``). On sign-off's five draws 7 of 15 codes were confirmed; the
       others are reported as such, since the monitor's reading bends away from the line
       through codes 16 and 17.
   * - Y3
     - The bench's floor was set a thousand times too low (-75 dBc is 0.51 mV of V100).
     - low
     - A floor near -90 dBc, run at the default tolerances and again at a tenth of them and
       half the step, agreeing within 1 dB.
     - fixed
     - As X4: the two floor runs agree within 0.03 dB at -85.3 dBc.
   * - Y4
     - Codes trimmed on a smaller deck belong to another die.
     - high
     - One deck for trim and spur, or a closed bench whose kit devices are a prefix of the
       trim deck's.
     - fixed
     - Every run of a sample is one deck with other sources only; the three runs of round one
       read the same PFD skews within 0.02 to 0.09 ps at the anchor codes
       (``die_skew_spread_ps``, sign-off's five draws and own seed 401).

The drawn charge pump
---------------------

``cp4`` was drawn with ``layout/cp4.py`` and run through ``signoff run
signoff/chargepump.toml`` and a clean-clone ``.ci/run`` of commit 26241ba with the extracted
pump in every loop bench. The findings below come from those runs
(``docs/notes/pump-layout.md``).

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 23 8 30

   * - id
     - failing case
     - severity
     - fix
     - state
     - shown by
   * - Z1
     - The pump was not drawn, so no row held a layout.
     - high
     - A klayout.db script from the schematic's sizes, common-centroid branch rows, guard
       rings, tap columns, MIMs over the devices; a layout fault.
     - fixed
     - ``signoff run signoff/chargepump.toml`` (commits d9d3072 and 26241ba): DRC clean in
       the KLayout deck and Magic's full rules, LVS 74 devices and 16 ports, 3,773 fF of
       wiring; ``tests/faults/cp4_cascode_gate_open.patch`` caught by LVS.
   * - Z2
     - Tracks ordered by name put the PFD lines side by side: 23.2 fF from ``dn1`` to
       ``dn2``, more than the whole 20 fF PFD-to-pump wire.
     - medium
     - A quiet net between two PFD lines wherever a channel has one.
     - fixed
     - ``signoff extract``: largest pair coupling 5.8 fF (``dn1`` to ``dn2``).
   * - Z3
     - With the extracted pump the ten-cycle run loses 16 to 29 % of its gain: model
       agreement 32.57, 37.82 and 20.76 % at tt, ss and ff, ten-cycle bandwidth 2.556 MHz at
       ss; the model bench at ff passes its 20 minutes.
     - high
     - Find where the charge goes on short pulses (the internal branch nodes are the first
       suspect), then put the extracted pump back into the loop benches.
     - open
     - Clean-clone CI of commit 26241ba; the loop benches simulate the schematic pump until
       then (``pump_extracted_in_loop``).
   * - Z4
     - The pump's own row takes ``ib`` from the bias block, which is not drawn, so sign-off
       does not count it as measured on extracted netlists.
     - medium
     - Draw the bias block.
     - open
     - The row reads -0.9234, -1.08 and -0.935 % at tt, ss and ff with cp4 extracted
       (``chargepump:spec:pump_mismatch``).
   * - Z5
     - In the closed loop with the extracted pump, -5 ps on pair 2 read the wrong sign at tt,
       ss and ff: PFD lines kicked their neighbours, and the monitor rejects a common lead
       only in part.
     - high
     - Supply shields on every PFD line; the common lead is open.
     - open
     - ``tests/test_monitor_loop.py``; ``monitor_loop_miss_*``.
   * - Z6
     - The VCO's oxide rows were probed only at vctrl 0.4 V and VDD - 0.4 V; at ff the
       varactor passes its bound as vctrl falls toward the pump's low end.
     - medium
     - Rows and README narrowed to the probed points.
     - open
     - README, ``vco_varactor_oxide``.
