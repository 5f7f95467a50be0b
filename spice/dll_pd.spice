.subckt dll_pd vdd vss ref p4 rst vdl

* INPUT BUFFERS
* The tap rises over about 1 ns (10 to 90 %) and ref in 50 ps. Behind equal inverters the tap
* side switched 100 to 170 ps later after its 50 % point than ref, and the pump's turn-on
* charge adds 44 to 54 ps, so the line settled short. The tap side's first inverter is skewed
* to trip near 0.7 V instead, which fires it that much before the tap's 50 % point. The lead
* is the trip offset over the tap's slope, so it grows at ss, where the tap is slowest and the
* lag largest. dll_pd_dummy copies this pair.
xrip rib ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small load on ref
xrin rib ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small load on ref
xrcp rc rib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sharp clock into the flip-flop
xrcn rc rib vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sharp clock into the flip-flop
xdip dib p4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, for a trip point of 0.71 V at tt
xdin dib p4 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ strong, fires on the slow tap early
xdcp pc dib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the reference side
xdcn pc dib vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the reference side

* REFERENCE FLIP-FLOP
* Dynamic, with D tied high: xu precharges while the clock is low, and the rising edge pulls
* yu low (up asserted) until the reset. Nodes float for at most half a period.
xua nu1 rr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge gated off in reset
xub xu rc nu1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge while the clock is low
xur xu rr vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset
xuc yu xu vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ up released while xu is low
xud yu rc nu2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ evaluate on the edge
xue nu2 xu vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ evaluate

* TAP FLIP-FLOP
xda nd1 rr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the reference side
xdb xd pc nd1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the reference side
xdr xd rr vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset
xdc yd xd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the reference side
xdd yd pc nd2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the reference side
xde nd2 xd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ evaluate

* SWITCH DRIVERS
xuap upa yu vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ up, active high
xuan upa yu vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ up, active high
xubp upb upa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the up switch
xubn upb upa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the up switch
xdnp dn yd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the down switch
xdnn dn yd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the down switch

* RESET
* Both asserted, or rst, clears the flip-flops. The path gives about 0.3 ns of overlap, so
* both sources reach full current and there is no dead zone.
xbp1 nb1 yu vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ both = nor(yu, yd)
xbp2 both yd nb1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ both = nor(yu, yd)
xbn1 both yu vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ both = nor(yu, yd)
xbn2 both yd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ both = nor(yu, yd)
xrp1 nr1 both vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ rb = nor(both, rst)
xrp2 rb rst nr1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ rb = nor(both, rst)
xrn1 rb both vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ rb = nor(both, rst)
xrn2 rb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ rb = nor(both, rst)
xip rr rb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives four reset gates
xin rr rb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives four reset gates

* PUMP BIAS
* Each diode sits on an always-on copy of its switch, a quarter of its size, so the sources
* see the same drop as their references.
xrb vdd nb vss sky130_fd_pr__res_high_po_0p35 l=78 $ 80k, about 12 uA at tt
xnb nb nb nbs vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ reference diode
xnbs nbs vdd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch copy
xnp pb nb nps vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ copies the reference to the PMOS side
xnps nps vdd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch copy
xpb pb pb pbs vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ PMOS diode
xpbs pbs vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch copy
xcnb nb vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.25 pF, holds the bias against the sources' turn-on
xcpb pb vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.25 pF, as the NMOS side

* PUMP
* Source-switched, so the sources' drains stay on vdl and no switch node is dumped into it.
* About 45 uA each way; with both lines on vdl the loop gain is about 0.25 a cycle at tt and
* 0.13 at ss, where the line's gain is lowest.
xsup su upb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ up switch
xpup vdl pb su vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ up source, four diodes
xndn vdl nb sd vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ down source, four diodes
xsdn sd dn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ down switch
xcv1 vdl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, with the second and the line gates about 6 pF
xcv2 vdl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ second half

* START
* rst high holds the flip-flops clear and pulls vdl to vdd, where the line is shortest (3.1 ns
* at ff, 6.4 ns at ss). Released after a ref edge and before the tap's next edge, the tap's
* edge comes first, so the loop can only lengthen the line from below one period and locks at
* one period, never two. Released after that tap edge, the loop would hold the short end.
xsp rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ rst inverter
xsn rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ rst inverter
xpull vdl rstb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ charges 6 pF to vdd within 10 ns

.ends dll_pd
