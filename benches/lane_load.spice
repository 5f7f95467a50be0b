.subckt lane_load vdd vss in

* SAMPLER CLOCK INPUTS
* 210 fF of gate charge over a full swing (tt), as seven 8/16 um inverters would take. One
* wide device a side, not m=7: the kit draws one mismatch value for all copies of an
* m= instance, which would move the whole load together.
xn out in vss vss sky130_fd_pr__nfet_01v8 w=56 l=0.15 ad=16.24 as=16.24 pd=112.58 ps=112.58 $ 7 x 8 um gates
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=112 l=0.15 ad=32.48 as=32.48 pd=224.58 ps=224.58 $ 2:1 for a mid-rail threshold

* ROUTE
cw_lane in vss 40f $ 200 um of lane route at 0.2 fF/um

.ends lane_load
