# PFDs a cycle apart after band search

## The case

The four PFDs keep running during BAND, where the pump is off and fb runs slower than the
reference, so each PFD's up pulse grows to a period and wraps. Untrimmed skew between the
lines makes the PFDs wrap at different times. With 150 ps of skew and fb 0.2 % slow (20 ps
of drift a cycle), PFD 4 wraps about 7.5 cycles after PFDs 1 to 3. A tri-state PFD with
alternating edges holds either state, so if the pump turns on inside that gap, PFD 4 stays
a whole cycle from the others. The pump balances three PFDs at dn (T - skew)/4 against one
at up 3(T - skew)/4. The equilibrium has the same loop gain as a normal lock, so it is
stable.

## The run

`benches/behavioural/pfd_wrap.py` starts the behavioural loop at pump-on. Its deck is built
from the same behavioural blocks as `benches/behavioural/loop.py` (`blocks.py` beside them),
around the `lpf` subcircuit with kit devices, at tt.
Kvco is 70 MHz/V, Icp is 4 x 250 uA and N = 32. vctrl, the pump node and the integrating
capacitor start 91 mV below the lock value, as BAND leaves them, so fb is 0.2 % slow. The
last slave stage is 150 ps short. PFDs 1 to 3 start idle with fb 165 ps early, which means
they wrapped about four cycles earlier. PFD 4 starts with its up flop set because it has not
wrapped yet, and its up pulse is T - 315 ps. The pump is on from t = 0 and the run lasts 2 us.

In the fix run the start is the same, but every PFD is held in reset from t = 0. PFD k is
released on tap r(k+2), half a period from its own reference edge. The four releases are in
tap order, T/4 apart, and fall away from the fb edges, which sit near the reference edges
at pump-on. Both runs take 42 s of CPU in total (48 s wall, one after the other with
`--jobs 1`).

Figures over the last 20 reference cycles (behavioural blocks, lpf schematic, tt,
`pfd_wrap.py`, 2 us). The static error is the mean fb minus ref skew of the four PFDs, and
a pulse is up time minus dn time per cycle. `late` is read as `lksamp` makes it: PFD k
sampled on the next master tap (r1 of the next cycle for PFD 4), the four samples ORed and
retimed on r2.

| figure | case (free-running PFDs) | fix (reset, tap-order release) |
|---|---|---|
| static_error_ns | -2.505 | +0.002 |
| pfd_disagree | 1 | 0 |
| pulse, PFDs 1 to 3 (ns) | -2.467 | +0.041 |
| pulse, PFD 4 (ns) | +7.383 | -0.109 |
| state held from | 0.045 us to the end (2 us) | first cycle to the end |
| settled within 50 ps | 0.73 us | 0.72 us |
| `late` high, of 20 r2 edges | 20 | 0 |
| vctrl peak | 2.03 V | 0.92 V |

The case holds. The loop settles with PFDs 1 to 3 at dn 2.47 ns and PFD 4 at up 7.38 ns,
which matches (T - 150 ps)/4 and 3(T - 150 ps)/4 within 5 ps. The skews are constant over
the last 20 cycles, so the fb count matches the ref count. `late` is high at every r2 edge,
because PFD 4's up pulse is still high at r1 of the next cycle, where its sampler looks.
A sampler on PFD 1 alone (the first `lksamp`) would have stayed low here, 2.5 ns after the
end of PFD 1's dn pulse. In the fix run the four PFDs agree and differ only by the 150 ps
skew, and `late` stays low.

We moved pump-on across the gap in 0.4 us runs (behavioural, tt, `--runs case`). With fb
between 240 and 110 ps early at PFDs 1 to 3, every run settled in the false state
(static error -2.65 ns at 0.4 us, still settling). At 90 and 70 ps early, PFD 4 had
already wrapped (its fb edge falls inside the 240 ps reset loop before its ref edge) and
the loop locked normally. So the false state needs pump-on inside the gap, and the gap is
exactly the skew's worth of drift.

## Cause and fix

The cause is a PFD state left over from BAND that the pump cannot correct. No phase error
moves PFD 4 back, because the loop drives it away from its wrap point (from T - 315 ps
towards 7.4 ns).

The fix is in the PFD reset and the sequencer:

- The transistor `pfd` has a reset input. `rst` high clears both flops.
- `ribspur_top` brings out one reset net a PFD (`pfd_rst1` to `pfd_rst4`). A single
  release instant cannot be placed safely for every fb phase, because once fb is more than
  a quarter period from the reference, the four ref-to-fb intervals cover the whole period.
- `seq` (not built yet) must hold the PFDs in reset through BAND. At pump-on it must release
  them in tap order, T/4 apart, on a tap chosen from the sampled slave phases so that fb is
  at least a quarter period from each release. Lock must also wait until all four PFDs
  agree.
- `lksamp` samples all four PFDs, so `late` flags this state. With the count holding, `seq`
  must take `late` as a pairing fault (pump off, PFDs reset and released again) and not as
  a wait for lock, since the state does not decay on its own.

Releasing each PFD on its own reference edge (`--release-taps 0`) also gave agreement in
0.4 us runs with fb 165 and 100 ps early and 80 ps late. An fb edge that close is swallowed
by the 240 ps reset loop, so no far state can form at 150 ps of skew. We do not rely on
this, because it depends on the reset width.

## Side finding

The flops of the XSPICE `d_dff` model have 1 ns rise and fall delays by default. With only
`clk_delay` and `reset_delay` set, the reset loop is about 2.2 ns and the overlap of up and
dn about 1.2 ns, instead of the intended 150 ps. The net charge into the behavioural pump is
the same, but the wrap point moves by about 2 ns. Both behavioural benches take their flop
model from `blocks.py`, with every delay set (10 ps rise and fall).

## What was run and what was not

Run: the two 2 us runs above, the pump-on phase sweep and the own-edge release runs, all
behavioural at tt. The table's figures are from the rerun after the blocks moved to
`blocks.py` and `late` was read from all four samplers; every other figure matched the
earlier run to the printed digit. Not run: the mirror case (fb fast, PFD 4 a cycle the
other way), which we expect to be symmetric; the transistor PFDs and pump in this start;
the start with `seq`. The behavioural pump has no compliance limit, so vctrl reaches
2.03 V on the way to the false state. We expect the transistor pump to get there more
slowly and to reach the same equilibrium, but this was not run. The runs are noiseless.
Noise would have to move PFD 4 by about 2.4 ns to its wrap point, so in a noiseless model
the false state holds for as long as the run lasts.

`.venv/bin/python benches/behavioural/pfd_wrap.py` reproduces the table and writes
`build/pfd_wrap.png`. `tests/test_pfd_wrap.py` checks the figures on synthetic waveforms and
runs both starts for 0.3 us.
