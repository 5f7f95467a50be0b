* pump charge per reference cycle against a common phase error of all four PFDs
.include build/corners/tt.spice
.include spice/bias.spice
.include spice/pfd.spice
.include spice/cp4.spice
.include spice/monitor.spice
.include spice/lksamp.spice

.param phi=0 vout=0.93
.param tr=40p pw=4.96n per=10n

* SUPPLY AND PUMP BIAS, THE BIAS BLOCK'S OTHER OUTPUTS INTO THEIR BLOCKS' DIODES
vdd vdd 0 {vdd}
vss vss 0 0
xbias vdd vss vdd vsearch ib bvco bcml bpb bias
xlvco bvco bvco vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlcml bcml bcml vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlpb bpb bpb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
vo o 0 {vout}

* MASTER AND SLAVE PHASES, fb behind ref by phi
vr1 r1s 0 pulse(0 {vdd} 1n {tr} {tr} {pw} {per})
vr2 r2s 0 pulse(0 {vdd} 3.5n {tr} {tr} {pw} {per})
vr3 r3s 0 pulse(0 {vdd} 6n {tr} {tr} {pw} {per})
vr4 r4s 0 pulse(0 {vdd} 8.5n {tr} {tr} {pw} {per})
vf1 f1s 0 pulse(0 {vdd} {1n+phi} {tr} {tr} {pw} {per})
vf2 f2s 0 pulse(0 {vdd} {3.5n+phi} {tr} {tr} {pw} {per})
vf3 f3s 0 pulse(0 {vdd} {6n+phi} {tr} {tr} {pw} {per})
vf4 f4s 0 pulse(0 {vdd} {8.5n+phi} {tr} {tr} {pw} {per})
rr1 r1s r1 200
rr2 r2s r2 200
rr3 r3s r3 200
rr4 r4s r4 200
rf1 f1s f1 200
rf2 f2s f2 200
rf3 f3s f3 200
rf4 f4s f4 200
rpfd vss prst 1k

* BLOCKS
xpfd1 vdd vss r1 f1 up1 upb1 dn1 dnb1 prst pfd
xpfd2 vdd vss r2 f2 up2 upb2 dn2 dnb2 prst pfd
xpfd3 vdd vss r3 f3 up3 upb3 dn3 dnb3 prst pfd
xpfd4 vdd vss r4 f4 up4 upb4 dn4 dnb4 prst pfd
xcp vdd vss upb1 upb2 upb3 upb4 dn1 dn2 dn3 dn4 ib vdd vss vsearch o o cp4
xmon vdd vss up1 up2 up3 up4 dn1 dn2 dn3 dn4 vss vss vss vdd vss sign vmon vmb vss monitor
xlk vdd vss up1 up2 up3 up4 dn1 dn2 dn3 dn4 r1 r2 r3 r4 late lksamp

* WIRE LOADS
* The loop's own estimates. Without cw_up and lksamp, upb fell 16 ps before dn rose.
cw_r1 r1 vss 12f
cw_r2 r2 vss 12f
cw_r3 r3 vss 12f
cw_r4 r4 vss 12f
cw_f1 f1 vss 10f
cw_f2 f2 vss 10f
cw_f3 f3 vss 10f
cw_f4 f4 vss 10f
cw_upb1 upb1 vss 20f
cw_upb2 upb2 vss 20f
cw_upb3 upb3 vss 20f
cw_upb4 upb4 vss 20f
cw_dn1 dn1 vss 20f
cw_dn2 dn2 vss 20f
cw_dn3 dn3 vss 20f
cw_dn4 dn4 vss 20f
cw_up1 up1 vss 16f
cw_up2 up2 vss 16f
cw_up3 up3 vss 16f
cw_up4 up4 vss 16f

* Charge into out over the second and third cycles, in fC a cycle; positive charges the filter.
* First at phi = 0 over the loop's range of vctrl, then against phi at the typical lock point.
* A step limit of 20 ps moved the result by 0.6 fC, so the step is held to 10 ps.
.control
set num_threads=1
foreach voutv 0.85 0.93 1.0
  alterparam vout=$voutv
  reset
  tran 5p 31n 0 10p
  meas tran qout integ i(vo) from=10.5n to=30.5n
  let q_fc = qout/2*1e15
  echo "vout $voutv phi 0 charge_fc $&q_fc"
end
alterparam vout=0.93
foreach phiv -20p -5p 5p 20p
  alterparam phi=$phiv
  reset
  tran 5p 31n 0 10p
  meas tran qout integ i(vo) from=10.5n to=30.5n
  let q_fc = qout/2*1e15
  echo "vout 0.93 phi $phiv charge_fc $&q_fc"
end
.endc
.end
