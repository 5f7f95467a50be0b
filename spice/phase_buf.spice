.subckt phase_buf vdd vss in ib t0 t1 t2 t3 t4 out

* BIAS
* The triode steal takes about half of this buffer's share of ib at tt, more at ff and less
* at ss, so the ramp current falls where the trim capacitors shrink and the LSB holds.
xd ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=2.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror diode, long for 0.3 V overdrive at 4 uA
xcib ib vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ holds ib against the mirror's turn-on
xsteal ib vdd vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=20 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ triode steal, about 6 uA at tt

* INPUT SHARPENING
* The line's taps rise over about 0.6 ns; driven directly, the switch below would set the ramp
* current instead of the mirror.
xpa y in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small load on the tap
xna y in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small load on the tap
xpb z y vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sharp edge into the ramp switch
xnb z y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sharp edge into the ramp switch

* STARVED INVERTER
xp1 a z vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ restores the ramp node within the low phase
xn1 x z vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ switch under the mirror, 10 mV at the ramp current
xs a ib x vss sky130_fd_pr__nfet_01v8 w=19 l=0.5 ad=5.51 as=5.51 pd=38.58 ps=38.58 $ mirror, short for little channel charge, about 300 uA at tt

* TRIM LOAD, UNIT CAPACITORS
* Equal units keep the binary ratio at every corner, since the MIM edge term is large here.
xsw0 g0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit each, 1 in all
xsw1 g1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ one unit each, 2 in all
xsw2 g2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ one unit each, 4 in all
xsw3 g3 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ one unit each, 8 in all
xsw4 g4 t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 $ one unit each, 16 in all
xc0_0 a g0 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ unit, about 3.6 fF at tt
xc1_0 a g1 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc1_1 a g1 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc2_0 a g2 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc2_1 a g2 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc2_2 a g2 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc2_3 a g2 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc3_0 a g3 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc3_1 a g3 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc3_2 a g3 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc3_3 a g3 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc3_4 a g3 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc3_5 a g3 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc3_6 a g3 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc3_7 a g3 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc4_0 a g4 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc4_1 a g4 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc4_2 a g4 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc4_3 a g4 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc4_4 a g4 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc4_5 a g4 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc4_6 a g4 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc4_7 a g4 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc4_8 a g4 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc4_9 a g4 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc4_10 a g4 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc4_11 a g4 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc4_12 a g4 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc4_13 a g4 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc4_14 a g4 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc4_15 a g4 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2

* OUTPUT INVERTER
xp2 out a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sharp rise into the PFD input
xn2 out a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trip near mid-rail

.ends phase_buf
