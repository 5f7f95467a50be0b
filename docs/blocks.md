# ribspur blocks

Each analog block is one hand-written subcircuit in `spice/NAME.spice`, with its ports in the
order below. `ribspur_top` joins `ribspur_loop` (bias, lines, phase buffers, PFDs, lock
samplers, monitor, pump, filter) and `ribspur_clock` (VCO, dividers, lane buffers); the three
hold only instances and `cw_*` wire loads (0.2 fF/um of estimated route), and each block group
has its own supply pin (`vdd_bias`, `vdd_line`, `vdd_pump`, `vdd_mon`, `vdd_vco`, `vdd_div`,
`vdd_lane`, `vdd_tspc`). Every MOSFET carries ad/as/pd/ps. Resistors are the kit's
`res_high_po` family and capacitors the kit's `cap_mim_m3_1`; the coil model in `ind_pi` is the
one ideal part.

## Ports and interfaces

| block | ports | interface |
|---|---|---|
| `bias` | vdd vss en vsearch ib_cp ib_vco ib_cml ib_pb | each `ib_*` sources a current from vdd into the diode-connected NMOS of the block it feeds: ib_cp 125 uA (the pump's five-finger bias legs), ib_vco 100 uA, ib_cml 100 uA, ib_pb 80 uA (eight phase buffers share the node, 10 uA each); the DLL detector and the monitor bias themselves; currents scale as VDD/R of a `res_high_po`, so Icp times the filter resistor holds over process; vsearch about 0.65 V |
| `ind_pi` | a b ct sub | 3 nH differential coil, Q = 10 at 3.2 GHz, centre tap ct, oxide capacitance to sub |
| `vco` | vdd vss vctrl b0 b1 b2 b3 ib outp outn | b3..b0 is the band code, b3 the MSB, a higher code is a higher frequency (a bank capacitor is switched in while its bit is low); Kvco > 0 (a higher vctrl is a higher frequency); outputs common mode near VDD/2, DC-coupled into `cml_div2` |
| `cml_div2` | vdd vss ckp ckn ib ip in qp qn | clock from the VCO; I and Q at 1.6 GHz, CML levels below vdd |
| `cml2cmos` | vdd vss inp inn out | CML in, rail-to-rail CMOS out; lanes: I = (ip, in), Q = (qp, qn), Ib = (in, ip), Qb = (qn, qp) |
| `tspc_div16` | vdd vss clk rstb out | clocked by lane I; rstb low holds the count; out is the 100 MHz feedback clock fb |
| `tspc_dummy` | vdd vss clk | the clock-input load of `tspc_div16`, placed on lanes Q, Ib and Qb so that the four lanes see equal loads |
| `vcdl` | vdd vss in vdl p1 p2 p3 p4 | four stages of 2.5 ns; a higher vdl is a shorter delay |
| `dll_pd` | vdd vss ref p4 rst vdl | rst high drives vdl to the fast end; lock brings p4 one period after ref |
| `dll_pd_dummy` | vdd vss p4 | the tap-side input load of `dll_pd`, placed on the slave line's last tap so that both lines carry equal loads |
| `phase_buf` | vdd vss in ib t0 t1 t2 t3 t4 out | t4..t0 binary trim code, t4 the MSB, a higher code is a longer delay; master side code 16 |
| `pfd` | vdd vss ref fb up upb dn dnb rst | up while ref leads, dn while fb leads; rst high clears both flops |
| `lksamp` | vdd vss up1 up2 up3 up4 dn1 dn2 dn3 dn4 r1 r2 r3 r4 late | late_k = (up_k or dn_k) sampled on the rising edge of the next master tap (PFD 1 on r2, 2 on r3, 3 on r4, 4 on r1); late = OR of the four, retimed on the rising edge of r2 and static for the whole period; late_1 reaches late one cycle later than the others; equal load on all four PFDs and all four taps |
| `cp4` | vdd vss upb1 upb2 upb3 upb4 dn1 dn2 dn3 dn4 ib en force vsearch out vz | upb active low, dn active high, 250 uA a branch; en low holds every switch off while the bias keeps running (the PFDs are held in reset then), so the branches give full current as soon as the PFDs are released; the up/down ratio is set by bias legs of five whole branch fingers (1.53 % sigma at ss over own seeds 201 to 230, `docs/notes/pump-ratio-draws.md`); force high drives out and vz to a buffered copy of vsearch, which loads vsearch with gates only |
| `lpf` | in out vz vss | in is the pump node (C1, and R in series with C); out is vctrl behind R2 and C2; vz is the integrating capacitor's node, brought out so the pump can force it |
| `monitor` | vdd vss up1 up2 up3 up4 dn1 dn2 dn3 dn4 sel1 sel0 swap rst strobe sign vmon vmb clk | equal load on all four PFDs; only the selected pair's PFDs reach the integrating node, and the other two pulse into an idle integrator so the pump sees a pulse every quarter period (`monitor-loop-offset.md`); vmon and vmb are caps A and B; clk is the reference clock (`ref`, the master line's input), one minimum inverter, from which the pump's switched-capacitor reference takes its phases; the pump current is 2.5 Cref Vref fref with Vref = 0.192 VDD; a preset of the follower's gate brings it within 3 % in 90 ns of power-up with clk running, so clk must run 150 ns before the first comparison (`monitor-gain-reference.md`) |
| `tap_buf` | vdd vss in out | two inverters, non-inverting; one on each of r1..r4 and f1..f4, driving the top level's `tap_r*`, `tap_f*` pins into the logic (about 40 fF of flop clock inputs and route); about 2 fF on the tap |

