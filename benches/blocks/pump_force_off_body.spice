.include spice/bias.spice
.include spice/cp4.spice

* SUPPLY AND CONTROLS THROUGH 1k
vdd vdd 0 {vdd}
vss vss 0 0
ren vdd en 1k $ pump enabled, between events
rforce vss force 1k $ force low, as in lock
rhi vdd hi 1k
rlo vss lo 1k

xbias vdd vss vdd vsearch cp vco cml pb bias
xlvco vco vco vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ VCO tail diode
xlcml cml cml vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the divider's own diode
xlpb pb pb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ eight buffer diodes

* PUMP IDLE, OUT AND VZ HELD AT ONE VOLTAGE
* Only the vz gate hangs on vz, so its source reads that gate alone; out's reads the whole idle pump.
xcp vdd vss hi hi hi hi lo lo lo lo cp en force vsearch out vz cp4
vout out 0 dc 0.9 ac 1
vvz vz 0 dc 0.9 ac 1

.control
set num_threads=1
foreach level 0.4 0.9 1.4
  alter vout dc = $level
  alter vvz dc = $level
  op
  let out_na = -i(vout)*1e9
  let vz_na = -i(vvz)*1e9
  let buffer_v = v(xcp.fbuf)
  let supply_ua = -i(vdd)*1e6
  echo "at $level V: out_leak_na = $&out_na vz_leak_na = $&vz_na fbuf_v = $&buffer_v supply_ua = $&supply_ua"
end
alter vout dc = 0.9
alter vvz dc = 0.9
ac lin 1 1meg 1meg
let c_out = -imag(i(vout))/(2*pi*1e6)*1e15
let c_vz = -imag(i(vvz))/(2*pi*1e6)*1e15
echo "c_out_ff = $&c_out"
echo "c_vz_ff = $&c_vz"
.endc
