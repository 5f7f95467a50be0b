# Review findings and what closes them

The failing cases, their severity and the fixes are in `doc/design_review.rst`. This table
tracks the test or run that shows each fix, and what an open finding waits for. Every open
finding also stands in `signoff/pending` through the row or part it waits for. T1 and T3
come from the review of the plan after the first loop; their cases are not yet entered in
`doc/design_review.rst`.

| id | finding | state | shown by |
|---|---|---|---|
| R1 | bandwidth and peaking budget | closed for the filter | filter sized to crossover 2.16 MHz, zero at fc/8, C/C1 = 50, ripple pole above 12 fc from the measured Kvco (71 MHz/V) and Icp (1.0 mA); hand calculation with the 11 ns loop delay in `docs/notes/loop-filter.md` (PM 57 deg, f3dB 4.0 MHz, peaking 1.1 dB at tt; 3.7 to 4.3 MHz over corners). The model rows at every corner wait for the `model` bench |
| R2 | band choice by counting | open | waits for the logic and the `model` bench (cold_lock) |
| R3 | band span and overlap | closed | `vco` bench rows vco_low_edge, vco_high_edge, band_overlap at tt, ss, ff |
| R4 | pump bench without a loop | open | waits for the `pump` bench |
| R5 | monitor offset and gain | open | the monitor is present and loads all four PFDs equally; its deck waits |
| R6 | divider loading and power | open | the TSPC is clocked from lane I with `tspc_dummy` on Q, Ib, Qb, equal loads of 6.2 fF; the `div` bench measures quad_error with 10 mismatch samples at tt, ss, ff, and three ss samples read 2.26 to 2.73 deg in the sign-off run (lane-buffer threshold mismatch); the `loop` bench reads 27.4 mW at tt, over the 25 mW limit, mostly in the lane buffers (12.1 mW against 9.2 budgeted) |
| R7 | jitter split | open | waits for the `model` bench's jitter row |
| R8 | trim range | open | waits for the `pump` bench and the logic |
| R9 | lock detector | open | waits for the logic bench |
| R10 | stopped feedback clock | open | waits for the logic bench and its Icarus reset test |
| S1 | PFDs a cycle apart after band search | open | PFD reset input built; the false equilibrium is shown by the behavioural loop and was met on transistors in the first loop runs (`docs/notes/loop-lock-release-preset.md`); `lksamp` now samples every PFD and flags one a cycle away (`benches/blocks/pump_lksamp.sp`, tt, ss, ff); the loop bench reports a wrong-cycle PFD; the sequencer's release order and four-PFD agreement wait for the logic |
| S2 | whole and fine band counts disagree | open | waits for the logic |
| T1 | sampler racing the logic's clock | open | the four samplers are ORed and retimed on r2 into one static `late` (`docs/notes/lksamp-four-samplers.md`, block deck at tt, ss, ff); the ten locked cycles against ref and the logic's glitch case wait for the logic bench |
| T3 | release half a period from both edges | open | the loop bench releases PFD k (T - abs(e))/2 from both of its first compared edges, read from a pre-run with the main run's own start; the PFD misses an edge 0.11 to 0.13 ns after release (`docs/blocks.md`); the logic's release by sampled slave phase and its sweep wait for the logic |
