.subckt logic_load vdd vss in

* FLOP CLOCK INPUTS
* Six of the logic's flops on one tap, each with the standard cell's 0.42/0.64 um clock
* inverter. One wide device a side, not m=6, as in lane_load.
xn out in vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=6.1 ps=6.1 $ 6 x 0.42 um gates
xp out in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=3.84 l=0.15 ad=1.1136 as=1.1136 pd=8.26 ps=8.26 $ 6 x 0.64 um hvt gates, as the cells

* ROUTE
cw_tap in vss 30f $ 150 um of route to the logic at 0.2 fF/um

.ends logic_load
