# Model agreement: the model started from the wrong filter state

## What we saw

`step_error_pct`, the loop bench's largest gap between the settling run's phase error and the
z-domain model's, read 14.98 / 14.92 / 20.86 % at tt / ss / ff in the clean-clone CI run of
commit 259dc2f (limit 20 %), and 15.76 / 16.25 / 20.74 % in `signoff sim signoff/ribspur.toml
loop --corner C` on the circuits of this commit (schematic). The first attempt read the ff
miss as the pump's compliance: the run swings vctrl by about 0.5 V and the model had none.

## Cause

`model_errors` in `benches/loop.py` meant to start the model from the run's own filter state
at the first compare (pump node, series capacitor, vctrl), but wrote it with
`model.state[:3] = ...`. `state` is a property that returns a new array, so the write went
into a copy and the model started from the lock point with the series capacitor at zero.
The settling run starts with that capacitor preset 78 to 116 mV below the lock point (the
filter offset that settles soonest), so the model lacked the preset's whole contribution:
at ff its error fell faster than the run's and crossed zero at cycle 12, where the run's was
still 171 ps (the run's `step_compare.txt`).

## Fix

- `ZLoop.set_filter(v_in, v_c, v_out)` sets the three nodes, and `model_errors` uses it.
  `tests/test_loop_bench.py` checks that the model starts from the run's filter: with the
  filter at rest 100 mV above lock (and 50 mV below), the error moves by Kvco times the offset
  times T / (N fref) each cycle, with its sign. The old code fails that test.
- Second, the model now has the pump's output curve: `benches/fit.py` sweeps the pump's up
  and dn currents over its output from 0.1 V to VDD - 0.1 V (`cp.pump_sweep`), and `ZLoop`
  takes each PFD's current from that curve at the pump node's voltage, in steps of at most
  20 ps. Tests in `tests/test_model.py`: a flat curve at Icp changes nothing, up and dn are
  taken for late and early feedback, the current follows the node, and a garbled curve or a
  node outside it is refused. The bandwidth and peaking use the current at the lock point, as
  before.

## Result

The same runs' waveforms (`settle_main.txt` of the three `signoff sim` runs above) read again
by the bench's own analysis with the fixed model: 5.17 / 6.39 / 8.62 % with the filter state
alone, 4.81 / 5.82 / 7.15 % with the pump curve too (the largest gap at cycle 7 to 10, during
the pull-in, the run still ahead of the model). The clean-clone CI run of commit e959e52,
which fits the pump curve inside the bench, printed 4.81 / 5.83 / 7.11 %.
