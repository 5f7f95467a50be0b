.subckt cml2cmos vdd vss inp inn out

* INPUT COUPLING
* The CML levels sit 0.3 V under VDD, above any CMOS trip point, so each side is
* AC-coupled into an inverter held at its own trip point by a feedback resistor. inn feeds
* the a side and inp the c side, because the path from a to out has three inversions.
* The feedback resistors are long and wide. Each feeds a ramp from the inverter's output back
* into its input against the CML edge, so its value and its mismatch move the crossing. At
* 15 kohm on 0.35 x 2 um they made half of the lane skew's variance.
xca inn a sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, about 5x the inverter input
xcc inp c sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF
xra b a vss sky130_fd_pr__res_xhigh_po_1p41 l=16 $ about 23 kohm, 1 % sigma, 5 ns with the coupling
xrc d c vss sky130_fd_pr__res_xhigh_po_1p41 l=16 $ about 23 kohm

* SELF-BIASED INVERTERS
* Only the rising lane edge is timed. It follows b rising and d falling, so those devices
* are the wide ones.
xna b a vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ sets the a side's gain with xpa
xpa b a vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ b rising
xnc d c vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ d falling
xpc d c vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ off edge, small for current

* TURNOVER OF THE D SIDE
* AC-coupled and self-biased too, so the trip point of xnc and xpc does not set the crossing.
xcd d dg sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, about 4x the gate
xrd d2 dg vss sky130_fd_pr__res_xhigh_po_1p41 l=16 $ about 23 kohm
xnd d2 dg vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ off edge
xpd d2 dg vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ d2 rising

* INTERPOLATOR
* b and d2 pull e down together. The b side, which follows the falling edge of inn, weighs
* two thirds: the divider's falling CML edges are steered by its clock and move less under
* mismatch than its rising ones, which its load resistors set.
xni1 e b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ two thirds of e's fall
xpi1 e b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ off edge
xni2 e d2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one third of e's fall
xpi2 e d2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ off edge

* OUTPUT
xn4 out e vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ lane falling, untimed
xp4 out e vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ drives the 250 fF lane load

.ends cml2cmos
