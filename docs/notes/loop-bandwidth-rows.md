# Loop bench: the transistor loop's own bandwidth

The model's rows hold the closed-loop bandwidth within 3 to 5 MHz from the block fits. The
transistor runs can come out slower than that, and review finding V13 asked for the loop fitted
to each run to be held to the same range.

`model/agreement.py` already fits the model to each run from the run's own state. It scales the
pump current (and, in the settling run, the series resistor) until the model's errors lie on the
run's. The loop bench now prints that fitted loop.

| figure | run | meaning |
|---|---|---|
| `settle_bw_mhz` | settling | closed-loop -3 dB bandwidth of the loop fitted to the run |
| `settle_icp_factor` | settling | fitted pump current over the model's |
| `settle_r_factor` | settling | fitted series resistor over the model's |
| `cycles_bw_mhz` | ten cycles | closed-loop -3 dB bandwidth of the loop fitted to the run |
| `cycles_icp_factor` | ten cycles | fitted pump current over the model's |

The ten cycles fit the pump current alone, since ten compares from near lock cannot tell
damping from gain.

Four project rows in `signoff/ribspur.toml` hold `settle_bw_mhz` and `cycles_bw_mhz` to at
least 3 and at most 5 MHz at every corner, one row for each bound as in the locked rows.

`tests/test_loop_bench.py` feeds the measure runs made by the model with the pump current
0.8 and 1.2 times the model's (series resistor 1.1 and 0.9), and checks that the figures read
the run's loop and not the model's.

The first transistor run of these figures, the settling run at tt with `pump_en` stepped on
the pump whose enable still collapsed its bias (`loop-rtl-release.md`), did not lock. It read
0.561 MHz, with the pump current fitted at 0.186 of the model's. With the enable on the
switches alone, all three corners lock and the rows read as in `loop-transistor-gain.md`,
which also gives the cause of the gap to the model and the filter's R that centres it.
