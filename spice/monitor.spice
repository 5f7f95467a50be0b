.subckt monitor vdd vss up1 up2 up3 up4 dn1 dn2 dn3 dn4 sel1 sel0 swap rst strobe sign vmon

* INPUT SWITCHES
* Each PFD output drives one minimum gate and nothing else, so all four PFDs carry the
* same load. Each switch joins pn to its own node x, which the pair selection below
* routes to bus c (up of PFD k, dn of PFD k-1) or bus d (dn of PFD k, up of PFD k-1).
xnu1 pn up1 xu1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum load on the PFD
xnu2 pn up2 xu2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum load on the PFD
xnu3 pn up3 xu3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum load on the PFD
xnu4 pn up4 xu4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum load on the PFD
xnd1 pn dn1 xd1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum load on the PFD
xnd2 pn dn2 xd2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum load on the PFD
xnd3 pn dn3 xd3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum load on the PFD
xnd4 pn dn4 xd4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum load on the PFD

* SELECT INVERTERS
xps1 s1b sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ static control
xns1 s1b sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static control
xps0 s0b sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ static control
xns0 s0b sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static control

* PAIR SELECTION TO BUS C
* sel1 sel0 = 00, 01, 10, 11 picks k = 1, 2, 3, 4 (PFD 4 is k-1 for k = 1).
xcs1 xu1 s0b ca vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ k = 1
xcs2 xd4 s0b ca vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ k = 1
xcs3 xu2 sel0 ca vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ k = 2
xcs4 xd1 sel0 ca vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ k = 2
xcs5 xu3 s0b cb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ k = 3
xcs6 xd2 s0b cb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ k = 3
xcs7 xu4 sel0 cb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ k = 4
xcs8 xd3 sel0 cb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ k = 4
xcs9 ca s1b busc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ k = 1, 2
xcs10 cb sel1 busc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ k = 3, 4

* PAIR SELECTION TO BUS D
xds1 xd1 s0b da vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ k = 1
xds2 xu4 s0b da vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ k = 1
xds3 xd2 sel0 da vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ k = 2
xds4 xu1 sel0 da vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ k = 2
xds5 xd3 s0b db vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ k = 3
xds6 xu2 s0b db vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ k = 3
xds7 xd4 sel0 db vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ k = 4
xds8 xu3 sel0 db vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ k = 4
xds9 da s1b busd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ k = 1, 2
xds10 db sel1 busd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ k = 3, 4

* CHOPPER
* swap turns the pump around: bus c charges pn and bus d discharges it while swap is
* low, and the other way while it is high. pn moves from cap A (vmon) to cap B (vmb)
* at the same time, so vmon - vmb adds the two halves and the source-sink mismatch and
* every offset behind the buses cancel when the logic spends equal cycles in each state.
xpsw swb swap vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ static control
xnsw swb swap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static control
xwc1 busc swb src vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ c charges
xwd1 busd swb snk vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ d discharges
xwc2 busc swap snk vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ c discharges
xwd2 busd swap src vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ d charges

* CAP STEERING
xwa pn swb vmon vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ to cap A, minimum charge at the swap
xwb pn swap vmb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ to cap B

* PUMP BIAS
* About 15 uA from VDD over a kit resistor, so the gain moves with the corner.
xrref vdd nbm vss sky130_fd_pr__res_xhigh_po_0p35 l=9 $ about 52k, 15 uA
xnref nbm nbm vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference diode
xnpm pbm nbm vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ into the PMOS diode
xppm pbm pbm vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ PMOS diode

* PUMP
* Every switch between src and pn is an NMOS, so pn is held near 0.28 VDD; at VDD/2 the
* switches had too little overdrive to pass the source current. With no pulse on its bus
* a source would run its node to the rail and dump that charge into pn at the next
* pulse. The clamps take the idle current instead, holding src near 1.2 V and snk near
* 0.15 V, and hand it to the bus within a pulse, so the two sides dump about equal charge.
xpsrc src pbm vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 15 uA
xnsnk snk nbm vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 15 uA
xpcl vss vgp src vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ idle clamp, 2 uA at 0.2 V below idle
xncl vdd vgn snk vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ idle clamp, as the PMOS one

* INTEGRATORS AND RESET
xca vmon vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, 0.15 mV a cycle for 5 ps at tt
xcb vmb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ matches A
xrv1 vdd vgn vss sky130_fd_pr__res_xhigh_po_0p35 l=53 $ about 310k, NMOS clamp gate at 0.53 VDD
xrv2 vgn vcm vss sky130_fd_pr__res_xhigh_po_0p35 l=28 $ about 160k, reset level at 0.28 VDD
xrv3 vcm vgp vss sky130_fd_pr__res_xhigh_po_0p35 l=15.5 $ about 90k
xrv4 vgp vss vss sky130_fd_pr__res_xhigh_po_0p35 l=15.5 $ about 90k, PMOS clamp gate at 0.14 VDD
* The swap from cap A to cap B leaves vmon - vmb 1.3 to 2.4 mV low (switch charge and
* gate coupling). xrb is twice xra, so releasing rst leaves vmb lower by about as much.
xra vcm rst vmon vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ reset A
xrb vcm rst vmb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice xra, see above

* COMPARATOR
* PMOS-input StrongARM latch, for inputs near 0.28 VDD; evaluates while strobe is high.
* ob rises when vmon is above vmb, that is when PFD k saw more up than PFD k-1.
xpsb stbb strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ static control
xnsb stbb strobe vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static control
xpt tl stbb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail
xpia xa vmon tl vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ input pair, low offset
xpib xb vmb tl vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ input pair
xpla oa ob xa vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ latch
xplb ob oa xb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ latch
xnla oa ob vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch
xnlb ob oa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch
xnr1 oa stbb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clear
xnr2 ob stbb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clear
xnr3 xa stbb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clear
xnr4 xb stbb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clear

* OUTPUT LATCH
* ob high sets sign, oa high clears it. The set gates stay below threshold while the
* StrongARM decides, so the held state does not load oa or ob (a NAND latch on them gave
* millivolts of hysteresis).
xnset signb ob vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ overrides the pair
xnclr sign oa vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ overrides the pair
xpq1 sign signb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, drives the logic input
xnq1 sign signb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drives the logic input
xpq2 signb sign vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak
xnq2 signb sign vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

.ends monitor
