* lksamp: four PFDs at 2.5 ns spacing, late per cycle against fb lag and a PFD a cycle away
.include build/corners/tt.spice
.include spice/pfd.spice
.include spice/lksamp.spice
.include spice/cp4.spice
.include spice/monitor.spice

.param lag1=0.2n lag2=0.2n lag3=0.2n lag4=0.2n away3=0
.param tr=40p pw=4.96n per=10n

* SUPPLY AND PUMP BIAS
vdd vdd 0 {vdd}
vss vss 0 0
iib vdd ib 125u
vo o 0 {vdd/2}

* MASTER TAPS AND SLAVE PHASES
* f_k is r_k + lag_k. With away3 = 1, PFD 3 leaves reset before its first fb edge, so it
* pairs that edge with the next r3 and sees fb leading by 10 ns - lag3.
vr1 r1s 0 pulse(0 {vdd} 1n {tr} {tr} {pw} {per})
vr2 r2s 0 pulse(0 {vdd} 3.5n {tr} {tr} {pw} {per})
vr3 r3s 0 pulse(0 {vdd} 6n {tr} {tr} {pw} {per})
vr4 r4s 0 pulse(0 {vdd} 8.5n {tr} {tr} {pw} {per})
vf1 f1s 0 pulse(0 {vdd} {1n+lag1} {tr} {tr} {pw} {per})
vf2 f2s 0 pulse(0 {vdd} {3.5n+lag2} {tr} {tr} {pw} {per})
vf3 f3s 0 pulse(0 {vdd} {6n+lag3} {tr} {tr} {pw} {per})
vf4 f4s 0 pulse(0 {vdd} {8.5n+lag4} {tr} {tr} {pw} {per})
rr1 r1s r1 200
rr2 r2s r2 200
rr3 r3s r3 200
rr4 r4s r4 200
rf1 f1s f1 200
rf2 f2s f2 200
rf3 f3s f3 200
rf4 f4s f4 200

* PFD RELEASE
* Each PFD leaves reset 1.5 ns before its second reference edge, as the sequencer does,
* and PFD 3 before its first fb edge when away3 = 1.
vrst1 rst1s 0 pwl(0 {vdd} 9.5n {vdd} 9.55n 0)
vrst2 rst2s 0 pwl(0 {vdd} 12n {vdd} 12.05n 0)
vrst3 rst3s 0 pwl(0 {vdd} {14.5n-away3*8n} {vdd} {14.55n-away3*8n} 0)
vrst4 rst4s 0 pwl(0 {vdd} 17n {vdd} 17.05n 0)
rrst1 rst1s rst1 1k
rrst2 rst2s rst2 1k
rrst3 rst3s rst3 1k
rrst4 rst4s rst4 1k

* PFDS
xpfd1 vdd vss r1 f1 up1 upb1 dn1 dnb1 rst1 pfd
xpfd2 vdd vss r2 f2 up2 upb2 dn2 dnb2 rst2 pfd
xpfd3 vdd vss r3 f3 up3 upb3 dn3 dnb3 rst3 pfd
xpfd4 vdd vss r4 f4 up4 upb4 dn4 dnb4 rst4 pfd

* BLOCK AND ITS LOAD
xlk vdd vss up1 up2 up3 up4 dn1 dn2 dn3 dn4 r1 r2 r3 r4 late lksamp
clate late vss 5f

* PFD LOADS
xcp vdd vss upb1 upb2 upb3 upb4 dn1 dn2 dn3 dn4 ib vdd vss vss o o cp4
xmon vdd vss up1 up2 up3 up4 dn1 dn2 dn3 dn4 vss vss vss vdd vss sign vmon vmb vss monitor
cwu1 upb1 vss 20f
cwu2 upb2 vss 20f
cwu3 upb3 vss 20f
cwu4 upb4 vss 20f
cwd1 dn1 vss 20f
cwd2 dn2 vss 20f
cwd3 dn3 vss 20f
cwd4 dn4 vss 20f
cwm1 up1 vss 16f
cwm2 up2 vss 16f
cwm3 up3 vss 16f
cwm4 up4 vss 16f