The lane samplers are outside the IP: benches load each lane output with `lane_load`
(benches/lane_load.spice), 250 fF of real gate load and wire estimate. The logic is outside
the analog deck too: benches load each tap pin with `logic_load` (benches/logic_load.spice),
six standard-cell flop clock inputs and 30 fF of route.

Digital inputs swing from vss to vdd. Benches drive them through a source resistance and
clocks through a source resistance with finite edges.

## Loop

The reference drives the master `vcdl` and `dll_pd`; the master taps go through four
`phase_buf` at code 16 (r1..r4). The feedback clock fb from `tspc_div16` drives the slave
`vcdl` on the same vdl; its taps go through four `phase_buf` with trim codes (f1..f4). PFD k
compares r_k with f_k, and all four drive `cp4`, so the pump corrects four times a reference
period.

## Forced filter

During the band search and after every band step the logic holds the filter at vsearch with
`force`. A follower inside `cp4` copies vsearch and drives both the pump node `out` and the
integrating node `vz` through transmission gates, so the filter comes to vsearch within a few
hundred nanoseconds from anywhere in its swing. The follower is a PMOS-input five-transistor
OTA whose tail runs on the pump's own PMOS bias behind a switch, so it draws nothing while
force is low. The sequencer waits FORCE_SETTLE_CYCLES (50) after raising force on a filter
that the pump has moved.

| figure | tt | ss | ff |
|---|---|---|---|
| settled within 5 mV of vsearch after force rises, worst of starts at 0 V and 1.6 V | 260 ns | 404 ns | 161 ns |
| largest distance of vctrl and vz from vsearch after FORCE_SETTLE_CYCLES | 1.10 mV | 1.70 mV | 1.03 mV |
| buffer supply power while forcing (zero with force low) | 0.94 mW | 0.71 mW | 1.26 mW |
| largest step of vctrl or vz as force falls | 0.32 mV | 0.45 mV | 0.36 mV |
| leakage into vz with force low, vz from 0.4 to 1.4 V | 1 pA | 0.19 nA | 1 pA |
| capacitance that the vz gate adds to vz | 20 fF | 22 fF | 18 fF |

