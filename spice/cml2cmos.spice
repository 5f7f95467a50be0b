.subckt cml2cmos vdd vss inp inn out

* INPUT COUPLING
* The CML levels sit 0.3 V under VDD, above any CMOS trip point, so each side is
* AC-coupled into an inverter held at its own trip point by a feedback resistor.
xcp inp a sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, about 7x the inverter input
xcn inn c sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF
xrfp b a vss sky130_fd_pr__res_xhigh_po_0p35 l=2 $ about 15 kohm, 3.5 ns bias time constant
xrfn d c vss sky130_fd_pr__res_xhigh_po_0p35 l=2 $ about 15 kohm

* SELF-BIASED INVERTERS
* The two sides stay apart until the interpolator. Tied together here, each side's
* feedback would fight the other's and the skew grows several times.
xna b a vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ width for threshold matching
xpa b a vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ the PMOS sets most of the skew
xnc d c vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ width for threshold matching
xpc d c vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ the PMOS sets most of the skew
xnd d2 d vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ turns d over to match b
xpd d2 d vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ turns d over to match b

* INTERPOLATOR
* b (from inp) and d2 (from inn) drive e together, so the lane edge sits midway between
* the two single-ended crossings, close to the differential one.
xni1 e b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half of e's drive
xpi1 e b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ half of e's drive
xni2 e d2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ other half
xpi2 e d2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ other half

* OUTPUT TAPER
xn3 f e vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fanout 2.5 from e
xp3 f e vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fanout 2.5 from e
xn4 out f vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ drives the 250 fF lane load
xp4 out f vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ drives the 250 fF lane load

.ends cml2cmos
