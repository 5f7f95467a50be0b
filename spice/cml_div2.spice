.subckt cml_div2 vdd vss ckp ckn ib ip in qp qn

* BIAS
* Each tail is one wide device, not a multiple: the kit draws one mismatch value for all
* copies of an m= instance, and the tails set the I/Q balance.
xmb ib ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 90 uA reference, 1:17.75 to the tails

* MASTER LATCH
* Transparent while ckp is high; it samples the inverted slave output, so the pair divides
* by two. The clock sits near VDD/2, so the tail node is near 0.3 V and the tail is long and
* wide for a low saturation voltage.
xtm tm ib vss vss sky130_fd_pr__nfet_01v8 w=142 l=0.5 ad=41.18 as=41.18 pd=284.58 ps=284.58 $ 1.6 mA tail
xcm1 sm ckp tm vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ full steer at 0.4 V, 3 mV pair sigma
xcm2 hm ckn tm vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ clock switch, hold side
xdm1 in qn sm vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ sense pair, width for I/Q matching
xdm2 ip qp sm vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ sense pair
xlm1 in ip hm vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ regenerative pair, gm R about 3
xlm2 ip in hm vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ regenerative pair
xrm1 vdd ip vss sky130_fd_pr__res_high_po_5p73 l=5.4 $ about 370 ohm, 0.45 V swing loaded; wide for matching
xrm2 vdd in vss sky130_fd_pr__res_high_po_5p73 l=5.4 $ about 370 ohm

* SLAVE LATCH
xts ts ib vss vss sky130_fd_pr__nfet_01v8 w=142 l=0.5 ad=41.18 as=41.18 pd=284.58 ps=284.58 $ 1.6 mA tail
xcs1 ss ckn ts vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ full steer at 0.4 V, 3 mV pair sigma
xcs2 hs ckp ts vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ clock switch, hold side
xds1 qn ip ss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ sense pair
xds2 qp in ss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ sense pair
xls1 qn qp hs vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ regenerative pair
xls2 qp qn hs vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ regenerative pair
xrs1 vdd qp vss sky130_fd_pr__res_high_po_5p73 l=5.4 $ about 370 ohm
xrs2 vdd qn vss sky130_fd_pr__res_high_po_5p73 l=5.4 $ about 370 ohm

.ends cml_div2
