Design review
=============

The plan was reviewed twice by reading only, before any circuit existed. The first round
(findings R1 to R10) hunted ordinary operation, limits and mode changes, and the budgets. The
second round (S1, S2) worked start-up sequences through the phase detectors and the band
counter. Nothing was simulated in either round. The test or run that shows each fix is
tracked in ``docs/design-review.md``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A 3.9 MHz crossover was taken for the -3 dB bandwidth; with the zero at fc/4,
       C/C1 = 12, the ripple pole at 5 fc and 11 ns of loop delay, the phase margin is about
       37 degrees, peaking about 4 dB and f3dB about 7.6 MHz at tt.
     - high
     - Crossover 2.1 MHz, zero at fc/8, C/C1 at least 50, ripple pole at 12 fc or more, so
       f3dB is about 3.9 MHz with 60 degrees of margin.
     - model rows bandwidth_low, bandwidth_high, peaking; hand calculation in
       ``docs/notes/loop-filter.md``
   * - R2
     - One feedback count in a 200-cycle window is 16 MHz against a 26 to 38 MHz band
       step, so the search ends one band low and the loop never locks.
     - high
     - Fine count from the four slave phases at the window edges, search at vsearch in the
       low third, Kvco at least 60 MHz/V, PLL timeout steps the band and retries.
     - logic bench band-edge cases; cold_lock; lock at ss and ff
   * - R3
     - Applying the MIM spread to the whole tank made the bands too coarse: 7 to 16 %
       overlap at ss.
     - high
     - Band span from the tank's own make-up, about 3.04 to 3.38 GHz, 26 MHz steps.
     - ``vco`` bench rows at tt, ss, ff
   * - R4
     - With reference and feedback from sources the four branches' net charge ramps vctrl
       out of range in about 2 us, so spur and static error are undefined.
     - high
     - Close the pump bench with a behavioural VCO and divider fitted at the corner.
     - ``pump`` bench
   * - R5
     - A pair multiplexer outside the chopper leaves 1 to 2 ps of path mismatch; with 1 ps
       of offset and 20 % of gain error the size on 5 ps can be 44 % off.
     - medium
     - Selection inside, chopper ahead of it, switched-capacitor pump reference.
     - monitor deck at tt, ss, ff
   * - R6
     - The feedback tap and three dummy buffers put about 0.3 pF on each divider node (pole
       near 1.3 GHz); re-summed power about 28 mW.
     - high
     - TSPC clocked from lane I with dummy loads on Q, Ib, Qb; power budget 23.6 mW.
     - ``div`` bench quad_error; ``loop`` power
   * - R7
     - 1 mW for 24 line cells gives about 1.05 ps at the lane clocks before flicker.
     - medium
     - Lines, buffers and PFDs 1.4 ps with at least 1.5 mW; pump and bias 0.4 ps.
     - model jitter row with the split by source
   * - R8
     - Phase 4 trimmed against phase 1 carries three stage differences (3 sigma about
       220 ps) beyond an 8 ps LSB's reach; a rail ended the sequence.
     - medium
     - Anchor on phase 2, LSB 12 to 18 ps, a rail flags TRIM_RAIL and the sequence goes on.
     - ``pump`` bench at ss; logic case with skew beyond range
   * - R9
     - A loop slipping by one count per short window read as locked.
     - medium
     - Phase sampler ``lksamp`` plus a cumulative count; loss of lock armed only in LOCKED.
     - logic cases: offset, slip, loss of lock, timeout
   * - R10
     - A stopped feedback clock hung the handshake with STATUS = LOCKED.
     - medium
     - Asynchronous assert with per-domain release; a ref-side timeout on the handshake.
     - logic stopped-feedback case; Icarus reset test
   * - S1
     - The PFDs run free during the band search, where feedback is slower than the
       reference, so each wraps. With untrimmed skew one PFD can wrap a few cycles after the
       others; if the pump turns on in that gap, that PFD settles a whole cycle away. The
       loop then balances three PFDs at dn 2.5 ns against one at up 7.5 ns. This equilibrium
       is stable, ``late`` stays low and the count holds, so lock is declared with a 2.5 ns
       static error. Runs that start near lock never show it.
     - high
     - Each PFD has a reset input. At pump-on the sequencer releases the four resets in tap
       order, T/4 apart, while the sampled slave phases show feedback well away from the
       reference edge; lock needs all four PFDs to agree.
     - behavioural loop with one PFD preset a cycle off (``benches/behavioural``); the
       release order and the four-PFD agreement wait for the logic
   * - S2
     - The fine part of the band count is taken at the reference edge, but the whole count
       starts when a level reaches the feedback domain, later by the synchroniser and clock
       tree. A feedback edge inside that gap is placed in the window by the fine part and
       missed by the counter, so the count is one feedback cycle (about 21 MHz at W = 150)
       low. A band 20 MHz too high is then accepted, and lock needs vctrl near 0.32 V, below
       the pump's 0.4 V limit. RTL simulation has no such delay, so the logic bench passes.
     - high
     - Count on two opposite feedback phases and let the sampled slave phases choose the
       count that was stable at each window edge.
     - logic cases sweeping feedback phase and crossing delay (logic not built yet)
