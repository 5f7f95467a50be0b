.subckt vcdl vdd vss in vdl p1 p2 p3 p4
xs1 vdd vss in p1 vdl vcdl_stage
xs2 vdd vss p1 p2 vdl vcdl_stage
xs3 vdd vss p2 p3 vdl vcdl_stage
xs4 vdd vss p3 p4 vdl vcdl_stage
.ends vcdl

.subckt vcdl_stage vdd vss in out vdl

* FIRST INVERTER
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unstarved rise, about 150 ps into the load
xn1 mid in s1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ switch, small drop at the starved current
xs1 s1 vdl vss vss sky130_fd_pr__nfet_01v8 w=20 l=1.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ starving source, large area for matching
xc1 mid vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.2 pF sets the delay and the power

* SECOND INVERTER
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as the first
xn2 out mid s2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as the first
xs2 s2 vdl vss vss sky130_fd_pr__nfet_01v8 w=20 l=1.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as the first
xc2 out vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ as the first

.ends vcdl_stage
