* monitor: four PFDs at 2.5 ns spacing, slave phase 2 skewed by -5 and +5 ps, both chop states
.include build/corners/tt.spice
.include spice/pfd.spice
.include spice/cp4.spice
.include spice/monitor.spice

.param skew=5p
.param tr=40p pw=4.96n per=10n

* SUPPLY AND PUMP BIAS
vdd vdd 0 {vdd}
vss vss 0 0
iib vdd ib 125u
vo o 0 {vdd/2}

* MASTER AND SLAVE PHASES
* Phase 2 is the one moved; sel = 01 picks the pair (2, 1).
vr1 r1s 0 pulse(0 {vdd} 1n {tr} {tr} {pw} {per})
vr2 r2s 0 pulse(0 {vdd} 3.5n {tr} {tr} {pw} {per})
vr3 r3s 0 pulse(0 {vdd} 6n {tr} {tr} {pw} {per})
vr4 r4s 0 pulse(0 {vdd} 8.5n {tr} {tr} {pw} {per})
vf1 f1s 0 pulse(0 {vdd} 1n {tr} {tr} {pw} {per})
vf2 f2s 0 pulse(0 {vdd} {3.5n+skew} {tr} {tr} {pw} {per})
vf3 f3s 0 pulse(0 {vdd} 6n {tr} {tr} {pw} {per})
vf4 f4s 0 pulse(0 {vdd} 8.5n {tr} {tr} {pw} {per})
vref refs 0 pulse(0 {vdd} 8.3n {tr} {tr} {pw} {per})
rr1 r1s r1 200
rr2 r2s r2 200
rr3 r3s r3 200
rr4 r4s r4 200
rf1 f1s f1 200
rf2 f2s f2 200
rf3 f3s f3 200
rf4 f4s f4 200
rref refs ref 200
cw_ref ref vss 60f

* CONTROLS
* rst, swap and strobe change on the rising edge of tap r3, between the pulses of the
* pair: reset until rel, swap low for eight cycles, high for eight, then the strobe. The
* pump's switched-capacitor reference starts from no current at the operating point, so
* rst stays high for 80 cycles while it settles.
.param rel=806n
vsel1 sel1s 0 0
vsel0 sel0s 0 {vdd}
vswap swaps 0 pwl(0 0 {rel+80n} 0 {rel+80.05n} {vdd})
vrst rsts 0 pwl(0 {vdd} {rel} {vdd} {rel+0.05n} 0)
vstb stbs 0 pwl(0 0 {rel+160n} 0 {rel+160.05n} {vdd})
rsel1 sel1s sel1 1k
rsel0 sel0s sel0 1k
rswap swaps swap 1k
rrst rsts rst 1k
rstb stbs strobe 1k
rpfd vss prst 1k

* BLOCKS UNDER TEST AND THEIR LOADS
xpfd1 vdd vss r1 f1 up1 upb1 dn1 dnb1 prst pfd
xpfd2 vdd vss r2 f2 up2 upb2 dn2 dnb2 prst pfd
xpfd3 vdd vss r3 f3 up3 upb3 dn3 dnb3 prst pfd
xpfd4 vdd vss r4 f4 up4 upb4 dn4 dnb4 prst pfd
xcp vdd vss upb1 upb2 upb3 upb4 dn1 dn2 dn3 dn4 ib vdd vss vss o o cp4
xmon vdd vss up1 up2 up3 up4 dn1 dn2 dn3 dn4 sel1 sel0 swap rst strobe sign vmon vmb ref monitor
csign sign vss 5f

.control
set num_threads=1
foreach skewv -5p 5p
  alterparam skew=$skewv
  reset
  tran 5p 969n 0 5p
  meas tran va0 find v(vmon) at=805.9n
  meas tran va1 find v(vmon) at=885.9n
  meas tran vb1 find v(vmb) at=885.9n
  meas tran va2 find v(vmon) at=965.9n
  meas tran vb2 find v(vmb) at=965.9n
  meas tran sgn find v(sign) at=968.5n
  let diff_mv = 1000*(va2-vb2)
  let half_a_mv = 1000*(va1-va0)
  let half_b_mv = 1000*(vb2-vb1)
  echo "skew $skewv diff_mv $&diff_mv half_a_mv $&half_a_mv half_b_mv $&half_b_mv sign $&sgn"
end
.endc
.end
