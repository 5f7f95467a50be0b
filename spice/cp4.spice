.subckt cp4 vdd vss upb1 upb2 upb3 upb4 dn1 dn2 dn3 dn4 ib en force vsearch out vz

* CONTROL INVERTERS
xienn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static control
xienp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ static control
xifn forceb force vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static control
xifp forceb force vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ static control

* NMOS BIAS
* ib enters at the cascode gate and drops I R to the source gate, so the mirror
* transistor sits at the same drain voltage as the one in every branch. The bias current
* is VDD over a res_high_po, so this drop holds over process.
xrn ib nb vss sky130_fd_pr__res_high_po_0p69 l=3.1 $ about 2k, 0.25 V at 125 uA
xnca nb ib na1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.35 m=5 mult=5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ cascode, five branch fingers
xnsa na1 nb na2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=5 mult=5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source, five branch fingers
xnwa na2 vdd vss vss sky130_fd_pr__nfet_01v8 w=1.95 l=0.15 m=10 mult=10 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 $ switch replica, five fingers

* PMOS BIAS
* A copy of the NMOS branch pulls 125 uA through half a PMOS branch. A small copy
* into a narrow diode sets the PMOS cascode gate, so the first copy's drain (pb, about
* 0.65 V) keeps it saturated at every corner.
* The copy's and the replica's source transistors set every up branch against every dn
* branch, so both are five whole branch fingers: a tenth-size pair gave 3.0 % sigma of
* up against dn. The cascode-gate leg only sets a headroom and stays small.
xncb pb ib nb1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.35 m=5 mult=5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as the NMOS bias
xnsb nb1 nb nb2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=5 mult=5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the NMOS bias
xnwb nb2 vdd vss vss sky130_fd_pr__nfet_01v8 w=1.95 l=0.15 m=10 mult=10 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 $ switch replica
xpcb pb pcas pb1 vdd sky130_fd_pr__pfet_01v8 w=18 l=0.35 m=5 mult=5 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ cascode, five branch fingers
xpsb pb1 pb pb2 vdd sky130_fd_pr__pfet_01v8 w=6.4 l=0.25 m=5 mult=5 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ source, five branch fingers
xpwb pb2 vss vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=5 mult=5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch replica, five fingers
xncc pcas ib nc1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one finger, 25 uA
xnsc nc1 nb nc2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one finger
xnwc nc2 vdd vss vss sky130_fd_pr__nfet_01v8 w=1.95 l=0.15 m=2 mult=2 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 $ switch replica
xpk pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/18 of a cascode unit: 0.25 V across the sources

* BIAS DECOUPLING
* Each switching source kicks the shared gates through its Cgs. Without these the
* kick took 20 to 30 % off the branch current during its own pulse.
xcdn1 nb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF; nb carries the largest Cgs
xcdn2 nb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF
xcdi ib vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF
xcdp1 pb vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF
xcdp2 pb vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF
xcdc pcas vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF

* SWITCH HOLD
* en low holds every switch gate at its off rail and leaves the bias running, so the
* branches give their full current as soon as the PFDs are released. The clamps are too weak
* to overpower a PFD output and rely on the PFDs being held in reset while en is low. Each
* upb and dn node carries one PMOS and one NMOS drain of the same size with the same
* terminal levels in lock, so the two edges see equal loads.
xhu1 upb1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold
xdu1 upb1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ load dummy
xhu2 upb2 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold
xdu2 upb2 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ load dummy
xhu3 upb3 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold
xdu3 upb3 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ load dummy
xhu4 upb4 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold
xdu4 upb4 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ load dummy
xhd1 dn1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold
xdd1 dn1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ load dummy
xhd2 dn2 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold
xdd2 dn2 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ load dummy
xhd3 dn3 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold
xdd3 dn3 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ load dummy
xhd4 dn4 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold
xdd4 dn4 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ load dummy

