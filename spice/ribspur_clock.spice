.subckt ribspur_clock vdd_vco vdd_div vdd_lane vdd_tspc vss vctrl b0 b1 b2 b3 ib_vco ib_cml div_rstb
+ lane_i lane_q lane_ib lane_qb fb

* VCO
xvco vdd_vco vss vctrl b0 b1 b2 b3 ib_vco outp outn vco

* DIVIDE BY 2 AND LANE BUFFERS
xdiv2 vdd_div vss outp outn ib_cml ip in qp qn cml_div2
xbuf_i vdd_lane vss ip in lane_i cml2cmos
xbuf_q vdd_lane vss qp qn lane_q cml2cmos
xbuf_ib vdd_lane vss in ip lane_ib cml2cmos
xbuf_qb vdd_lane vss qn qp lane_qb cml2cmos

* DIVIDE BY 16
* The TSPC input loads lane I; dummies give Q, Ib and Qb the same load.
xdiv16 vdd_tspc vss lane_i div_rstb fb tspc_div16
xdummy_q vdd_tspc vss lane_q tspc_dummy
xdummy_ib vdd_tspc vss lane_ib tspc_dummy
xdummy_qb vdd_tspc vss lane_qb tspc_dummy

* WIRE LOADS
cw_outp outp vss 10f $ 50 um, tank to divider
cw_outn outn vss 10f $ 50 um, tank to divider
cw_ip ip vss 16f $ 80 um, divider to lane buffers
cw_in in vss 16f $ 80 um
cw_qp qp vss 16f $ 80 um
cw_qn qn vss 16f $ 80 um
.ends ribspur_clock
