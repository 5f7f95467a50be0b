* lksamp on PFD 1: late after two reference cycles for fb lags around T/4
.include build/corners/tt.spice
.include spice/pfd.spice
.include spice/lksamp.spice
.include spice/cp4.spice
.include spice/monitor.spice

.param lag=2n
.param tr=40p pw=4.96n per=10n

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* CLOCKS: ref, fb behind it by lag, and master tap r2 a quarter period after ref
vref refs 0 pulse(0 {vdd} 1n {tr} {tr} {pw} {per})
vfb fbs 0 pulse(0 {vdd} {1n+lag} {tr} {tr} {pw} {per})
vr2 r2s 0 pulse(0 {vdd} 3.5n {tr} {tr} {pw} {per})
rref refs ref 200
rfb fbs fb 200
rr2 r2s r2 200
rpfd vss prst 1k

* BLOCKS AND LOADS
xpfd vdd vss ref fb up upb dn dnb prst pfd
xlk vdd vss up dn r2 late lksamp
xmon1 vdd vss up vss vss vss dn vss vss vss vss vss vss vdd vss sign vmon monitor
xcp vdd vss upb vdd vdd vdd dn vss vss vss ib vdd vss vss o cp4
iib vdd ib 25u
vo o 0 {vdd/2}
clate late vss 5f

.control
set num_threads=1
foreach lagv 0.5n 1.7n 1.9n 2.1n 2.3n 2.5n 4n 7n
  alterparam lag=$lagv
  reset
  tran 5p 24n 0 20p
  meas tran late_v find v(late) at=23.9n
  meas tran late_pk max v(late) from=4n to=24n
  echo "lag $lagv late $&late_v peak $&late_pk"
end
.endc
.end
