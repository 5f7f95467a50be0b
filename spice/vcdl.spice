.subckt vcdl vdd vss in vdl p1 p2 p3 p4

* STAGES, A QUARTER PERIOD EACH AT LOCK
xstage1 vdd vss in p1 vdl vcdl_stage
xstage2 vdd vss p1 p2 vdl vcdl_stage
xstage3 vdd vss p2 p3 vdl vcdl_stage
xstage4 vdd vss p3 p4 vdl vcdl_stage

.ends vcdl

.subckt vcdl_stage vdd vss in out vdl

* Each inverter is starved on its falling edge only. A rising edge crosses the stage as a
* slow fall of mid and a fast rise of out, a falling edge the other way round, so both edges
* take the same time and the duty cycle holds down the line.

* FIRST INVERTER
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unstarved rise; wide, since its gate ramps slowly
xn1 mid in s1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ switch, small drop at the starved current
xs1 s1 vdl vss vss sky130_fd_pr__nfet_01v8 w=20 l=1.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ starving source, 30 um2 for 0.4 % stage matching
xc1 mid vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.3 pF sets the delay and most of the line's 0.9 mW

* SECOND INVERTER
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as the first
xn2 out mid s2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as the first
xs2 s2 vdl vss vss sky130_fd_pr__nfet_01v8 w=20 l=1.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as the first
xc2 out vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ as the first

.ends vcdl_stage
