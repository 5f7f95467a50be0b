.subckt lpf in out vz vss

* PROPORTIONAL PATH
* Same width as the bias resistor, so Icp R follows VDD alone over process and temperature.
xr1 in rz vss sky130_fd_pr__res_high_po_1p41 l=14.8 $ 3.7k, half of R
xr2 rz vz vss sky130_fd_pr__res_high_po_1p41 l=14.8 $ 3.7k, R = 7.4k sets the crossover (3.4 MHz or more on transistors)

* INTEGRATING CAPACITOR, 80 pF
* vz is the node the loop benches preset with .ic.
xcz1 vz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF a plate, 44 plates, zero at fc/8
xcz2 vz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF
xcz3 vz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF
xcz4 vz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF
xcz5 vz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF
xcz6 vz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF
xcz7 vz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF
xcz8 vz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF
xcz9 vz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF
xcz10 vz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF
xcz11 vz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF
xcz12 vz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF
xcz13 vz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF
xcz14 vz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF
xcz15 vz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF
xcz16 vz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF
xcz17 vz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF
xcz18 vz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF
xcz19 vz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF
xcz20 vz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF
xcz21 vz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF
xcz22 vz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF
xcz23 vz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF
xcz24 vz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF
xcz25 vz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF
xcz26 vz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF
xcz27 vz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF
xcz28 vz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF
xcz29 vz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF
xcz30 vz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF
xcz31 vz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF
xcz32 vz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF
xcz33 vz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF
xcz34 vz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF
xcz35 vz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF
xcz36 vz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF
xcz37 vz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF
xcz38 vz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF
xcz39 vz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF
xcz40 vz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF
xcz41 vz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF
xcz42 vz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF
xcz43 vz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF
xcz44 vz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF

* RIPPLE POLES
xc1 in vss sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1 $ 0.35 pF; with the pump's 1.25 pF of drains, C/C1 = 50
xr3 in out vss sky130_fd_pr__res_high_po_1p41 l=9.6 $ 2.5k
xc2 out vss sky130_fd_pr__cap_mim_m3_1 w=18.6 l=18.6 $ 0.7 pF, with the VCO's 0.6 pF the R2 pole sits near 50 MHz

.ends lpf
