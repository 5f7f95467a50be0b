.subckt monitor vdd vss up1 up2 up3 up4 dn1 dn2 dn3 dn4 sel1 sel0 swap rst strobe sign vmon vmb clk

* INPUT SWITCHES
* Each PFD output drives one minimum gate and nothing else, so all four PFDs carry the
* same load. A PFD's two switches join at its own node p, which reaches pn only through
* that PFD's pair switch, and each switch's other side is its own node x, which the pair
* selection routes to bus c (up of PFD k, dn of PFD k-1) or bus d (dn of PFD k, up of PFD k-1).
xnu1 p1 up1 xu1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum load on the PFD
xnu2 p2 up2 xu2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum load on the PFD
xnu3 p3 up3 xu3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum load on the PFD
xnu4 p4 up4 xu4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum load on the PFD
xnd1 p1 dn1 xd1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum load on the PFD
xnd2 p2 dn2 xd2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum load on the PFD
xnd3 p3 dn3 xd3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum load on the PFD
xnd4 p4 dn4 xd4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum load on the PFD

* SELECT INVERTERS
xps1 s1b sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ static control
xns1 s1b sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static control
xps0 s0b sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ static control
xns0 s0b sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static control

* PFD ENABLES
* PFD 1 takes part in pairs 1 and 2 (en1 = s1b) and PFD 3 in pairs 3 and 4 (en3 = sel1).
* PFD 2 takes part in pairs 2 and 3 (sel1 xor sel0), PFD 4 in pairs 4 and 1 (xnor), each
* from two transmission gates on sel1.
xe2a en2 sel1 s0b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ sel1 high: s0b
xe2b en2 s1b s0b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ sel1 high: s0b
xe2c en2 s1b sel0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ sel1 low: sel0
xe2d en2 sel1 sel0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ sel1 low: sel0
xe4a en4 sel1 sel0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ sel1 high: sel0
xe4b en4 s1b sel0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ sel1 high: sel0
xe4c en4 s1b s0b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ sel1 low: s0b
xe4d en4 sel1 s0b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ sel1 low: s0b

* PAIR SWITCHES
* Only the two PFDs of the selected pair reach pn. The other two reach pn_idle, an
* integrator of the caps' size that nothing reads, so their pulses, which fall on the
* controls' edges in the loop, stay off pn and the caps. They still draw on the pump, so
* each source serves one pulse every quarter period whichever pair is selected: a source
* that rested 7.5 ns before PFD k-1's pulse and 2.5 ns before PFD k's delivered 3 % less
* to the first, which turned the PFDs' own up-dn lead of about 20 ps into an offset.
* The enable of PFD k's idle switch is that of the PFD two phases on.
xpp1 pn s1b p1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the input switch, half its drop
xpp2 pn en2 p2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xpp1
xpp3 pn sel1 p3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xpp1
xpp4 pn en4 p4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xpp1
xpi1 pn_idle sel1 p1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xpp1
xpi2 pn_idle en4 p2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xpp1
xpi3 pn_idle s1b p3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xpp1
xpi4 pn_idle en2 p4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xpp1

* PAIR SELECTION TO BUS C
* sel0 alone routes every PFD's switches to the buses: sel0 = 1 (pairs 2 and 4) puts up2,
* dn1, up4 and dn3 on bus c; sel0 = 0 (pairs 1 and 3) puts up1, dn4, up3 and dn2 there.
xcs1 xu1 s0b busc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pair 1, and idle in pair 3
xcs2 xd4 s0b busc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pair 1, and idle in pair 3
xcs3 xu2 sel0 busc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pair 2, and idle in pair 4
xcs4 xd1 sel0 busc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pair 2, and idle in pair 4
xcs5 xu3 s0b busc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pair 3, and idle in pair 1
xcs6 xd2 s0b busc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pair 3, and idle in pair 1
xcs7 xu4 sel0 busc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pair 4, and idle in pair 2
xcs8 xd3 sel0 busc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pair 4, and idle in pair 2