.control
set num_threads=1
* CASES
* All four at 0.2, 1.9, 2.7 and 7 ns; PFD 1 alone at 2.7 ns (hold of the retime flop);
* PFD 4 alone at 2.7 ns (its setup); PFD 3 alone a cycle away, fb 9 ns ahead of r3.
compose lag1s values 0.2n 1.9n 2.7n 7n 2.7n 0.2n 0.2n
compose lag2s values 0.2n 1.9n 2.7n 7n 0.2n 0.2n 0.2n
compose lag3s values 0.2n 1.9n 2.7n 7n 0.2n 0.2n 1n
compose lag4s values 0.2n 1.9n 2.7n 7n 0.2n 2.7n 0.2n
compose aways values 0 0 0 0 0 0 1
foreach k 0 1 2 3 4 5 6
  let lag1v = lag1s[$k]
  let lag2v = lag2s[$k]
  let lag3v = lag3s[$k]
  let lag4v = lag4s[$k]
  let awayv = aways[$k]
  alterparam lag1=$&lag1v
  alterparam lag2=$&lag2v
  alterparam lag3=$&lag3v
  alterparam lag4=$&lag4v
  alterparam away3=$&awayv
  reset
  tran 5p 55n 0 20p
  echo "case $k: lag1 $&lag1v lag2 $&lag2v lag3 $&lag3v lag4 $&lag4v away3 $&awayv"

  * LATE PER CYCLE
  * Read 5 ns after each rising edge of r2. Sampler 1 first sees PFD 1 at 13.5 ns and
  * sampler 4 first sees PFD 4 at 21 ns; both reach late at 23.5 ns.
  meas tran l1 find v(late) at=18.5n
  meas tran l2 find v(late) at=28.5n
  meas tran l3 find v(late) at=38.5n
  meas tran l4 find v(late) at=48.5n
  meas tran lmax max v(late) from=28.5n to=55n
  meas tran lmin min v(late) from=28.5n to=55n
  echo "case $k: late at 18.5 28.5 38.5 48.5 ns: $&l1 $&l2 $&l3 $&l4; from 28.5 ns on $&lmin to $&lmax"

  * RETIME FLOP AT THE R2 EDGE OF 13.5 NS
  let v10 = 0.1*v(vdd)[0]
  let v50 = 0.5*v(vdd)[0]
  let v90 = 0.9*v(vdd)[0]
  meas tran t_r2 when v(r2)=$&v50 rise=2
  meas tran t_ck when v(xlk.ck)=$&v50 fall=2
  meas tran xpk max v(xlk.x) from=13.4n to=13.7n
  meas tran yend find v(xlk.y) at=18n
  let d_ck = (t_ck - t_r2)/1p
  echo "case $k: r2 to ck $&d_ck ps, x peak to 13.7 ns $&xpk, y at 18 ns $&yend"
  if $k = 4
    * held1 falls after the edge that the flop captures on; x must not move before y is up
    meas tran t_y when v(xlk.y)=$&v90 td=13.4n rise=1
    meas tran t_held1 when v(xlk.held1)=$&v50 td=13.4n fall=1
    meas tran t_x when v(xlk.x)=$&v10 td=13.4n rise=1
    let d_y = (t_y - t_r2)/1p
    let d_held1 = (t_held1 - t_r2)/1p
    let d_x = (t_x - t_r2)/1p
    meas tran x_cap find v(xlk.x) when v(xlk.y)=$&v90 td=13.4n rise=1
    let margin = d_x - d_y
    echo "case $k: hold, from r2 (ps): y up 90 % $&d_y, held1 down 50 % $&d_held1, x up 10 % $&d_x, margin $&margin; x at y 90 % $&x_cap"
  end
  if $k = 5
    * sampler 4 to the flop: 2.5 ns from r1 to r2
    meas tran t_r1 when v(r1)=$&v50 rise=3
    meas tran t_r2s when v(r2)=$&v50 rise=3
    meas tran t_xs when v(xlk.x)=$&v90 td=20.9n rise=1
    let d_xs = (t_xs - t_r1)/1p
    let slack = (t_r2s - t_xs)/1p
    echo "case $k: setup, r1 to x up 90 % $&d_xs ps, slack to r2 $&slack ps"
  end

  * TAP LOADS
  * Charge each tap takes at its rising edge, PFD ref input included.
  meas tran q1 integ i(vr1) from=40.9n to=41.6n
  meas tran q2 integ i(vr2) from=43.4n to=44.1n
  meas tran q3 integ i(vr3) from=45.9n to=46.6n
  meas tran q4 integ i(vr4) from=48.4n to=49.1n
  let q1f = -q1/1f
  let q2f = -q2/1f
  let q3f = -q3/1f
  let q4f = -q4/1f
  echo "case $k: tap charge (fC) r1 $&q1f r2 $&q2f r3 $&q3f r4 $&q4f"
end
.endc
.end
