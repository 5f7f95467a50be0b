# Review findings and what closes them

The failing cases, their severity and the fixes are in `doc/design_review.rst`. This table
tracks the test or run that shows each fix, and what an open finding waits for. Every open
finding also stands in `signoff/pending` through the row or part it waits for.

| id | finding | state | shown by |
|---|---|---|---|
| R1 | bandwidth and peaking budget | closed | loop filter sized to crossover 2.1 MHz, zero fc/8, C/C1 >= 50, ripple pole >= 12 fc from the measured Kvco and Icp; hand calculation in `docs/notes/loop-filter.md`; the loop bench at tt settles as the averaged model predicts. The model rows (bandwidth, peaking at every corner) wait for the `model` bench |
| R2 | band choice by counting | open | waits for the logic and the `model` bench (cold_lock) |
| R3 | band span and overlap | closed | `vco` bench rows vco_low_edge, vco_high_edge, band_overlap at tt, ss, ff |
| R4 | pump bench without a loop | open | waits for the `pump` bench |
| R5 | monitor offset and gain | open | the monitor is present and loads all four PFDs equally; its deck waits |
| R6 | divider loading and power | closed | `div` bench quad_error with 10 mismatch samples at tt, ss, ff; `loop` bench power at tt |
| R7 | jitter split | open | waits for the `model` bench's jitter row |
| R8 | trim range | open | waits for the `pump` bench and the logic |
| R9 | lock detector | open | waits for the logic bench |
| R10 | stopped feedback clock | open | waits for the logic bench and its Icarus reset test |
| S1 | PFDs a cycle apart after band search | open | PFD reset input built; the false equilibrium is shown by the behavioural loop; release order and four-PFD agreement wait for the logic |
| S2 | whole and fine band counts disagree | open | waits for the logic |
