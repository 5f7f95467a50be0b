* master vcdl tap delays and supply power at one vdl, tt
.include build/corners/tt.spice
.include spice/vcdl.spice
.include spice/phase_buf.spice
.include spice/dll_pd.spice

* SUPPLIES AND CLOCK
vdd vdd 0 {vdd}
vline vddl 0 {vdd}
vref ref_src 0 pulse(0 {vdd} 1n 50p 50p 4.95n 10n)
rref ref_src ref 50
cw_ref ref 0 40f
vvdl vdl 0 0.9424
iib vdd ib 40u

* LINE AND ITS LOADS
* The buffers only load the taps here, so four of them take half of ib_pb.
xmaster vddl 0 ref vdl m1 m2 m3 m4 vcdl
xpb1 vdd 0 m1 ib 0 0 0 0 vdd r1 phase_buf
xpb2 vdd 0 m2 ib 0 0 0 0 vdd r2 phase_buf
xpb3 vdd 0 m3 ib 0 0 0 0 vdd r3 phase_buf
xpb4 vdd 0 m4 ib 0 0 0 0 vdd r4 phase_buf
xpd vdd 0 ref m4 vdd vdl_spare dll_pd

.control
set num_threads=1
tran 10p 30n
meas tran tap1 trig v(ref) val=0.9 rise=2 targ v(m1) val=0.9 rise=2
meas tran tap2 trig v(ref) val=0.9 rise=2 targ v(m2) val=0.9 rise=2
meas tran tap3 trig v(ref) val=0.9 rise=2 targ v(m3) val=0.9 rise=2
meas tran tap4 trig v(ref) val=0.9 rise=2 targ v(m4) val=0.9 rise=2
meas tran iline avg i(vline) from=11n to=21n
let pline = -1.8 * iline
echo "line power $&pline W"
quit
.endc
.end
