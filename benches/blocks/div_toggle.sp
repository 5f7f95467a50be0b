* divider toggle range: sine clock at 2.5 and 4.0 GHz, 0.4 and 0.3 V a side, lane buffers as load
.include build/corners/tt.spice
.include spice/cml_div2.spice
.include spice/cml2cmos.spice
.include spice/tspc_div16.spice
.include spice/tspc_dummy.spice
.include benches/lane_load.spice

.param fin=3.2g amp=0.4 vcm=0.9

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
vddl vddl 0 {vdd} $ lane samplers on their own supply
rib vdd ib 11k $ about 90 uA into the diode, as from bias
rrstb vdd rstb 1k

* CLOCK
* 0.4 V a side is the least the VCO gives at the slow corner.
vckp ckps 0 sin({vcm} {amp} {fin} 0 0 0)
vckn ckns 0 sin({vcm} {amp} {fin} 0 0 180)
rckp ckps ckp 100 $ tank source impedance
rckn ckns ckn 100

* DIVIDERS AND LANES
xdiv vdd vss ckp ckn ib ip in qp qn cml_div2
xbi vdd vss ip in lane_i cml2cmos
xbq vdd vss qp qn lane_q cml2cmos
xbib vdd vss in ip lane_ib cml2cmos
xbqb vdd vss qn qp lane_qb cml2cmos
xfb vdd vss lane_i rstb fb tspc_div16
xdq vdd vss lane_q tspc_dummy
xdib vdd vss lane_ib tspc_dummy
xdqb vdd vss lane_qb tspc_dummy
xli vddl vss lane_i lane_load
xlq vddl vss lane_q lane_load
xlib vddl vss lane_ib lane_load
xlqb vddl vss lane_qb lane_load
xfbl fb vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 32 fF, slave line input and counter

* START
* A small split starts the divider; the outputs start near their running mean so the
* coupling capacitors of the lane buffers start close to where they settle.
.ic v(ip)={vdd-0.32} v(in)={vdd-0.34} v(qp)={vdd-0.33} v(qn)={vdd-0.33}

.control
set num_threads=1
foreach f 2.5g 4.0g
  foreach a 0.4 0.3
    alterparam fin=$f
    alterparam amp=$a
    reset
    tran 4p 16n 0 4p
    let vi = v(ip)-v(in)
    let vq = v(qp)-v(qn)
    meas tran t1 when vi=0 rise=6
    meas tran t2 when vi=0 rise=16
    meas tran tq1 when vq=0 rise=6
    meas tran tq2 when vq=0 rise=16
    let fout = 10/(t2-t1)/1e9
    let fq = 10/(tq2-tq1)/1e9
    meas tran swing max vi from=8n to=16n
    meas tran lane_lo min v(lane_q) from=8n to=16n
    meas tran lane_hi max v(lane_q) from=8n to=16n
    echo "clock $f amp $a: I at $&fout GHz, Q at $&fq GHz, swing $&swing V, lane Q $&lane_lo to $&lane_hi V"
  end
end
quit
.endc
.end