The first four rows are the model bench's forced-filter step (`signoff sim
signoff/ribspur.toml model --corner tt`, and ss and ff, schematic, working tree of branch
wip-force). The last two are `benches/blocks/pump_force_off_{tt,ss,ff}.sp` (schematic). The
design and its failing first case are in `docs/notes/pump-force-buffer.md`.

## PFD release

A PFD's flops precharge only while its reset and its input are both low. An input edge that
comes too soon after the reset falls is missed, and the PFD takes the next edge as its first,
a cycle away. With the reset released through 200 ohm in 50 ps, the least time from release to
a reference edge that is still taken is:

| corner | edge missed at | edge taken at |
|---|---|---|
| tt | 0.11 ns | 0.13 ns |
| ss | 0.13 ns | 0.15 ns (up 0.5 ns late) |
| ff | 0.11 ns | 0.13 ns |

These come from `benches/blocks/pfd_release.sp` (schematic; the ss and ff runs used the same
deck with that corner's header). The sequencer and the loop bench release PFD k at least T/4
(2.5 ns) from both r_k and f_k, far beyond this.

## Lane buffers

Each `cml2cmos` takes one divider output pair, AC-coupled, and drives one lane rail to rail.
The samplers are clocked on the rising lane edges, and only those are timed against each
other: the quadrature error is read between the four rising edges. The falling edge is
slower by design, so a lane is high for 59 % of its period at tt (63 % at ss).

| property | value (schematic, tt) |
|---|---|
| input | AC-coupled, any common mode; about 0.45 V of differential CML swing |
| output | rail to rail into 250 fF, rising edge up to 18.5 mV/ps (15 at ss) |
| delay, differential input crossing to rising lane edge | about 132 ps (162 ps at ss) |
| supply power with its lane load | 2.64 mW, mean of the sign-off run's ten samples (1.3 mW of it charges the load) |

## Power

Supply power of each block group at tt (schematic), from its own deck driven as in the
loop. The clock side is the div bench (the VCO at band 8 and vctrl 0.9 V, averaged over 12 to
26 ns), as the mean of the ten mismatch samples of its sign-off run at tt. The reference side is `benches/blocks/power_loop.sp`: the reference through 50 ohm
with 50 ps edges, fb in step with it, both lines held at their lock control (0.942 V), the
pump at vctrl 0.933 V with `en` high, the monitor in reset, averaged over ten reference
cycles. The budget column is the plan's split of the specification's 25 mW.

| group | blocks | budget (mW) | tt (mW) | deck |
|---|---|---|---|---|
| VCO | `vco` | 3.0 | 2.6 | loop bench (first runs) |
| CML divider | `cml_div2` | 4.5 | 4.92 | `benches/div.py` |
| lanes | four `cml2cmos`, each with its lane load | 10.0 | 10.56 | `benches/div.py` |
| TSPC | `tspc_div16`, three `tspc_dummy` | 0.5 | 0.41 | `benches/div.py` |
| lines and buffers | two `vcdl` (0.90 each), `dll_pd` and dummy (0.08), eight `phase_buf` (0.37) | 1.5 | 2.24 | `power_loop.sp` |
| PFDs, pump, samplers | four `pfd` (0.39), `cp4` (0.18), `lksamp` (0.01) | 1.0 | 0.58 | `power_loop.sp` |
| monitor | `monitor`, with the preamplifier, reference settled, in reset | 0.3 | 0.21 | `benches/monitor_startup.py` and `benches/monitor_gain.py` (`monitor-gain-reference.md`); `power_loop.sp`, not rerun, read 0.03 while the earlier reference started from zero |
| bias | `bias`: 0.20 own, 0.53 delivered to the other blocks | 0.5 | 0.74 | `power_loop.sp` |
| lane samplers (outside the IP) | four `lane_load` | | 2.60 | `benches/div.py` |

The loop bench's power row (ten cycles of the whole deck, one supply source a group) counts
every row of this table but the lane samplers, which draw from a bench supply of their own,
plus the wire loads' charging. On these blocks it reads 22.64 mW at tt, and the samplers
2.58 mW apart (`signoff sim signoff/ribspur.toml loop --corner tt`, schematic). With the
pump's five-finger bias legs (125 uA from `bias` into `cp4`'s NMOS leg in place of 25, and
125 uA through its NMOS copy and PMOS replica) the same run reads 23.17 mW (run folder `build/signoff/loop0_tt`, R = 6.6 kohm; bias
0.92 mW, pump group 0.78 mW); the table above predates the legs. Reasons and
history are in `docs/notes/power-budget.md`.
