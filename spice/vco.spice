.subckt vco vdd vss vctrl b0 b1 b2 b3 ib outp outn

* TANK COIL
xl outp outn ct vss ind_pi $ 3 nH, Q 10

* CROSS-COUPLED PAIRS
* The PMOS pair sets the output common mode (about 1.04 V while oscillating at tt). The
* NMOS pair is low-Vt because standard devices leave no headroom for the tail at 1.71 V.
xp1 outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=8 mult=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ Vsg near 0.9 V at 0.9 mA
xp2 outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=8 mult=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ Vsg near 0.9 V at 0.9 mA
xn1 outp outn tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 m=8 mult=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ Vgs near 0.67 V at 0.9 mA
xn2 outn outp tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 m=8 mult=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ Vgs near 0.67 V at 0.9 mA

* TAIL
xmb ib ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 100 uA diode, one unit
xcf ib vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, holds the mirror gate against the tail's 2f ripple
xmt tail ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=17 mult=17 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1.7 mA, 17 units, for 0.8 V at the slow corner within 3 mW at tt
xct tail vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, shorts the tail at 2f

* VARACTOR BIAS LADDER
* Eight equal segments from vdd. The slices sit on taps 1 to 8, 0.225 V apart at 1.8 V, so
* their C-V steps tile the control range and scale with the supply as vctrl's range does.
xr1 vdd vt7 vss sky130_fd_pr__res_high_po_0p35 l=5 $ about 5k a segment, 45 uA, so a tap recovers within ns
xr2 vt7 vt6 vss sky130_fd_pr__res_high_po_0p35 l=5 $ segment
xr3 vt6 vt5 vss sky130_fd_pr__res_high_po_0p35 l=5 $ segment
xr4 vt5 vt4 vss sky130_fd_pr__res_high_po_0p35 l=5 $ segment
xr5 vt4 vt3 vss sky130_fd_pr__res_high_po_0p35 l=5 $ segment
xr6 vt3 vt2 vss sky130_fd_pr__res_high_po_0p35 l=5 $ segment
xr7 vt2 vt1 vss sky130_fd_pr__res_high_po_0p35 l=5 $ segment
xr8 vt1 vss vss sky130_fd_pr__res_high_po_0p35 l=5 $ segment
xc7 vt7 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF tap decoupling
xc6 vt6 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ tap decoupling
xc5 vt5 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ tap decoupling
xc4 vt4 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ tap decoupling
xc3 vt3 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ tap decoupling
xc2 vt2 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ tap decoupling
xc1 vt1 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ tap decoupling

* TUNING SLICES
xs8 outp outn vdd vctrl vss vco_slice nvar=11 wc=8 $ centre near vctrl 1.6 V, larger to hold the top end
xs7 outp outn vt7 vctrl vss vco_slice $ 1.375 V
xs6 outp outn vt6 vctrl vss vco_slice $ 1.15 V
xs5 outp outn vt5 vctrl vss vco_slice $ 0.925 V
xs4 outp outn vt4 vctrl vss vco_slice $ 0.7 V
xs3 outp outn vt3 vctrl vss vco_slice $ 0.475 V
xs2 outp outn vt2 vctrl vss vco_slice nvar=11 wc=8 $ 0.25 V, larger to hold the bottom end
xs1 outp outn vt1 vctrl vss vco_slice nvar=14 wc=9 $ 0.025 V, larger to hold the bottom end

* FIXED SLICE
* Fully accumulated varactor in series with MIM. The varactor's corner shift opposes the
* MIM's, so this largest part of the tank moves little over process. The varactor is 1.5
* times the MIM, which lowers the loss for the same capacitance. Its plates sit on tap 6
* rather than vdd, because at ff the swing on top of vdd took them past the varactor model's
* 2.071 V bound. Three quarters of the supply still holds them in accumulation.
xf outp outn vt6 vss vss vco_slice nvar=254 wc=22 $ 0.59 pF a side

* BAND BITS
* A bank unit is in while its bit is low. nb drives the switches and bb biases the plates.
* The plate bias buffers run from tap 4, so the off plates swing about VDD/2. From vdd they
* rose to 2.5 V at ff, against a switch gate at vss.
xi0p nb0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit inverter
xi0n nb0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ bit inverter
xj0p bb0 nb0 vt4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ plate bias buffer
xj0n bb0 nb0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ plate bias buffer
xi1p nb1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit inverter
xi1n nb1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ bit inverter
xj1p bb1 nb1 vt4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ plate bias buffer
xj1n bb1 nb1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ plate bias buffer
xi2p nb2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit inverter
xi2n nb2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ bit inverter
xj2p bb2 nb2 vt4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ plate bias buffer
xj2n bb2 nb2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ plate bias buffer
xi3p nb3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit inverter
xi3n nb3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ bit inverter
xj3p bb3 nb3 vt4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ plate bias buffer
xj3n bb3 nb3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ plate bias buffer

* BANK, BINARY IN UNITS
xu0 outp outn nb0 bb0 vss vco_bit units=1 $ bit 0, one LSB
xu1 outp outn nb1 bb1 vss vco_bit units=2 $ bit 1
xu2 outp outn nb2 bb2 vss vco_bit units=4 $ bit 2
xu3 outp outn nb3 bb3 vss vco_bit units=8 $ bit 3

.ends vco

.subckt vco_slice outp outn vb vw vss nvar=9 wc=7.2

* One varactor a side, AC-coupled, its plate biased at vb and its well on vw.
xcp outp gp sky130_fd_pr__cap_mim_m3_1 w={wc} l={wc} $ coupling, about 2.8 times the mean varactor C
xcn outn gn sky130_fd_pr__cap_mim_m3_1 w={wc} l={wc} $ coupling
xvp gp vw vss sky130_fd_pr__cap_var_hvt w=3 l=0.18 vm={nvar} $ hvt for Q near 20 at 3.2 GHz
xvn gn vw vss sky130_fd_pr__cap_var_hvt w=3 l=0.18 vm={nvar} $ hvt, short for Q
xrp gp vb vss sky130_fd_pr__res_xhigh_po_0p35 l=2.8 $ about 20k, plate settles in 3 to 5 ns
xrn gn vb vss sky130_fd_pr__res_xhigh_po_0p35 l=2.8 $ bias

.ends vco_slice

.subckt vco_bit outp outn sw bias vss units=1

* A bit is a row of equal LSB units, each a MIM a side, a differential switch and two plate
* pull-downs. While off, the plates are pulled to VDD/2 through bias, which reverse-biases the
* junctions over the whole swing and keeps the off capacitance low.
xcp outp bp sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35 m={units} mult={units} $ 22 fF a unit, one LSB
xcn outn bn sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35 m={units} mult={units} $ 22 fF a unit
xs bp sw bn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 m={units} mult={units} ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit Q 50 at tt, 30 at ss
xdp bp sw vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m={units} mult={units} ad=0.145 as=0.145 pd=1.58 ps=1.58 $ plate to vss while on
xdn bn sw vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m={units} mult={units} ad=0.145 as=0.145 pd=1.58 ps=1.58 $ plate to vss while on
xrp bp bias vss sky130_fd_pr__res_xhigh_po_0p35 l=10 $ about 70k, carries no current
xrn bn bias vss sky130_fd_pr__res_xhigh_po_0p35 l=10 $ about 70k

.ends vco_bit