* PAIR SELECTION TO BUS D
xds1 xd1 s0b busd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pair 1, and idle in pair 3
xds2 xu4 s0b busd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pair 1, and idle in pair 3
xds3 xd2 sel0 busd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pair 2, and idle in pair 4
xds4 xu1 sel0 busd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pair 2, and idle in pair 4
xds5 xd3 s0b busd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pair 3, and idle in pair 1
xds6 xu2 s0b busd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pair 3, and idle in pair 1
xds7 xd4 sel0 busd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pair 4, and idle in pair 2
xds8 xu3 sel0 busd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pair 4, and idle in pair 2

* CHOPPER
* swap turns the pump around: bus c charges pn and bus d discharges it while swap is
* low, and the other way while it is high. pn moves from cap A (vmon) to cap B (vmb)
* at the same time, so vmon - vmb adds the two halves and the source-sink mismatch and
* every offset behind the buses cancel when the logic spends equal cycles in each state.
xpsw swb swap vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ static control
xnsw swb swap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static control
xpsd swd swb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ swap again, one gate later
xnsd swd swb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ swap again, one gate later
xwc1 busc swb src vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ c charges
xwd1 busd swb snk vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ d discharges
xwc2 busc swap snk vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ c discharges
xwd2 busd swap src vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ d charges

* CAP STEERING
* Break before make: swb opens cap A's switch before swd closes cap B's, so the caps never
* share charge through pn. Each steering switch is two fingers, and each cap carries one
* finger as a dummy, its drain and source on the cap, switched the other way: the dummy
* takes back the half of the channel charge and the overlap that its cap's switch leaves
* there. The dummy on A closes after A opens, and the one on B opens before B closes.
xwa pn swb vmon vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=2 mult=2 $ to cap A, two dummy units
xwb pn swd vmb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=2 mult=2 $ to cap B, as xwa
xwad vmon swd vmon vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ dummy, one unit
xwbd vmb swb vmb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ dummy, one unit

* PUMP BIAS
* The pump current is Cref Vref fref: a follower holds node x at vref while a switched MIM
* takes Cref Vx from it every reference cycle. Cref is the same 10 x 10 um unit as caps A
* and B, so the gain N I dt / C is a ratio of MIMs times Vref fref, with vref a fixed
* fraction of VDD.

* NON-OVERLAPPING PHASES
* ph1 is high while clk is high, ph2 while it is low. Each NOR waits for the other phase to
* fall, and the x-side switch needs its gate 0.6 V above x, which widens the gap further.
xpck clkn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ one minimum gate on the reference net
xnck clkn clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one minimum gate on the reference net
xpcb clkd clkn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum
xncb clkd clkn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xpnor1a nor1 clkn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ NOR, series PMOS twice as wide
xpnor1b sph1 sph2 nor1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ NOR
xnnor1a sph1 clkn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ NOR
xnnor1b sph1 sph2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ NOR
xpnor2a nor2 clkd vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ NOR
xpnor2b sph2 sph1 nor2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ NOR
xnnor2a sph2 clkd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ NOR
xnnor2b sph2 sph1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ NOR

* SWITCHED REFERENCE
* Two crefs take turns: each charges to x for half a cycle and empties for the other half,
* so x sees 1/(2 Cref fref) = 25k and a dip of about 30 mV every half cycle on cx.
xsa1 scx sph1 sca vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ settles cref in 0.3 ns at ss
xsa2 sca sph2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties cref
xsb1 scx sph2 scb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xsa1
xsb2 scb sph1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xsa2
xcra sca vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ the unit of caps A and B
xcrb scb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ the unit of caps A and B
xcx scx vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=10 mult=10 $ 2 pF reservoir, over the devices

