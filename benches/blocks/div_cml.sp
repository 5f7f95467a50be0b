* cml_div2 toggle check, sine clock through the tank's source impedance
.include build/corners/tt.spice
.include spice/cml_div2.spice

.param fin=3.2g amp=0.4 vcm=0.9

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
rib vdd ib 10k $ about 100 uA into the diode

* CLOCK
vckp ckps 0 sin({vcm} {amp} {fin} 0 0 0)
vckn ckns 0 sin({vcm} {amp} {fin} 0 0 180)
rckp ckps ckp 100 $ tank source impedance
rckn ckns ckn 100

xdiv vdd vss ckp ckn ib ip in qp qn cml_div2

* LOAD: two buffer input pairs a node
xgip 0 ip 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two buffer gates
xgin 0 in 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgqp 0 qp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgqn 0 qn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ic v(ip)=1.8 v(in)=1.4
.control
set num_threads=1
op
print v(ib) v(xdiv.tm) v(xdiv.sm) v(xdiv.hm) v(ip) v(in) i(vdd)
tran 2p 8n 0 2p
let vi = v(ip)-v(in)
let vq = v(qp)-v(qn)
meas tran t1 when vi=0 rise=4
meas tran t2 when vi=0 rise=8
let fout = 4/(t2-t1)
print fout
meas tran idd avg i(vdd) from=4n to=8n
meas tran vimax max vi from=4n to=8n

let pw = -idd*vdd
print pw vimax
wrdata build/work/div/div_cml.txt vi vq v(ckp) v(ckn)
quit
.endc
.end
