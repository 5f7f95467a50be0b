.subckt ribspur_top vdd_bias vdd_line vdd_pump vdd_mon vdd_vco vdd_div vdd_lane vdd_tspc vss
+ ref en pump_en force dll_rst pfd_rst1 pfd_rst2 pfd_rst3 pfd_rst4 div_rstb b0 b1 b2 b3
+ t1_0 t1_1 t1_2 t1_3 t1_4 t2_0 t2_1 t2_2 t2_3 t2_4 t3_0 t3_1 t3_2 t3_3 t3_4 t4_0 t4_1 t4_2 t4_3 t4_4
+ mon_sel1 mon_sel0 mon_swap mon_rst mon_strobe lane_i lane_q lane_ib lane_qb fb late mon_sign vmon vctrl
+ tap_r1 tap_r2 tap_r3 tap_r4 tap_f1 tap_f2 tap_f3 tap_f4

* REFERENCE SIDE: BIAS, LINES, DETECTORS, PUMP, FILTER
xloop vdd_bias vdd_line vdd_pump vdd_mon vss ref fb en pump_en force dll_rst
+ pfd_rst1 pfd_rst2 pfd_rst3 pfd_rst4
+ t1_0 t1_1 t1_2 t1_3 t1_4 t2_0 t2_1 t2_2 t2_3 t2_4 t3_0 t3_1 t3_2 t3_3 t3_4 t4_0 t4_1 t4_2 t4_3 t4_4
+ mon_sel1 mon_sel0 mon_swap mon_rst mon_strobe late mon_sign vmon vctrl ib_vco ib_cml
+ r1 r2 r3 r4 f1 f2 f3 f4 ribspur_loop

* TAP BUFFERS TO THE LOGIC
* The master taps clock the PFD release and monitor flops; the slave taps give the band
* count its fine part.
xtap_r1 vdd_line vss r1 tap_r1 tap_buf
xtap_r2 vdd_line vss r2 tap_r2 tap_buf
xtap_r3 vdd_line vss r3 tap_r3 tap_buf
xtap_r4 vdd_line vss r4 tap_r4 tap_buf
xtap_f1 vdd_line vss f1 tap_f1 tap_buf
xtap_f2 vdd_line vss f2 tap_f2 tap_buf
xtap_f3 vdd_line vss f3 tap_f3 tap_buf
xtap_f4 vdd_line vss f4 tap_f4 tap_buf

* CLOCK SIDE: VCO, DIVIDERS, LANE BUFFERS
xclock vdd_vco vdd_div vdd_lane vdd_tspc vss vctrl b0 b1 b2 b3 ib_vco ib_cml div_rstb
+ lane_i lane_q lane_ib lane_qb fb ribspur_clock

* WIRE LOADS
cw_fb fb vss 40f $ 200 um, divider to slave line
cw_vctrl vctrl vss 30f $ 150 um, filter to VCO
cw_ib_vco ib_vco vss 20f $ 100 um, bias to VCO
cw_ib_cml ib_cml vss 20f $ 100 um, bias to divider
.ends ribspur_top