* BRANCH 1
xpw1 pu1 upb1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=10 mult=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, 10 mV on, so the source current follows the gate edge
xps1 pv1 pb pu1 vdd sky130_fd_pr__pfet_01v8 w=6.4 l=0.25 m=10 mult=10 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ 250 uA; short and narrow, for a small tail after switch-off
xpc1 out pcas pv1 vdd sky130_fd_pr__pfet_01v8 w=18 l=0.35 m=10 mult=10 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ cascode
xnc1 out ib nv1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.35 m=10 mult=10 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ cascode
xns1 nv1 nb nu1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=10 mult=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 250 uA
xnw1 nu1 dn1 vss vss sky130_fd_pr__nfet_01v8 w=1.95 l=0.15 m=20 mult=20 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 $ switch, 10 mV on; its width sets dn charge against up at lock

* BRANCH 2
xpw2 pu2 upb2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=10 mult=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch
xps2 pv2 pb pu2 vdd sky130_fd_pr__pfet_01v8 w=6.4 l=0.25 m=10 mult=10 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ 250 uA
xpc2 out pcas pv2 vdd sky130_fd_pr__pfet_01v8 w=18 l=0.35 m=10 mult=10 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ cascode
xnc2 out ib nv2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.35 m=10 mult=10 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ cascode
xns2 nv2 nb nu2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=10 mult=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 250 uA
xnw2 nu2 dn2 vss vss sky130_fd_pr__nfet_01v8 w=1.95 l=0.15 m=20 mult=20 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 $ switch

* BRANCH 3
xpw3 pu3 upb3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=10 mult=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch
xps3 pv3 pb pu3 vdd sky130_fd_pr__pfet_01v8 w=6.4 l=0.25 m=10 mult=10 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ 250 uA
xpc3 out pcas pv3 vdd sky130_fd_pr__pfet_01v8 w=18 l=0.35 m=10 mult=10 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ cascode
xnc3 out ib nv3 vss sky130_fd_pr__nfet_01v8 w=6 l=0.35 m=10 mult=10 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ cascode
xns3 nv3 nb nu3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=10 mult=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 250 uA
xnw3 nu3 dn3 vss vss sky130_fd_pr__nfet_01v8 w=1.95 l=0.15 m=20 mult=20 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 $ switch

* BRANCH 4
xpw4 pu4 upb4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=10 mult=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch
xps4 pv4 pb pu4 vdd sky130_fd_pr__pfet_01v8 w=6.4 l=0.25 m=10 mult=10 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ 250 uA
xpc4 out pcas pv4 vdd sky130_fd_pr__pfet_01v8 w=18 l=0.35 m=10 mult=10 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ cascode
xnc4 out ib nv4 vss sky130_fd_pr__nfet_01v8 w=6 l=0.35 m=10 mult=10 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ cascode
xns4 nv4 nb nu4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=10 mult=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 250 uA
xnw4 nu4 dn4 vss vss sky130_fd_pr__nfet_01v8 w=1.95 l=0.15 m=20 mult=20 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 $ switch

* FORCE BUFFER
* A follower of vsearch drives the pump node and the integrating node, so the 80 pF no longer
* charges through R from the ladder. The pair is low-Vt PMOS: vsearch sits near 0.61 V at ss,
* too low for an NMOS pair, and a standard PMOS pair leaves the tail in triode there. The tail
* runs on the pump's pb behind a switch and draws nothing while force is low.
xfsw fsw forceb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=20 mult=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail switch, two branches' worth
xfst ftail pb fsw vdd sky130_fd_pr__pfet_01v8 w=6.4 l=0.25 m=20 mult=20 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ 20 branch fingers, 0.5 mA: 1 V on 80 pF in 0.16 us
xfia fd vsearch ftail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 m=24 mult=24 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide for gm, C/gm sets the settling tail; long for gain
xfib fbuf fbuf ftail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 m=24 mult=24 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as xfia
xfna fd fd vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 m=24 mult=24 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, so its gate sits near the output's 0.62 V
xfnb fbuf fd vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 m=24 mult=24 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long for gain, about 1 mV of offset

* FORCE GATES
xtfn out force fbuf vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 1k on, small next to the filter R
xtfp out forceb fbuf vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 1k on
xtzn vz force fbuf vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ about 100 ohm, 9 ns on 89 pF at ss
xtzp vz forceb fbuf vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ helps while vz starts high

.ends cp4
