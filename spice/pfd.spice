.subckt pfd vdd vss ref fb up upb dn dnb rst

* REF FLOP
* Dynamic, with D tied high: yr precharges while ref is low, qr falls on the rising edge
* of ref and holds low until clr pulls yr down. qr is the up state, active low.
xpr1 yr1 rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ blocks precharge while rst is high
xpr2 yr ref yr1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge, 5 ns to do it
xnr1 yr clr vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ beats the precharge pair
xnr2 yr rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static clear
xpr3 qr yr vdd vdd sky130_fd_pr__pfet_01v8 w=2.9 l=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38 $ fitted, trailing edge
xnr3 qr ref nr vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ fitted, leading edge
xnr4 nr yr vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ as the clocked one

* FB FLOP
* As the ref flop, with its state node brought out as dnb. Its output pair is narrower,
* so that dnb, loaded by the dn driver, lags qr by about the one inverter that upb has
* more than dn.
xpf1 yf1 rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the ref flop
xpf2 yf fb yf1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the ref flop
xnf1 yf clr vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the ref flop
xnf2 yf rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static clear
xpf3 dnb yf vdd vdd sky130_fd_pr__pfet_01v8 w=1.65 l=0.15 ad=0.479 as=0.479 pd=3.88 ps=3.88 $ fitted, trailing edge
xnf3 dnb fb nf vss sky130_fd_pr__nfet_01v8 w=0.95 l=0.15 ad=0.276 as=0.276 pd=2.48 ps=2.48 $ fitted, leading edge
xnf4 nf yf vss vss sky130_fd_pr__nfet_01v8 w=0.95 l=0.15 ad=0.276 as=0.276 pd=2.48 ps=2.48 $ as the clocked one

* RESET
* clr = both sides set. With the flop and output delays this gives pulses of 220 ps
* (ff) to 420 ps (ss), so every pump branch reaches its full current before it turns
* off. With ref or fb already low, xnr1 or xnf1 fights the precharge pair for the length
* of the pulse, and wins.
xpc1 pc qr vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, sets the pulse width
xpc2 clr dnb pc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, sets the pulse width
xnc1 clr qr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xnc2 clr dnb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* OUTPUTS
* upb leaves qr through two inverters and dn leaves dnb through one. The six widths and
* the flop output pairs were fitted together so that upb and dn, the edges the pump
* switches see, meet within 2.2 ps at both ends at tt, ss and ff with the top level's
* loads; fit them again when those loads change.
xpo1 up qr vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ drives the upb driver, monitor and route
xno1 up qr vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.15 ad=0.899 as=0.899 pd=6.78 ps=6.78 $ fitted, trailing edge
xpo2 upb up vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38 $ pump PMOS switch and route
xno2 upb up vss vss sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ pump PMOS switch and route
xpo3 dn dnb vdd vdd sky130_fd_pr__pfet_01v8 w=10.9 l=0.15 ad=3.161 as=3.161 pd=22.38 ps=22.38 $ pump NMOS switch and route
xno3 dn dnb vss vss sky130_fd_pr__nfet_01v8 w=1.85 l=0.15 ad=0.537 as=0.537 pd=4.28 ps=4.28 $ fitted, trailing edge

.ends pfd
