* pfd: least time from reset release to a reference edge that the PFD still takes, tt
.include build/corners/tt.spice
.include spice/pfd.spice
.param gap=1n

* SUPPLY AND CLOCKS THROUGH 200 OHM
* rst falls at 20 ns; the reference rises gap later and the feedback 1 ns after it, as the
* phase buffers drive them.
vdd vdd 0 {vdd}
vref refs 0 pulse(0 {vdd} {20n+gap-10n} 40p 40p 4.96n 10n)
vfb fbs 0 pulse(0 {vdd} {21n+gap-10n} 40p 40p 4.96n 10n)
vrst rsts 0 pwl(0 {vdd} 20n {vdd} 20.05n 0)
rref refs ref 200
rfb fbs fb 200
rrst rsts rst 200

* DEVICE UNDER TEST AND ITS LOADS
xpfd vdd 0 ref fb up upb dn dnb rst pfd
cup up 0 30f
cupb upb 0 30f
cdn dn 0 30f

* A taken edge shows as up for about 1 ns after it; a missed one as dn from the feedback edge
* until the next reference edge.
.control
set num_threads=1
foreach g 0.1n 0.2n 0.3n 0.5n 0.8n 1.2n 2n
  alterparam gap=$g
  reset
  tran 2p 45n
  meas tran up_hi when v(up)=0.9 rise=1 from=20n
  meas tran dn_width trig v(dn) val=0.9 rise=1 td=20n targ v(dn) val=0.9 fall=1 td=20n
  echo "gap $g first up $&up_hi dn width $&dn_width"
end
quit
.endc
.end
