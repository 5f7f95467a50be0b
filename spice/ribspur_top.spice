.subckt ribspur_top vdd_bias vdd_line vdd_pump vdd_mon vdd_vco vdd_div vdd_lane vdd_tspc vss
+ ref en pump_en force dll_rst pfd_rst1 pfd_rst2 pfd_rst3 pfd_rst4 div_rstb b0 b1 b2 b3
+ t1_0 t1_1 t1_2 t1_3 t1_4 t2_0 t2_1 t2_2 t2_3 t2_4 t3_0 t3_1 t3_2 t3_3 t3_4 t4_0 t4_1 t4_2 t4_3 t4_4
+ mon_sel1 mon_sel0 mon_swap mon_rst mon_strobe lane_i lane_q lane_ib lane_qb fb late mon_sign vmon vctrl

* REFERENCE SIDE: BIAS, LINES, DETECTORS, PUMP, FILTER
xloop vdd_bias vdd_line vdd_pump vdd_mon vss ref fb en pump_en force dll_rst
+ pfd_rst1 pfd_rst2 pfd_rst3 pfd_rst4
+ t1_0 t1_1 t1_2 t1_3 t1_4 t2_0 t2_1 t2_2 t2_3 t2_4 t3_0 t3_1 t3_2 t3_3 t3_4 t4_0 t4_1 t4_2 t4_3 t4_4
+ mon_sel1 mon_sel0 mon_swap mon_rst mon_strobe late mon_sign vmon vctrl ib_vco ib_cml ribspur_loop

* CLOCK SIDE: VCO, DIVIDERS, LANE BUFFERS
xclock vdd_vco vdd_div vdd_lane vdd_tspc vss vctrl b0 b1 b2 b3 ib_vco ib_cml div_rstb
+ lane_i lane_q lane_ib lane_qb fb ribspur_clock

* WIRE LOADS
cw_fb fb vss 40f $ 200 um, divider to slave line
cw_vctrl vctrl vss 30f $ 150 um, filter to VCO
cw_ib_vco ib_vco vss 20f $ 100 um, bias to VCO
cw_ib_cml ib_cml vss 20f $ 100 um, bias to divider
.ends ribspur_top
