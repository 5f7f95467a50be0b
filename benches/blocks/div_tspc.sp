* tspc_div16 toggle check, clock with 40 ps edges through a buffer's output resistance
.include build/corners/tt.spice
.include spice/tspc_div16.spice

.param fin=1.6g

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* CLOCK AND RESET
vclk clks 0 pulse(0 {vdd} 0 40p 40p {0.5/fin-40p} {1/fin})
rclk clks clk 150 $ output resistance of the lane buffer
vrst rstbs 0 pwl(0 0 2n 0 2.1n {vdd})
rrst rstbs rstb 1k

xdiv vdd vss clk rstb out tspc_div16
xload out vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 32 fF, the slave line input and the counter

.control
set num_threads=1
tran 1p 24n 0 2p
meas tran vhold max v(out) from=0.3n to=2n
meas tran q1hold max v(xdiv.q1) from=0.3n to=2n
meas tran t1 when v(out)={vdd/2} rise=2
meas tran t2 when v(out)={vdd/2} rise=3
let fout = 1/(t2-t1)
print fout
meas tran idd avg i(vdd) from=t1 to=t2
meas tran vsup avg v(vdd) from=t1 to=t2
let pw = -idd*vsup
print pw
quit
.endc
.end
