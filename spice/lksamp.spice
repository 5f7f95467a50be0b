.subckt lksamp vdd vss up dn clk late

* INPUT STAGE, IDLE = NOT (UP OR DN) WHILE CLK IS LOW
* Minimum gates on up and dn, so PFD 1 carries little more load than the others.
xpa1 pa1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 5 ns to precharge
xpa2 pa2 up pa1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum load on up
xpa3 idle dn pa2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum load on dn
xna1 idle up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum load on up
xna2 idle dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum load on dn

* SAMPLE ON THE RISING EDGE OF CLK
* TSPC: busy precharges while clk is low and falls at the edge if idle was high; after
* the edge it can no longer rise, so later pulses on up or dn are ignored.
xpb1 busy clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ precharge
xnb1 busy idle nb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ fast fall, short output glitch
xnb2 nb clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ fast fall

* HOLD
* held is driven while clk is high and floats while it is low. The clocked NMOS sits next
* to held, so that busy rising at the falling edge of clk shares no charge with it (with
* the order reversed, held fell 0.4 V at ss).
xpc1 held busy vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xnc1 held clk nc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, so busy wins the race at the edge
xnc2 nc busy vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak

* OUTPUT
xpo late held vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the logic input
xno late held vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drives the logic input

.ends lksamp
