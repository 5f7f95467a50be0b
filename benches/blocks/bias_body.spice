.include spice/bias.spice

* SUPPLY AND ENABLE
vdd vdd 0 {vdd}
vss vss 0 0
ven ens 0 pwl(0 0 100n 0 101n {vdd} 3u {vdd} 3.001u 0)
ren ens en 1k $ logic driver

xbias vdd vss en vsearch cp vco cml pb bias

* LOADS: CONSUMER DIODES, AMMETERS IN SERIES
* vsearch is left open, as it is while the pump's force switch is off.
vacp cp cpd 0
vavco vco vcod 0
vacml cml cmld 0
vapb pb pbd 0
xlcp cpd cpd vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=5 mult=5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pump reference diode
xlvco vcod vcod vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ VCO tail diode
xlcml cmld cmld vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the divider's own diode
xlpb pbd pbd vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ eight buffer diodes

* FILTER RESISTOR, ONE LPF SEGMENT
vrt rt 0 1
xrt rt 0 0 sky130_fd_pr__res_high_po_1p41 l=13.1 $ one of the two segments of the filter R

.control
set num_threads=1
tran 1n 4u 0 2n
meas tran icp avg i(vacp) from=2.5u to=2.9u
meas tran ivco avg i(vavco) from=2.5u to=2.9u
meas tran icml avg i(vacml) from=2.5u to=2.9u
meas tran ipb avg i(vapb) from=2.5u to=2.9u
meas tran idd avg i(vdd) from=2.5u to=2.9u
meas tran vs avg v(vsearch) from=2.5u to=2.9u
meas tran ton when i(vacp)=112.5u rise=1
meas tran ipeak max i(vacp) from=0 to=2.9u
meas tran ioff max i(vavco) from=3.8u to=4u
meas tran vsoff max v(vsearch) from=3.8u to=4u
meas tran iddoff avg i(vdd) from=3.8u to=4u
meas tran vcp avg v(cp) from=2.5u to=2.9u
meas tran vpbias avg v(xbias.pbias) from=2.5u to=2.9u
meas tran vpcas avg v(xbias.pcas) from=2.5u to=2.9u
meas tran vvr avg v(xbias.vr) from=2.5u to=2.9u
meas tran vsu avg v(xbias.su) from=2.5u to=2.9u
meas tran vcpm avg v(xbias.cpm) from=2.5u to=2.9u
let rseg = -1/i(vrt)[0]
let icpr = 8*icp*2*rseg
let own = (-idd - icp - ivco - icml - ipb)*mean(v(vdd))
let delivered = (icp + ivco + icml + ipb)*mean(v(vdd))
echo "rseg = $&rseg"
echo "icp_x_rlpf = $&icpr"
echo "own_power = $&own"
echo "delivered_power = $&delivered"
.endc
