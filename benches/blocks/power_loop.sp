* supply power of the reference-side blocks at lock, one source a block, tt
.include build/corners/tt.spice
.include spice/bias.spice
.include spice/vcdl.spice
.include spice/dll_pd.spice
.include spice/dll_pd_dummy.spice
.include spice/phase_buf.spice
.include spice/pfd.spice
.include spice/lksamp.spice
.include spice/cp4.spice
.include spice/monitor.spice

.param vdl_lock=0.942 vctrl_lock=0.933

* SUPPLIES, ONE A BLOCK
vdd_bias vdd_bias 0 {vdd}
vdd_master vdd_master 0 {vdd}
vdd_slave vdd_slave 0 {vdd}
vdd_dllpd vdd_dllpd 0 {vdd}
vdd_pb vdd_pb 0 {vdd}
vdd_pfd vdd_pfd 0 {vdd}
vdd_lksamp vdd_lksamp 0 {vdd}
vdd_cp vdd_cp 0 {vdd}
vdd_mon vdd_mon 0 {vdd}
vhi hi 0 {vdd}

* CLOCKS
* The reference through 50 ohm with 50 ps edges, as in the loop bench; fb in step with it
* through about the TSPC output inverter's resistance, so every PFD sees a small error.
vref ref_src 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
rref ref_src ref 50
vfb fb_src 0 pulse(0 {vdd} 2n 80p 80p 4.92n 10n)
rfb fb_src fb 400

* STATIC CONTROLS THROUGH 1k, AS IN THE LOOP AT LOCK
ren hi en 1k
rpump_en hi pump_en 1k
rforce 0 force 1k
rdll_rst 0 dll_rst 1k
rpfd_rst 0 pfd_rst 1k
rsel1 0 sel1 1k
rsel0 hi sel0 1k
rswap 0 swap 1k
rmon_rst hi mon_rst 1k
rstrobe 0 strobe 1k

* LINE CONTROL AND FILTER NODE HELD AT THEIR LOCK VALUES
* The DLL detector and the pump drive the same nodes; at lock their net charge is small.
vvdl vdl_src 0 {vdl_lock}
rvdl vdl_src vdl 10
vvctrl vctrl_src 0 {vctrl_lock}
rvctrl vctrl_src vctrl 10

* BIAS, VCO AND DIVIDER REFERENCES INTO THEIR OWN DIODES
xbias vdd_bias 0 en vsearch ib_cp ib_vco ib_cml ib_pb bias
xd_vco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ the VCO's diode
xd_cml ib_cml ib_cml 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ the divider's diode

* LINES AND DETECTOR
xmaster vdd_master 0 ref vdl m1 m2 m3 m4 vcdl
xslave vdd_slave 0 fb vdl s1 s2 s3 s4 vcdl
xdllpd vdd_dllpd 0 ref m4 dll_rst vdl dll_pd
xdllpd_dummy vdd_dllpd 0 s4 dll_pd_dummy

* PHASE BUFFERS, BOTH SIDES AT CODE 16
xpbr1 vdd_pb 0 m1 ib_pb 0 0 0 0 hi r1 phase_buf
xpbr2 vdd_pb 0 m2 ib_pb 0 0 0 0 hi r2 phase_buf
xpbr3 vdd_pb 0 m3 ib_pb 0 0 0 0 hi r3 phase_buf
xpbr4 vdd_pb 0 m4 ib_pb 0 0 0 0 hi r4 phase_buf
xpbf1 vdd_pb 0 s1 ib_pb 0 0 0 0 hi f1 phase_buf
xpbf2 vdd_pb 0 s2 ib_pb 0 0 0 0 hi f2 phase_buf
xpbf3 vdd_pb 0 s3 ib_pb 0 0 0 0 hi f3 phase_buf
xpbf4 vdd_pb 0 s4 ib_pb 0 0 0 0 hi f4 phase_buf

* DETECTORS, SAMPLERS, MONITOR, PUMP
xpfd1 vdd_pfd 0 r1 f1 up1 upb1 dn1 dnb1 pfd_rst pfd
xpfd2 vdd_pfd 0 r2 f2 up2 upb2 dn2 dnb2 pfd_rst pfd
xpfd3 vdd_pfd 0 r3 f3 up3 upb3 dn3 dnb3 pfd_rst pfd
xpfd4 vdd_pfd 0 r4 f4 up4 upb4 dn4 dnb4 pfd_rst pfd
xlksamp vdd_lksamp 0 up1 up2 up3 up4 dn1 dn2 dn3 dn4 r1 r2 r3 r4 late lksamp
xmon vdd_mon 0 up1 up2 up3 up4 dn1 dn2 dn3 dn4 sel1 sel0 swap mon_rst strobe sign vmon vmb ref monitor
xcp vdd_cp 0 upb1 upb2 upb3 upb4 dn1 dn2 dn3 dn4 ib_cp pump_en force vsearch vctrl vctrl cp4
clate late 0 5f
csign sign 0 5f

* WIRE LOADS OF THE TOP LEVEL
cw_ref ref 0 40f
cw_ref_mon ref 0 20f
cw_fb fb 0 40f
cw_vdl vdl 0 60f
cw_r1 r1 0 12f
cw_r2 r2 0 12f
cw_r3 r3 0 12f
cw_r4 r4 0 12f
cw_f1 f1 0 10f
cw_f2 f2 0 10f
cw_f3 f3 0 10f
cw_f4 f4 0 10f
cw_upb1 upb1 0 20f
cw_upb2 upb2 0 20f
cw_upb3 upb3 0 20f
cw_upb4 upb4 0 20f
cw_dn1 dn1 0 20f
cw_dn2 dn2 0 20f
cw_dn3 dn3 0 20f
cw_dn4 dn4 0 20f
cw_up1 up1 0 16f
cw_up2 up2 0 16f
cw_up3 up3 0 16f
cw_up4 up4 0 16f

* Power over ten reference cycles after the first three; the bias figure includes the
* currents that it delivers to the other blocks.
.control
set num_threads=1
tran 5p 132n 0 10p
let vs = v(vdd_bias)[0]
let half = vs/2
foreach block bias master slave dllpd pb pfd lksamp cp mon
  meas tran i_$block avg i(vdd_$block) from=32n to=132n
  let p_$block = -1000*i_$block*vs
end
let p_lines = p_master + p_slave + p_dllpd + p_pb
let p_pump = p_pfd + p_lksamp + p_cp
let p_total = p_bias + p_lines + p_pump + p_mon
meas tran skew1 trig v(r1) val=$&half rise=5 targ v(f1) val=$&half rise=5
meas tran skew4 trig v(r4) val=$&half rise=5 targ v(f4) val=$&half rise=5
echo "power_mw bias $&p_bias master $&p_master slave $&p_slave dllpd $&p_dllpd pb $&p_pb"
echo "power_mw pfd $&p_pfd lksamp $&p_lksamp cp $&p_cp mon $&p_mon"
echo "power_mw lines_and_buffers $&p_lines pfd_pump_samplers $&p_pump total $&p_total"
quit
.endc
.end
