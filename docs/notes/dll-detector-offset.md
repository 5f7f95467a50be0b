# DLL settles off one period

In the first closed-loop runs the master line settled 36 ps short of one period at tt with
a switched-resistor pump, and the estimate for ss was about 180 ps short. Later versions
still settle short, by 98 to 231 ps over the corners.

## Cause

- A switched-resistor pump gives (VDD - vdl)/R up and vdl/R down. At ss vdl sits at 1.02 V
  against VDD = 1.71 V, so down is 45 % stronger than up during the reset overlap, and the
  loop shifts the tap early to balance it.
- The tap rises over about 0.5 ns and ref in 50 ps. Even behind equal input inverters the tap
  side's flip-flop fires later after its 50 % point than the ref side does, which the loop
  also corrects by moving the tap early.
- The source-switched pump's turn-on is not charge-neutral: with equal sharp edges the
  detector alone settles 54 ps early at tt (`benches/blocks/dll_pd_offset.sp`).

## Fix

- The pump is now two source-switched mirrors from a resistor reference (about 50 uA each,
  with copies of the switches in the reference diodes), so up and down no longer depend on
  vdl. The bias nodes carry 1.25 pF each against the sources' turn-on.
- Both detector inputs pass through the same inverter pair.

## What is left, and why it stays

The error is common to the master and the slave line, which share vdl, so it adds no skew
between r_k and f_k. It only compresses the four compare instants by δ/4 each; for the
residual pulses at lock that puts a 100 MHz term about 4.4·δ/T of the 400 MHz one, about a
tenth of it at ss. The loop bench presets vdl for exactly one period (`locked_vdl`); the detector
then moves vdl by 0.2 mV (ff) to 8 mV (ss) in its first few hundred ns, which moves both lines
together.
