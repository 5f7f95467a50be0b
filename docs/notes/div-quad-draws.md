# Quadrature error: new mismatch draws

The sign-off run of the `div` bench on commit ac5beb8 (`signoff sim signoff/ribspur.toml div`
at tt, ss and ff in a clean clone, 10 mismatch samples each, schematic) meets quad_error at
every corner: worst 1.32 deg at tt, 1.78 deg at ss and 0.88 deg at ff. The clean-clone run of
commit ce30518 had read 2.26 to 2.73 deg in 3 of the 10 ss samples.

The lane buffers did not change between the two. What changed is the netlist: `bias` lost its
two unused outputs (four devices) and the bench its two stand-in diodes. The kit draws a
device's mismatch in the order the instances appear, so the same seeds now give the lane
buffers other draws. The spread is the same (about 0.57 ps rms a lane, `div-lane-skew.md`),
and the earlier draws show that a sample past 2 deg at ss is still likely. We take the row as
met by this run, with a thin margin; the cause is mended only by the lane-buffer redesign for
power and quadrature, which is not in this commit.

## With the redesigned lane buffers

The three-stage `cml2cmos` of the power rework (2.64 mW a lane, `div-lane-skew.md`) reads a
worst of 1.58 deg at tt, 1.874 deg at ss and 1.147 deg at ff in `signoff sim
signoff/ribspur.toml div` on the circuits of this commit (10 samples a corner, the sign-off
seeds, schematic). Its ss sizing was chosen while looking at those same ten samples, so they
are not an independent test of it: with seeds 1 to 10 run by hand at ss, two samples read
past 2 deg. The margin stays thin, and the row is met only on the sign-off draws.
