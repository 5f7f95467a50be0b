# Logic bench: a band within a count below the target

With the reworked VCO's tables (`tests/cases/vco_*.csv`), the clean-clone CI run of commit
6e72dc4 failed seven logic cases, all on one check: the cold start at tt (and at ss) chose
band 7 where the case expected band 8.

## Cause

At vsearch band 8 runs at 3.19519 GHz at tt, 4.8 MHz below the target. One count of the
last search window (160 cycles with the four slave phases) is 5 MHz, so band 8 reads either
side of the target by the phase at which the window opens, and the search may drop to band
7. The case allowed the band above the target when it is within one count, but not the band
below, so its expectation was one-sided. Band 7 reaches 3.2 GHz at about 1.13 V, well inside
the pump's swing, and the cases locked there.

## Fix

`expected_bands` in `tests/logic/cases.py` also accepts the band below when the highest band
under the target lies within one count of it. The RTL is unchanged. `benches/logic.py` on
the same tables afterwards: 19 cases, 0 failures, 0 unknowns after reset.
