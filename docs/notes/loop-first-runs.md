# Loop bench: the first whole-deck runs at tt

Both runs are `benches/loop.py` at tt on the schematic of every block, trap with steps of at
most 6.25 ps, from band 7, vctrl 0.885 V, the filter's big capacitor preset below lock by the
amount `model/settle.py` gives, and the PFDs released in tap order.

| run | stop | CPU minutes (main deck) | init_error_ns | end of run | locked |
|---|---|---|---|---|---|
| first | 380 ns | 23.9 | 0.99 | skews within 10 ps at the end, but vctrl still moving 46 mV over the last 20 cycles | 0 |
| second | 500 ns | 30.8 | 1.37 | skews 2.7 ns, falling slowly | 0 |

## First run

vdl ran from 0.94 V to 1.70 V over the run. The DLL detector started idle, so its first
reference edge had no tap edge to pair with and it paired every tap edge with the reference
edge before it, one period off, and drove the lines to the fast end. The PLL's skews settled
anyway, since both lines share vdl, but only at about 240 ns after release, too late for the
20-cycle window of a 380 ns run. Fix: the bench now starts the detector's tap flop set, as
if a tap edge had just arrived, and lifts the preset vdl by the droop that this dn state
causes until the first reference edge (measured in the pre-run). In the second run vdl held
at 0.946 V throughout.

## Second run

vctrl fell from 0.84 V to 0.33 V within the first 60 ns although the feedback lagged, and the
four skews grew together from 1.37 ns to 2.9 ns before the loop turned and began to pull
them in (2.7 ns at 500 ns). The PFD, lock sampler and monitor had been replaced by leaner
versions between the two runs. The cause is not found yet. The next step is a run of the
same start with the four PFD outputs and the pump node saved, to see which branch pumps
down in the first cycles.

The run time of the second run is at the 30-minute mark that the plan allows a corner.
