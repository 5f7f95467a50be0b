* cml_div2 and the four lane buffers with their lane loads, sine clock through the tank's source impedance
.include build/corners/tt.spice
.include spice/cml_div2.spice
.include spice/cml2cmos.spice
.include benches/lane_load.spice

.param fin=3.2g amp=0.4 vcm=0.9

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
vddl vddl 0 {vdd} $ lane loads on their own supply
rib vdd ib 10k $ about 100 uA into the diode

* CLOCK
vckp ckps 0 sin({vcm} {amp} {fin} 0 0 0)
vckn ckns 0 sin({vcm} {amp} {fin} 0 0 180)
rckp ckps ckp 100 $ tank source impedance
rckn ckns ckn 100

xdiv vdd vss ckp ckn ib ip in qp qn cml_div2
xbi vdd vss ip in lane_i cml2cmos
xbq vdd vss qp qn lane_q cml2cmos
xbib vdd vss in ip lane_ib cml2cmos
xbqb vdd vss qn qp lane_qb cml2cmos
xli vddl vss lane_i lane_load
xlq vddl vss lane_q lane_load
xlib vddl vss lane_ib lane_load
xlqb vddl vss lane_qb lane_load

.ic v(ip)=1.49 v(in)=1.48 v(qp)=1.485 v(qn)=1.485
.control
set num_threads=1
tran 1p 12n 0 1p
meas tran idd avg i(vdd) from=6n to=12n
let pw = -idd*vdd
print pw
wrdata build/work/div/div_lanes.txt v(lane_i) v(lane_q) v(lane_ib) v(lane_qb) v(ip)-v(in) v(qp)-v(qn) v(xbi.e) v(xbi.b) v(ip) v(in) v(qp) v(qn)
quit
.endc
.end
