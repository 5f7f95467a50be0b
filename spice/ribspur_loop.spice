.subckt ribspur_loop vdd_bias vdd_line vdd_pump vdd_mon vss ref fb en pump_en force dll_rst
+ pfd_rst1 pfd_rst2 pfd_rst3 pfd_rst4
+ t1_0 t1_1 t1_2 t1_3 t1_4 t2_0 t2_1 t2_2 t2_3 t2_4 t3_0 t3_1 t3_2 t3_3 t3_4 t4_0 t4_1 t4_2 t4_3 t4_4
+ mon_sel1 mon_sel0 mon_swap mon_rst mon_strobe late mon_sign vmon vctrl ib_vco ib_cml
+ r1 r2 r3 r4 f1 f2 f3 f4

* BIAS
xbias vdd_bias vss en vsearch ib_cp ib_vco ib_cml ib_pb bias

* DELAY LINES
xmaster vdd_line vss ref vdl m1 m2 m3 m4 vcdl
xslave vdd_line vss fb vdl s1 s2 s3 s4 vcdl
xdllpd vdd_line vss ref m4 dll_rst vdl dll_pd
xdllpd_dummy vdd_line vss s4 dll_pd_dummy

* PHASE BUFFERS
* The master side sits at mid-code 16, the reference for the slave side's trim.
xpbr1 vdd_line vss m1 ib_pb vss vss vss vss vdd_line r1 phase_buf
xpbr2 vdd_line vss m2 ib_pb vss vss vss vss vdd_line r2 phase_buf
xpbr3 vdd_line vss m3 ib_pb vss vss vss vss vdd_line r3 phase_buf
xpbr4 vdd_line vss m4 ib_pb vss vss vss vss vdd_line r4 phase_buf
xpbf1 vdd_line vss s1 ib_pb t1_0 t1_1 t1_2 t1_3 t1_4 f1 phase_buf
xpbf2 vdd_line vss s2 ib_pb t2_0 t2_1 t2_2 t2_3 t2_4 f2 phase_buf
xpbf3 vdd_line vss s3 ib_pb t3_0 t3_1 t3_2 t3_3 t3_4 f3 phase_buf
xpbf4 vdd_line vss s4 ib_pb t4_0 t4_1 t4_2 t4_3 t4_4 f4 phase_buf

* PHASE DETECTORS
* Separate resets, so the sequencer can release the four in tap order at pump-on.
xpfd1 vdd_pump vss r1 f1 up1 upb1 dn1 dnb1 pfd_rst1 pfd
xpfd2 vdd_pump vss r2 f2 up2 upb2 dn2 dnb2 pfd_rst2 pfd
xpfd3 vdd_pump vss r3 f3 up3 upb3 dn3 dnb3 pfd_rst3 pfd
xpfd4 vdd_pump vss r4 f4 up4 upb4 dn4 dnb4 pfd_rst4 pfd
xlksamp vdd_pump vss up1 up2 up3 up4 dn1 dn2 dn3 dn4 r1 r2 r3 r4 late lksamp
xmon vdd_mon vss up1 up2 up3 up4 dn1 dn2 dn3 dn4 mon_sel1 mon_sel0 mon_swap mon_rst mon_strobe
+ mon_sign vmon mon_vmb ref monitor

* PUMP AND FILTER
xcp vdd_pump vss upb1 upb2 upb3 upb4 dn1 dn2 dn3 dn4 ib_cp pump_en force vsearch cp_out vz cp4
xlpf cp_out vctrl vz vss lpf

* WIRE LOADS
* Estimates from the floorplan at 0.2 fF/um; each goes once its block is drawn.
cw_ref ref vss 40f $ 200 um, pad side to both line inputs
cw_ref_mon ref vss 20f $ 100 um on to the monitor's clock, beside the PFDs
cw_vdl vdl vss 60f $ 300 um, shared by both lines
cw_cp_out cp_out vss 20f $ 100 um, pump to filter
cw_r1 r1 vss 12f $ 60 um, phase buffer to PFD and lock sampler
cw_r2 r2 vss 12f $ 60 um
cw_r3 r3 vss 12f $ 60 um
cw_r4 r4 vss 12f $ 60 um
cw_f1 f1 vss 10f $ 50 um
cw_f2 f2 vss 10f $ 50 um
cw_f3 f3 vss 10f $ 50 um
cw_f4 f4 vss 10f $ 50 um
cw_upb1 upb1 vss 20f $ 100 um, PFD to pump
cw_upb2 upb2 vss 20f $ 100 um
cw_upb3 upb3 vss 20f $ 100 um
cw_upb4 upb4 vss 20f $ 100 um
cw_dn1 dn1 vss 20f $ 100 um
cw_dn2 dn2 vss 20f $ 100 um
cw_dn3 dn3 vss 20f $ 100 um
cw_dn4 dn4 vss 20f $ 100 um
cw_up1 up1 vss 16f $ 80 um, PFD to monitor
cw_up2 up2 vss 16f $ 80 um
cw_up3 up3 vss 16f $ 80 um
cw_up4 up4 vss 16f $ 80 um
.ends ribspur_loop
