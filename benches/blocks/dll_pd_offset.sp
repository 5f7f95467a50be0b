* dll_pd net pump current against tap-to-ref offset, vdl held, tt
.include build/corners/tt.spice
.include spice/dll_pd.spice
.param dly=0 trise=50p

* CLOCKS THROUGH 50 OHM
vref ref_src 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
rref ref_src ref 50
vp4 p4_src 0 pulse(0 {vdd} {2n+dly} {trise} {trise} 4.95n 10n)
rp4 p4_src p4 50

* DEVICE UNDER TEST
vdd vdd 0 {vdd}
vrst rst 0 0
vdl vdl 0 0.94
xpd vdd 0 ref p4 rst vdl dll_pd

* i(vdl) is positive while the detector charges vdl. Its zero is where the loop settles;
* trise=600p gives the tap its own slow edge.
.control
set num_threads=1
foreach d -150p -100p -50p 0 50p 100p
  alterparam dly=$d
  reset
  tran 2p 60n
  meas tran i_net avg i(vdl) from=20n to=60n
  echo "offset $d net current $&i_net"
end
quit
.endc
.end
