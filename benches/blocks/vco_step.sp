* vco frequency after a 100 mV vctrl step, band 7, fed by bias and loaded by cml_div2, tt
.include build/corners/tt.spice
.include spice/ind_pi.spice
.include spice/vco.spice
.include spice/bias.spice
.include spice/cml_div2.spice
.option method=trap

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vddvco vddv 0 {vdd}
ren vdd en 10k

* BIAS
xbias vdd vss en vsearch ib_cp ib_vco ib_cml ib_pb bias

* CONTROL STEP AT 30 NS, BAND 7
vctl vc 0 pwl(0 0.85 30n 0.85 30.1n 0.95)
rctl vc vctrl 1k
vb0 d0 0 {vdd}
vb1 d1 0 {vdd}
vb2 d2 0 {vdd}
vb3 d3 0 0
rb0 d0 b0 1k
rb1 d1 b1 1k
rb2 d2 b2 1k
rb3 d3 b3 1k

* VCO AND ITS LOAD
xvco vddv vss vctrl b0 b1 b2 b3 ib_vco outp outn vco
xdiv vdd vss outp outn ib_cml ip in qp qn cml_div2

.ic v(outp)=0.95 v(outn)=0.85

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 6.25p 60n 20n 6.25p
wrdata build/work/vco/vco_step.txt v(outp) v(outn) v(vctrl)
quit
.endc
.end
