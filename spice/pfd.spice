.subckt pfd vdd vss ref fb up upb dn dnb rst

* REF FLOP
* Dynamic, with D tied high: yr precharges while ref is low, qr falls on the rising
* edge of ref and holds low until the reset pulls yr down. qr is the up state, active low.
xpra yra rsti vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no precharge during reset
xprb yr ref yra vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge
xnrr yr rsti vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset
xprq qr yr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clears qr
xnrc qr ref nrq vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ evaluate on the edge
xnrd nrq yr vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ evaluate

* FB FLOP
xpfa yfa rsti vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the ref flop
xpfb yf fb yfa vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge
xnfr yf rsti vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset
xpfq qf yf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clears qf
xnfc qf fb nfq vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ evaluate on the edge
xnfd nfq yf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ evaluate

* RESET PATH
* both = not (qr or qf). With the NOR against rst, one inverter, the flops and the output
* stages, the pulse with both sides set is 270 ps (ff) to 450 ps (ss), long enough for
* every pump branch to reach its full current before it turns off.
xpb1 pb1 qr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR
xpb2 both qf pb1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR
xnb1 both qr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NOR
xnb2 both qf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NOR
xpc1 pc1 both vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR with rst
xpc2 clrb rst pc1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR with rst
xnc1 clrb both vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NOR with rst
xnc2 clrb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NOR with rst
xpd3 rsti clrb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives four gates
xnd3 rsti clrb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives four gates

* UP OUTPUTS
* upb goes through two inverters, dn (on the fb side) through an always-on gate and one
* inverter. The widths were fitted together so that upb and dn, the edges the pump sees,
* meet within 1.5 ps at both ends at tt, ss and ff with the top level's loads; refit them
* when those loads change. The weak cross-coupled pairs hold each pair complementary.
xpu1 ur1 qr vdd vdd sky130_fd_pr__pfet_01v8 w=4.3 l=0.15 ad=1.25 as=1.25 pd=9.18 ps=9.18 $ skewed for a fast rise
xnu1 ur1 qr vss vss sky130_fd_pr__nfet_01v8 w=0.86 l=0.15 ad=0.249 as=0.249 pd=2.3 ps=2.3 $ skewed
xpu2 upb ur1 vdd vdd sky130_fd_pr__pfet_01v8 w=11.4 l=0.15 ad=3.31 as=3.31 pd=23.38 ps=23.38 $ drives a pump switch
xnu2 upb ur1 vss vss sky130_fd_pr__nfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18 $ drives a pump switch
xnug qr vdd ut1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delay match, always on
xpug qr vss ut1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ delay match, always on
xpu3 up ut1 vdd vdd sky130_fd_pr__pfet_01v8 w=7.4 l=0.15 ad=2.15 as=2.15 pd=15.38 ps=15.38 $ as the dn driver
xnu3 up ut1 vss vss sky130_fd_pr__nfet_01v8 w=2.06 l=0.15 ad=0.597 as=0.597 pd=4.7 ps=4.7 $ as the dn driver
xpuk1 upb up vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, aligns the pair
xnuk1 upb up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak
xpuk2 up upb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak
xnuk2 up upb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak

* DN OUTPUTS
xpv1 fr1 qf vdd vdd sky130_fd_pr__pfet_01v8 w=4.3 l=0.15 ad=1.25 as=1.25 pd=9.18 ps=9.18 $ as the up side
xnv1 fr1 qf vss vss sky130_fd_pr__nfet_01v8 w=0.86 l=0.15 ad=0.249 as=0.249 pd=2.3 ps=2.3 $ as the up side
xpv2 dnb fr1 vdd vdd sky130_fd_pr__pfet_01v8 w=11.4 l=0.15 ad=3.31 as=3.31 pd=23.38 ps=23.38 $ as the up side
xnv2 dnb fr1 vss vss sky130_fd_pr__nfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18 $ as the up side
xnvg qf vdd ft1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delay match, always on
xpvg qf vss ft1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ delay match, always on
xpv3 dn ft1 vdd vdd sky130_fd_pr__pfet_01v8 w=7.4 l=0.15 ad=2.15 as=2.15 pd=15.38 ps=15.38 $ drives a pump switch
xnv3 dn ft1 vss vss sky130_fd_pr__nfet_01v8 w=2.06 l=0.15 ad=0.597 as=0.597 pd=4.7 ps=4.7 $ drives a pump switch
xpvk1 dnb dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, aligns the pair
xnvk1 dnb dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak
xpvk2 dn dnb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak
xnvk2 dn dnb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak

.ends pfd
