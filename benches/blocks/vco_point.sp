* vco at one band and control voltage, fed by bias and loaded by cml_div2, tt
.include build/corners/tt.spice
.include spice/ind_pi.spice
.include spice/vco.spice
.include spice/bias.spice
.include spice/cml_div2.spice
.option method=trap

.param code=8 vc=0.9

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vddvco vddv 0 {vdd}
ren vdd en 10k

* BIAS
xbias vdd vss en vsearch ib_cp ib_vco ib_cml ib_pb bias

* CONTROL AND BAND CODE THROUGH SOURCE RESISTANCE
vctl vc 0 {vc}
rctl vc vctrl 1k
vb0 d0 0 {vdd*(code-2*floor(code/2))}
vb1 d1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb2 d2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb3 d3 0 {vdd*floor(code/8)}
rb0 d0 b0 1k
rb1 d1 b1 1k
rb2 d2 b2 1k
rb3 d3 b3 1k

* VCO AND ITS LOAD
xvco vddv vss vctrl b0 b1 b2 b3 ib_vco outp outn vco
xdiv vdd vss outp outn ib_cml ip in qp qn cml_div2

* start-up kick, released at t = 0
.ic v(outp)=0.95 v(outn)=0.85

.control
set num_threads=1
tran 6.25p 12n 0 6.25p
let vd = v(outp)-v(outn)
let vi = v(ip)-v(in)
meas tran t1 when vd=0 rise=20
meas tran t2 when vd=0 rise=30
let fvco = 10/(t2-t1)
meas tran d1 when vi=0 rise=8
meas tran d2 when vi=0 rise=13
let fdiv = 5/(d2-d1)
meas tran vdmax max vd from=8n to=12n
meas tran vdmin min vd from=8n to=12n
meas tran cm avg v(outp) from=8n to=12n
meas tran idd avg i(vddvco) from=8n to=12n
meas tran vsup avg v(vddv) from=8n to=12n
let swing = (vdmax-vdmin)/2
let pvco = -idd*vsup
print fvco
print fdiv
print swing
print pvco
quit
.endc
.end
