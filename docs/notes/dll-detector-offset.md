# DLL settles off one period

`dll_pd` compares the reference with the master line's last tap `m4` and moves `vdl` until
the two reach its flip-flops together. Where the two input paths differ, or the pump's
turn-on leaves charge at equal times, the line settles off one period. With the line short
by d, the phase buffers space r1 to r4 a quarter of d closer than a quarter period each and
leave three quarters of d over in the gap from r4 to the next r1. That uneven spacing repeats
every reference cycle and carries a 100 MHz term that no trim of the slave buffers sees.

We print the offset as `dll_offset_ps` of the model bench (`benches/loop.py model`), with
the sign-off row `dll_offset` at most 20 ps. It is |D - T|, where D is the master line's
settled delay from the reference edge to `m4`, 50 % to 50 %, in the DLL closed from `rst` on
the master line with its four buffers (`dll.lock_run`), and T is 10 ns. We use the line's own
input-to-m4 delay, not ref-to-r4 less an extra buffer on the reference, since the four master
buffers sit at one code and take alike tap edges, so their delay drops out of the spacing.
`benches/dll.py` prints the same quantity with its sign as `lock_error_ps`.

## Cause

- The tap rises over about 1 ns (10 to 90 %, 0.98 ns at tt, 1.19 ns at ss) and ref over
  50 ps. Behind equal input inverters (PMOS 0.84, NMOS 0.42 um, trip point 0.88 V at tt) the
  tap side's pair switched 162 ps after the tap's 50 % point at tt and 257 ps at ss, against
  63 and 87 ps from ref on the reference side. The loop made up the 100 to 170 ps by running
  the line short.
- The source-switched pump's turn-on is not charge-neutral. With equal 50 ps edges on both
  inputs the detector alone settles 54 ps early at tt and ss and 44 ps at ff
  (`benches/blocks/dll_pd_offset.sp`, `vdl` held at each corner's lock point).
- An earlier switched-resistor pump made up and down depend on `vdl`, 45 % apart at ss. The
  present source-switched mirrors from a resistor reference replaced it.

Together these put the line 158, 231 and 98 ps short at tt, ss and ff (`benches/dll.py`,
schematic, before this fix).

## Fix

The tap side's first inverter is skewed, with a PMOS of 0.42 um and an NMOS of 3 um, both
0.15 um long. Its
trip point is 0.71 V at tt, 0.68 V at ss and 0.73 V at ff (DC sweep at each corner), so it
fires on the rising tap before the tap's 50 % point by the trip offset over the tap's slope.
That lead grows where the tap is slowest, at ss, as the lag it replaces does, and it also
covers the pump's 44 to 54 ps. The reference side keeps its 0.84/0.42 um inverter, since its
50 ps edge makes the trip point matter little there. `dll_pd_dummy` on `s4` copies the new
pair, so the slave's last tap still carries the detector's load. The pair draws no more
supply than before (74.7 uW for the detector at tt, both versions, vdl held at lock).

The sizes were chosen on a held-vdl deck. It has the master line with its four buffers and
`dll_pd`, with `vdl` held by a source at three or four points 3 mV apart around lock. The
pump's mean current over four cycles is read at each, and its zero crossing interpolated to
D - T.
It gave -160 ps at tt for the old pair, against -158 ps from the closed-loop bench.

| tap-side first inverter (PMOS / NMOS, um) | tt (ps) | ss (ps) | ff (ps) |
|---|---|---|---|
| 0.84 / 0.42, before | -160 | below -160, past the points run | -95 |
| 0.42 / 1.68 | -38 | -43 | -15 |
| 0.42 / 3, chosen | -3 | -2, at the last point run | +13 |

The held-vdl deck is schematic and nominal, one run each. These figures only ranked the sizes.

One more attempt, the pump's mirrors and sources at twice the width and twice the length
(for half their current mismatch), moved the settle point by -59 ps at tt and -87 ps at ss
for at most a few ps less spread under mismatch (below), so it was dropped.

## Results

| figure | tt | ss | ff |
|---|---|---|---|
| settled line delay minus one period, before (ps) | -158 | -231 | -98 |
| settled line delay minus one period, after (ps) | -9.2 | -6.9 | +5.7 |
| `dll_offset_ps`, after (ps) | 9.244 | 6.85 | 5.743 |
| settled line delay D (ns) | 9.991 | 9.993 | 10.006 |
| lock time from `rst` (us) | 0.33 | 0.64 | 0.19 |
| `vdl` where the DLL settles, mean over a cycle (V) | 0.9424 | 1.015 | 0.8966 |

The figures after the fix are from `signoff sim signoff/ribspur.toml model --corner C` at tt,
ss and ff on commit 49e3db4 (schematic, nominal, no mismatch), whose DLL lock run closes the
detector on the master line for 1 us from `rst`. `benches/dll.py` by hand, with a lock run of
1.6 us, gives -9.2, -6.8 and +7.5 ps and the same lock times, and an unchanged LSB, trim range,
stage delay and line power (`dll-design.md`). The figures before are from `benches/dll.py` by
hand on the previous detector. The line approaches one period from below at every corner and
its highest delay in the run is the settled one, so it never passes one period on the way to
two.

`dll.locked_vdl` still finds the `vdl` at which the open line delays one period, which the loop
bench uses as its preset. At tt it is 0.9426 V, 0.2 mV (about 7 ps of line delay) from where
the DLL settles, and at ss and ff it lies within 0.4 mV of it. The lock run now reports `vdl`
as its mean over each cycle. Sampled at the reference edges it read about 2 mV low, inside the
ripple of the pump's pulses and the line's gate kicks.

The model bench takes no extra run for the figure, which comes from the lock run the bench
already makes (about 6 single-thread minutes a corner, 1.8 to 2.4 of them in that run).

## What is left

- Mismatch moves the offset by more than the corners do. On own seeds 101, 102 and 103 the
  held-vdl deck gave -30, +9 and +18 ps at tt (nominal -3) and -35, +15 and +27 ps at ss
  (nominal -2), about 25 ps rms about nominal over the six. It comes from the whole
  detector. With the mismatch of one group of devices switched off at a time (`mult=1e6`,
  seed 101, tt), the pump's bias and sources take 9 ps of the 27 ps shift, the input pairs
  6, the flip-flops 5 and the switch drivers and reset 1. Halving it would take about four times the area of
  every device in the detector. It is not run under sign-off, and the spur row at ss under
  mismatch will include it.
- The figure does not include the stages' own spread. In the tt lock run the four stages take
  2.478, 2.520, 2.522 and 2.471 ns. The first takes ref's sharp edge and the last drives no
  further stage. The slave line has the same pattern, so r_k and f_k keep their alignment,
  but the compare instants carry that pattern too.
