.subckt tspc_dummy vdd vss clk

* A running copy of stage 1 of tspc_div16, so the lane sees the same clock charge,
* Miller swings included. The reset devices are kept and held off.
xpd1 pd1 qb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copy of tspc_div16 stage 1
xpc1 x1 clk pd1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copy of tspc_div16 stage 1
xnd1 x1 qb1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of tspc_div16 stage 1
xpy1 y1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copy of tspc_div16 stage 1
xnx1 y1 x1 ny1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copy of tspc_div16 stage 1
xny1 ny1 clk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copy of tspc_div16 stage 1
xpq1 qb1 y1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of tspc_div16 stage 1
xnc1 qb1 clk nc1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of tspc_div16 stage 1
xnq1 nc1 y1 nr1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of tspc_div16 stage 1
xnr1 nr1 vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of tspc_div16 stage 1
xpr1 qb1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of tspc_div16 stage 1
xno1 q1 qb1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of tspc_div16 stage 1
xpo1 q1 qb1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of tspc_div16 stage 1

.ends tspc_dummy