* REFERENCE VOLTAGE
* x must not overshoot at power-up, since the follower cannot pull it down, so neither may
* vref: the narrow pair and the 53k divider keep the pair's gate kick small.
xrv5 vdd scref vss sky130_fd_pr__res_xhigh_po_0p35 l=48.5 $ vref at 0.192 VDD, 5.2 uA
xrv6 scref vss vss sky130_fd_pr__res_xhigh_po_0p35 l=11.5 $ same width, so the ratio holds over corners
xcv scref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=5 $ 100 fF, 6 ns with the divider

* OTA
* PMOS pair for inputs near 0.34 V, driving the follower's gate. 17k of degeneration a side
* and the loads' own 34k keep the gain set by resistors and the mismatch of the loads near
* that of the pair; about 15 MHz of loop bandwidth against the 30 MHz pole at x.
xrot pbot vss vss sky130_fd_pr__res_xhigh_po_0p35 l=35 $ about 200k
xpobt pbot pbot vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail reference
xpot otail pbot vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tail, three times, wide for 0.3 V of headroom
xrda otail odega vss sky130_fd_pr__res_xhigh_po_0p35 l=3 $ about 17k
xrdb otail odegb vss sky130_fd_pr__res_xhigh_po_0p35 l=3 $ about 17k
xpoa omir scref odega otail sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pair, small gate on vref
xpob fgate scx odegb otail sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pair, x side
xnoa omir omir ndega vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ load, small, so omir is up within 10 ns
xnob fgate omir ndegb vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ load
xrna ndega vss vss sky130_fd_pr__res_xhigh_po_0p35 l=6 $ about 34k
xrnb ndegb vss vss sky130_fd_pr__res_xhigh_po_0p35 l=6 $ about 34k

* FOLLOWER PRESET
* A follower carries no current until its gate is a threshold above x, and the OTA would
* slew that up from 0 V for hundreds of ns. The gate's 0.2 pF is split between the rails
* instead, so the supply ramp leaves it near 0.45 VDD, a little under its level in operation
* at every corner, and x follows within ns. The split couples 0.45 of the supply's fast
* steps onto x, which the loop removes within its bandwidth.
xcfg fgate vss sky130_fd_pr__cap_mim_m3_1 w=10 l=5 $ 100 fF
xcfu fgate vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=5 $ 100 fF

* FOLLOWER AND MIRRORS
* The follower carries the reference current up into the PMOS diode d. Its current comes in
* spikes after each phase, so the mirror gates take d through rf and cf.
xnf pdio fgate scx vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ low Vt, so fgate sits near 0.96 V, about 0.5 V under the pair's sources
xppm pdio pdio vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.5 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ PMOS diode, the source and xpmr are 1.25 times
xcd pdio vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=2 mult=2 $ 0.4 pF, first filter pole
xrf pdio pbm vss sky130_fd_pr__res_xhigh_po_0p35 l=8.75 $ about 50k
xcf pbm vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=5 $ 8 ns with rf and the gates, 0.8 % ripple on the source
xpmr nbm pbm vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ into the NMOS diode
xnref nbm nbm vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NMOS diode, as the sink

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
xci pn_idle vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ as A, so an idle pulse loads the pump as a counted one
xri vcm rst pn_idle vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ reset idle
xca vmon vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, 0.15 mV a cycle for 5 ps at tt
xcb vmb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ matches A
xrv1 vdd vgn vss sky130_fd_pr__res_xhigh_po_0p35 l=53 $ about 310k, NMOS clamp gate at 0.53 VDD
xrv2 vgn vcm vss sky130_fd_pr__res_xhigh_po_0p35 l=28 $ about 160k, reset level at 0.28 VDD
xrv3 vcm vgp vss sky130_fd_pr__res_xhigh_po_0p35 l=15.5 $ about 90k
xrv4 vgp vss vss sky130_fd_pr__res_xhigh_po_0p35 l=15.5 $ about 90k, PMOS clamp gate at 0.14 VDD
* Equal reset switches, each with a one-unit dummy on its cap closed by rstb, so the release
* leaves the same small step on both caps and none on vmon - vmb.
xprs rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ static control
xnrs rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static control
xra vcm rst vmon vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=2 mult=2 $ reset A, two dummy units
xrb vcm rst vmb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=2 mult=2 $ reset B, as xra
xrad vmon rstb vmon vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ dummy, one unit
xrbd vmb rstb vmb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ dummy, one unit

