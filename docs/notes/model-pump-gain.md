# Model: pump gain from charge against skew

## What we saw

The first run of `pump_gain.measure_gain` (tt, out at 0.93 V, schematic, two cycles dropped
at the start, two read at each skew) gave a gain of 981 uA. The line through the five charges
was bent, with 782 uA from -20 ps to zero and 1205 uA from zero to +20 ps, and the two cycles
read at one skew differed by up to 0.8 fC.

## Cause

The charge was still drifting. The operating point leaves `cp4`'s decoupled bias gates (ib,
nb, pb and pcas) where no event has kicked them, and the first pulses move them. A run at ss
with the skew held at zero showed pcas rise by 23 mV in the first two cycles and fall back
with a time constant of about six cycles. The charge at zero skew went from -9.4 fC to
-7.8 fC over the first ten cycles and settled near -4 fC. At tt the time constant is about
three cycles. A change of skew moves the bias far less, and one cycle after it the charge was
within 0.04 fC of where it settled.

## Fix

- The first cycles run at zero skew and are dropped, then each skew gets one cycle to
  settle and one to read.
- The skews run in the order -5, +20, -20, 0, +5 ps. The sum of skew times place is zero, so
  a linear drift leaves the slope alone.

At ss (out at 0.999 V) the gain read 796.8 uA after 12 cycles, 800.6 after 16, 802.3 after 20
and 803.4 after 30. With 30 cycles the four slopes between neighbouring skews lie within
0.80 and 0.805 fC/ps. At tt, 12 and 24 cycles gave 1003.4 and 1005.2 uA. We took 16, about
0.35 % low at ss, to keep the run near 80 s of CPU.

The pump's bias legs and force buffer have changed since. On today's pump 8 cycles of warm-up
read the gain within 0.04 % of 40 at tt, ss and ff (1010.28, 808.08 and 1261.81 uA against
1010.18, 807.76 and 1261.85, `signoff sim` model runs, `docs/notes/ci-cpu-time.md`), so the
run now warms up for 8.

## Time step

At tt the gain was 1003.4 uA with a 10 ps step limit, 1005.7 uA with 5 ps, 963.6 uA with
20 ps, and 847 uA with 50 ps (hand runs, 12 cycles dropped, out at 0.9769 V). The limit stays
at 10 ps.

## The filter in place of the source

The brief for the measurement holds out on a source. To see whether the moving pump node
changes the gain in the loop, we ran the same deck with out on `lpf`, `cw_cp_out` and 0.57 pF
on vctrl, vctrl held at the lock point and the charge read through a 0 V source (a hand run
on a copy of the deck, working tree of branch wip-icp at 2d11e75, schematic). The gain was
1001.4 uA at tt and 795.2 uA at ss, against 1004.7 and 800.0 uA with out held. The filter
node moves the gain by under 1 %.

## What this leaves open

The gain equals the DC current within 0.7 % at tt, ss and ff, and the model bench's
bandwidth moved by at most 0.03 MHz. The 5 to 9 % between the DC current and the charge a
skew delivers did not appear on this deck, so the pump current can't account for a
transistor loop 12 to 19 % slower than the model. We have not found that cause.
