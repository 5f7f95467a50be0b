* monitor preamplifier: levels and the gain from vmon - vmb to the latch inputs
.include build/corners/tt.spice
.include spice/monitor.spice
.option reltol=1e-4

* SUPPLY AND CONTROLS
* Inputs idle, pair (1, 4), swap low, no strobe; rst falls at 5 ns.
vdd vdd 0 {vdd}
vss vss 0 0
vsel1 sel1 0 0
vsel0 sel0 0 0
vswap swap 0 0
vstb strobe 0 0
vrst rsts 0 pwl(0 {vdd} 5n {vdd} 5.05n 0)
rrst rsts rst 1k

* PRESET
* 8 fF onto vmon: about 1.5 mV for the 38.5 mV step.
vpre pres 0 pwl(0 0 10n 0 10.2n 0.0385)
rpre pres pre 1k
xcpre pre vmon sky130_fd_pr__cap_mim_m3_1 w=2 l=2

xmon vdd vss vss vss vss vss vss vss vss vss sel1 sel0 swap rst strobe sign vmon monitor
csign sign vss 5f

.control
set num_threads=1
op
print v(xmon.vcm) v(xmon.vaz) v(xmon.pz) v(xmon.t1) v(xmon.d1a) i(vdd)
tran 10p 80n 0 50p
let din = v(vmon) - v(xmon.vmb)
let d1 = v(xmon.d1a) - v(xmon.d1b)
let g2 = v(xmon.g2a) - v(xmon.g2b)
let d3 = v(xmon.d3b) - v(xmon.d3a)
let gg = v(xmon.ga) - v(xmon.gb)
meas tran in0 find din at=9n
meas tran in1 find din at=70n
meas tran a0 find d1 at=9n
meas tran a1 find d1 at=70n
meas tran b0 find g2 at=9n
meas tran b1 find g2 at=70n
meas tran c0 find d3 at=9n
meas tran c1 find d3 at=70n
meas tran e0 find gg at=9n
meas tran e1 find gg at=70n
meas tran e30 find gg at=30n
let stage1 = (a1 - a0) / (in1 - in0)
let stages23 = (c1 - c0) / (b1 - b0)
let total = (e1 - e0) / (in1 - in0)
let settled_20ns = (e30 - e0) / (e1 - e0)
print stage1 stages23 total settled_20ns
.endc
.end
