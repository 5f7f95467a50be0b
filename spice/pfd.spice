.subckt pfd vdd vss ref fb up upb dn dnb rst

* REF FLOP
* Dynamic, with D tied high: yr precharges while ref is low, qr falls on the rising edge
* of ref and holds low until clr pulls yr down. qr is the up state, active low.
xpr1 yr1 rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ blocks precharge while rst is high
xpr2 yr ref yr1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge, 5 ns to do it
xnr1 yr clr vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ beats the precharge pair
xnr2 yr rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static clear
xpr3 qr yr vdd vdd sky130_fd_pr__pfet_01v8 w=2.47 l=0.15 ad=0.7163 as=0.7163 pd=5.52 ps=5.52 $ fitted, trailing edge
xnr3 qr ref nr vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.15 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ fitted, leading edge
xnr4 nr yr vss vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.15 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ as the clocked one

* FB FLOP
* As the ref flop, with its state node brought out as dnb. Its output pair is narrower,
* so that dnb, loaded by the dn driver, lags qr by about the one inverter that upb has
* more than dn.
xpf1 yf1 rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the ref flop
xpf2 yf fb yf1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the ref flop
xnf1 yf clr vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the ref flop
xnf2 yf rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static clear
xpf3 dnb yf vdd vdd sky130_fd_pr__pfet_01v8 w=1.88 l=0.15 ad=0.5452 as=0.5452 pd=4.34 ps=4.34 $ fitted, trailing edge
xnf3 dnb fb nf vss sky130_fd_pr__nfet_01v8 w=1.18 l=0.15 ad=0.3422 as=0.3422 pd=2.94 ps=2.94 $ fitted, leading edge
xnf4 nf yf vss vss sky130_fd_pr__nfet_01v8 w=1.18 l=0.15 ad=0.3422 as=0.3422 pd=2.94 ps=2.94 $ as the clocked one

* RESET
* clr = both sides set. With the flop and output delays this gives pulses of 235 ps
* (ff) to 425 ps (ss), so every pump branch reaches its full current before it turns
* off. With ref or fb already low, xnr1 or xnf1 fights the precharge pair for the length
* of the pulse, and wins.
xpc1 pc qr vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, sets the pulse width
xpc2 clr dnb pc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, sets the pulse width
xnc1 clr qr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xnc2 clr dnb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* OUTPUTS
* upb leaves qr through two inverters and dn leaves dnb through one. The six widths and
* the flop output pairs were fitted together so that upb and dn, the edges the pump
* switches see, meet within 1.6 ps at both ends at tt, ss and ff with the top level's
* loads and the 40 um switches of the pump; fit them again when those loads change.
xpo1 up qr vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=0.15 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ drives the upb driver, monitor and route
xno1 up qr vss vss sky130_fd_pr__nfet_01v8 w=4.75 l=0.15 ad=1.377 as=1.377 pd=10.08 ps=10.08 $ fitted, trailing edge
xpo2 upb up vdd vdd sky130_fd_pr__pfet_01v8 w=13.1 l=0.15 ad=3.799 as=3.799 pd=26.78 ps=26.78 $ pump PMOS switch and route
xno2 upb up vss vss sky130_fd_pr__nfet_01v8 w=7.39 l=0.15 ad=2.143 as=2.143 pd=15.36 ps=15.36 $ pump PMOS switch and route
xpo3 dn dnb vdd vdd sky130_fd_pr__pfet_01v8 w=16.9 l=0.15 ad=4.901 as=4.901 pd=34.38 ps=34.38 $ pump NMOS switch and route
xno3 dn dnb vss vss sky130_fd_pr__nfet_01v8 w=4.12 l=0.15 ad=1.195 as=1.195 pd=8.82 ps=8.82 $ fitted, trailing edge

.ends pfd
