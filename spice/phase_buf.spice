.subckt phase_buf vdd vss in ib t0 t1 t2 t3 t4 out

* BIAS
* The triode steal takes 60 % of this buffer's 10 uA share of ib at tt, 77 % at ff and 45 % at
* ss. The ramp current then rises at ss and falls at ff, against the MIM and the bias current,
* so the LSB holds over corners. A change to ib's corner behaviour needs the steal re-sized.
xd ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=2.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror diode, 4 uA at tt, long for 0.3 V overdrive
xcib ib vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ holds ib against the mirror's turn-on
xsteal ib vdd vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=20 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ triode steal, 6 uA at tt

* INPUT SHARPENING
* The line's taps rise over about 0.6 ns. Driven directly, the switch below would set the
* ramp current instead of the mirror, and the step would change along the code.
xpa y in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small load on the tap
xna y in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small load on the tap
xpb z y vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sharp edge into the ramp switch
xnb z y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sharp edge into the ramp switch

* STARVED INVERTER
xp1 a z vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ restores the ramp node within the low phase
xn1 x z vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ switch under the mirror, 10 mV at the ramp current
xs a ib x vss sky130_fd_pr__nfet_01v8 w=19 l=0.5 ad=5.51 as=5.51 pd=38.58 ps=38.58 $ mirror, 300 uA at tt; short, so little channel charge reaches the ramp node

* TRIM LOAD, UNIT CAPACITORS
* Equal units keep the binary ratio at every corner, since the MIM edge term is large at this
* size. A switch grounds its units' lower plates; open, the plates follow the ramp node.
xsw0 g0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit 0, one finger a unit
xsw1 g1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2 $ bit 1, one finger a unit
xsw2 g2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4 $ bit 2, one finger a unit
xsw3 g3 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8 $ bit 3, one finger a unit
xsw4 g4 t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16 $ bit 4, one finger a unit
xc0_0 a g0 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ unit, 3.6 fF at tt, for 15 ps on 300 uA
xc1_0 a g1 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ bit 1 unit
xc1_1 a g1 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ bit 1 unit
xc2_0 a g2 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ bit 2 unit
xc2_1 a g2 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ bit 2 unit
xc2_2 a g2 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ bit 2 unit
xc2_3 a g2 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ bit 2 unit
xc3_0 a g3 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ bit 3 unit
xc3_1 a g3 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ bit 3 unit
xc3_2 a g3 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ bit 3 unit
xc3_3 a g3 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ bit 3 unit
xc3_4 a g3 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ bit 3 unit
xc3_5 a g3 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ bit 3 unit
xc3_6 a g3 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ bit 3 unit
xc3_7 a g3 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ bit 3 unit
xc4_0 a g4 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ bit 4 unit
xc4_1 a g4 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ bit 4 unit
xc4_2 a g4 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ bit 4 unit
xc4_3 a g4 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ bit 4 unit
xc4_4 a g4 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ bit 4 unit
xc4_5 a g4 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ bit 4 unit
xc4_6 a g4 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ bit 4 unit
xc4_7 a g4 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ bit 4 unit
xc4_8 a g4 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ bit 4 unit
xc4_9 a g4 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ bit 4 unit
xc4_10 a g4 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ bit 4 unit
xc4_11 a g4 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ bit 4 unit
xc4_12 a g4 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ bit 4 unit
xc4_13 a g4 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ bit 4 unit
xc4_14 a g4 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ bit 4 unit
xc4_15 a g4 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ bit 4 unit

* OUTPUT INVERTER
xp2 out a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sharp rise into the PFD input and its wire
xn2 out a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trip near mid-rail

.ends phase_buf