* PREAMPLIFIER BIAS
* The tails come from VDD - Vsg over a resistor of the loads' kind, so the loads' drop, the
* output level and the gain hold over process and temperature.
xpzd pz pz vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode, 2.4 uA
xrz pz vss vss sky130_fd_pr__res_xhigh_po_0p35 l=40 $ about 300k

* PREAMPLIFIER STAGE 1
* Resistor-loaded low-Vt PMOS pair at the reset level. It stays on, so vmon and vmb carry
* its gate load all the time, about 15 fF a side and equal on both caps.
xpt1 t1 pz vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 10 uA
xp1a d1a vmon t1 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ offset stored; L for output resistance
xp1b d1b vmb t1 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ offset stored
xrl1a d1a vss vss sky130_fd_pr__res_xhigh_po_0p35 l=13 $ about 96k, 0.5 V
xrl1b d1b vss vss sky130_fd_pr__res_xhigh_po_0p35 l=13 $ about 96k
xc1a d1a g2a sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 72 fF, 6 ns with the load while zeroing
xc1b d1b g2b sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 72 fF

* PREAMPLIFIER STAGE 2
xpt2 t2 pz vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 10 uA
xp2a d2a g2a t2 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as stage 1
xp2b d2b g2b t2 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as stage 1
xrl2a d2a vss vss sky130_fd_pr__res_xhigh_po_0p35 l=13 $ about 96k
xrl2b d2b vss vss sky130_fd_pr__res_xhigh_po_0p35 l=13 $ about 96k
xc2a d2a g3a sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 72 fF
xc2b d2b g3b sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 72 fF

* PREAMPLIFIER STAGE 3
* Three inverting stages: the coupling caps cross, so that ga follows vmon.
xpt3 t3 pz vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 10 uA
xp3a d3a g3a t3 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as stage 1
xp3b d3b g3b t3 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as stage 1
xrl3a d3a vss vss sky130_fd_pr__res_xhigh_po_0p35 l=13 $ about 96k
xrl3b d3b vss vss sky130_fd_pr__res_xhigh_po_0p35 l=13 $ about 96k
xc3a d3a gb sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 72 fF, three times the latch's gate
xc3b d3b ga sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 72 fF

* AUTO-ZERO
* While rst holds vmon and vmb at vcm, these switches hold each stage input behind its
* coupling cap at vaz, so the cap stores that stage's output offset. They open on the same
* edge as xra and xrb, and stage 1 takes nanoseconds to follow the step that the release
* leaves on vmon - vmb, so that step stays in the result, as the swap needs.
* vaz has its own divider: tied to vcm, the charge these nodes bring back from a strobe kept
* vcm moving at the release, and xra and xrb, of unequal size, followed it unequally.
xraz1 vdd vaz vss sky130_fd_pr__res_xhigh_po_0p35 l=100 $ about 740k
xraz2 vaz vss vss sky130_fd_pr__res_xhigh_po_0p35 l=40 $ about 300k, vaz near vcm, 1.7 uA
xz2a g2a rst vaz vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum charge, matched pair
xz2b g2b rst vaz vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matched pair
xz3a g3a rst vaz vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matched pair
xz3b g3b rst vaz vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matched pair
xzla ga rst vaz vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matched pair
xzlb gb rst vaz vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matched pair

* COMPARATOR
* PMOS-input StrongARM latch on the preamplifier's stored outputs, which sit at vaz while
* zeroing; evaluates while strobe is high. ga follows vmon, so ob rises when vmon is above
* vmb, that is when PFD k saw more up than PFD k-1.
xpsb stbb strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ static control
xnsb stbb strobe vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static control
xpt tl stbb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail
xpia xa ga tl vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ input pair, offset divided by the preamplifier
xpib xb gb tl vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ input pair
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
