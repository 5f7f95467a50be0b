.subckt tap_buf vdd vss in out

* INPUT
* Small, because the phase buffer that drives it also drives a PFD input; every tap gets
* one, so master and slave taps carry the same extra load.
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ about 2 fF on the tap
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 2 fF on the tap

* OUTPUT
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about 150 ps edges into 40 fF of flop clocks and route
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ trip near mid-rail

.ends tap_buf
