.subckt bias vdd vss en vsearch ib_cp ib_vco ib_cml ib_pb

* ENABLE
xie_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ enable inverter
xie_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ enable inverter
xoff_p pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirrors off while en is low
xoff_n nb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tail off while en is low

* REFERENCE VOLTAGE, VDD/2
* Only a gate hangs on vref, so the divider can be high-ohmic. Equal segments keep the ratio.
xsr vdd enb rtop vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ divider switch, under 0.1 % of the chain
xrv1 rtop rv1 vss sky130_fd_pr__res_xhigh_po_1p41 l=68 $ 100k a segment, 4.5 uA; wide for matching
xrv2 rv1 vref vss sky130_fd_pr__res_xhigh_po_1p41 l=68 $ upper half
xrv3 vref rv3 vss sky130_fd_pr__res_xhigh_po_1p41 l=68 $ lower half
xrv4 rv3 vss vss sky130_fd_pr__res_xhigh_po_1p41 l=68 $ lower half
xcv vref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, settles with the start-up

* SEARCH VOLTAGE, 4/11 OF VDD
* The pump's force switch charges the loop filter from this node, so it is a stiff chain
* (about 5.7k Thevenin, 73 uA) kept apart from vref.
xss vdd enb stop vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ divider switch, about 0.3 % of the chain
xrs1 stop rs1 vss sky130_fd_pr__res_high_po_0p69 l=3.9 $ about 2.25k a segment
xrs2 rs1 rs2 vss sky130_fd_pr__res_high_po_0p69 l=3.9 $ upper seven
xrs3 rs2 rs3 vss sky130_fd_pr__res_high_po_0p69 l=3.9 $ upper seven
xrs4 rs3 rs4 vss sky130_fd_pr__res_high_po_0p69 l=3.9 $ upper seven
xrs5 rs4 rs5 vss sky130_fd_pr__res_high_po_0p69 l=3.9 $ upper seven
xrs6 rs5 rs6 vss sky130_fd_pr__res_high_po_0p69 l=3.9 $ upper seven
xrs7 rs6 vsearch vss sky130_fd_pr__res_high_po_0p69 l=3.9 $ upper seven
xrs8 vsearch rs8 vss sky130_fd_pr__res_high_po_0p69 l=3.9 $ lower four
xrs9 rs8 rs9 vss sky130_fd_pr__res_high_po_0p69 l=3.9 $ lower four
xrs10 rs9 rs10 vss sky130_fd_pr__res_high_po_0p69 l=3.9 $ lower four
xrs11 rs10 vss vss sky130_fd_pr__res_high_po_0p69 l=3.9 $ lower four

* REFERENCE CURRENT, VDD/2 OVER 44k
* Same width as the loop filter's R, so the head share and the tempco match and Icp R
* follows VDD alone.
xref_m rm pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 uA, four 5 uA units
xref_c vr pcas rm vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode, same drain bias as the outputs
xrb1 vr rb1 vss sky130_fd_pr__res_high_po_1p41 l=23 $ about 5.5k a segment
xrb2 rb1 rb2 vss sky130_fd_pr__res_high_po_1p41 l=23 $ eight segments, 44k
xrb3 rb2 rb3 vss sky130_fd_pr__res_high_po_1p41 l=23 $ eight segments
xrb4 rb3 rb4 vss sky130_fd_pr__res_high_po_1p41 l=23 $ eight segments
xrb5 rb4 rb5 vss sky130_fd_pr__res_high_po_1p41 l=23 $ eight segments
xrb6 rb5 rb6 vss sky130_fd_pr__res_high_po_1p41 l=23 $ eight segments
xrb7 rb6 rb7 vss sky130_fd_pr__res_high_po_1p41 l=23 $ eight segments
xrb8 rb7 vss vss sky130_fd_pr__res_high_po_1p41 l=23 $ eight segments

* OTA
* vr goes to the diode side, so a rising vr lifts pbias and cuts the current. The load
* matches the mirror units, which puts pbias at the load's own gate voltage.
xota_a da vr tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ input pair, near weak inversion
xota_b pbias vref tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ input pair
xota_la da da vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ load, one mirror unit
xota_lb pbias da vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ load, one mirror unit
xota_t tail nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA tail

* TAIL AND CASCODE BIAS
xnb_p nb pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 5 uA
xnb_n nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail reference diode
xpc_n pcas nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA sink
xpc_p pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W/L an eighth of a unit, about 0.3 V across each mirror

* START-UP
* With no current nb sits at vss, su rises and xst pulls pbias down. Once the tail runs,
* xsu_n holds su low and xst is off.
xsu_p su enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, well under 1 uA
xsu_n su nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA capacity, beats the pull-up
xsu_d su enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ start-up off while disabled
xst pbias su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ kick

* OUTPUTS, 5 uA UNITS
xcp_m cpm pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=25 mult=25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 125 uA, the pump's five-finger bias legs
xcp_c ib_cp pcas cpm vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=25 mult=25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode
xvco_m vcom pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=20 mult=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 100 uA
xvco_c ib_vco pcas vcom vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=20 mult=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode
xcml_m cmlm pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=18 mult=18 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 90 uA, 1.44 mA divider tails
xcml_c ib_cml pcas cmlm vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=18 mult=18 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode
xpb_m pbm pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=16 mult=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 80 uA, eight buffers
xpb_c ib_pb pcas pbm vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=16 mult=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode

.ends bias
