.subckt dll_pd_dummy vdd vss p4

* A copy of the tap side of dll_pd's input buffers, placed on the slave line's last tap so
* that s4 carries the load that the detector puts on m4, Miller swing included.
xdip dib p4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of dll_pd input
xdin dib p4 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of dll_pd input
xdcp pc dib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ its load on dib
xdcn pc dib vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ its load on dib

.ends dll_pd_dummy
