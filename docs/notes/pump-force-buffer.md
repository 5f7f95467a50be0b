# Pump: the forced filter through a buffer

## What we saw

`force` closed a transmission gate of about 1 kohm from `out` to vsearch, a tap of the bias
block's 5.7 kohm ladder. The integrating node sat behind R = 6.6 kohm and 80 pF, so the filter
came to vsearch with a time constant near 1 us, while the logic waited 8 cycles after raising
force on a retry and on a relock (review finding V4).

We ran the model bench's forced-filter deck (`fit.force_deck`: bias, cp4 with the pump
disabled and the PFD inputs idle, lpf, the VCO's control input as a MIM) on the cp4 of commit
ea15ff8, its new vz port left unconnected, by hand at tt and ss (schematic). Times are from
the rising edge of force.

| corner, start | node | 80 ns | 500 ns | 1 us |
|---|---|---|---|---|
| tt, 1.6 V | vctrl, vz, vsearch | 1.177, 1.546, 0.990 V | 1.051, 1.303, 0.882 V | 0.908, 1.097, 0.822 V |
| tt, 0 V | vctrl, vz, vsearch | 0.340, 0.043, 0.366 V | 0.438, 0.239, 0.458 V | 0.514, 0.390, 0.528 V |
| ss, 1.6 V | vctrl, vz, vsearch | 1.146, 1.557, 0.992 V | 1.044, 1.347, 0.891 V | 0.942, 1.163, 0.817 V |
| ss, 0 V | vctrl, vz, vsearch | 0.314, 0.029, 0.347 V | 0.389, 0.177, 0.416 V | 0.453, 0.304, 0.474 V |

vsearch itself settles to 0.644 V (tt) and 0.612 V (ss), so the ladder tap was dragged by
the filter as well.

## Cause

The ladder, the gate and R charged 80 pF from the pump node's side only. Nothing drove the
integrating node, and the ladder was too weak to drive anything.

## Fix

A follower in `cp4` copies vsearch and drives `out` through the old gate and `vz` through a
second, larger gate. `vz` is now the last port of `cp4` and a port of `lpf` (`lpf in out vz
vss`), joined in `ribspur_loop`. The ladder sees only the gate of the follower's input.

- The input pair is PMOS. vsearch sits at 0.61 to 0.68 V over the corners, too low for an
  NMOS pair at ss.
- The first cut used the standard PMOS. Its threshold near 1.0 V put the tail's drain at
  1.75 V at tt, in triode, and the tail gave 100 uA of its 250. The pair is now low-Vt
  (`pfet_01v8_lvt`), and the tail's drain sits near 1.3 V.
- The tail is a stack of branch fingers on the pump's own pb behind a switch on `forceb`, so
  the follower draws nothing while force is low. Its current follows the bias over the
  corners.
- With an 8 x 10/0.5 pair and an 8 x 8/1 mirror the follower settled 2.8 mV high at tt, from
  53 mV between the mirror's two drains and a gain near 20. The pair is now 24 x 20/1 and the mirror
  24 x 8/2. The mirror's gate sits near the output's own voltage, and the gain is higher.
- Past the slew the settling runs with C/gm plus the gate's R C. At ss, with 14 tail fingers
  and an 8 um vz gate, this was about 110 ns, and the filter took 733 ns to come within 5 mV.
  The final follower has 20 tail fingers (0.5 mA at tt, 1 V on 80 pF in 0.16 us), the wide
  pair for gm and a 24 um NMOS in the vz gate (about 100 ohm).

## Figures

Each corner is one run of `signoff sim signoff/ribspur.toml model --corner CORNER`
(schematic, working tree of branch wip-force), starting from 0 V and from 1.6 V on every
filter node. The wait is FORCE_SETTLE_CYCLES = 50, read from the package.

| figure | tt | ss | ff |
|---|---|---|---|
| force_error_mv, vctrl and vz against vsearch after the wait | 1.098 | 1.696 | 1.030 |
| force_settle_ns, last time either is outside 5 mV | 259.8 | 404.2 | 161.0 |
| force_power_mw, supply while forcing less supply before | 0.945 | 0.711 | 1.265 |
| force_kick_mv, largest step of vctrl or vz as force falls | 0.316 | 0.447 | 0.360 |
| cold_lock_us | 19.64 | 19.64 | 19.64 |

The 1.6 V start is the slower one at every corner (ss: 404 ns against 242 ns from 0 V). Once
settled, 1 us after force, vctrl and vz sit 0.8 to 1.1 mV above vsearch, the follower's own
offset; at ss from 1.6 V another 0.8 mV of settling is left at the wait. The buffer's power while
forcing is above the 0.5 mW that the review expected, but it is spent only during the search
and the retries. In lock the follower is off, and the power row is unchanged.

## With force low

`benches/blocks/pump_force_off_{tt,ss,ff}.sp` hold out and vz at 0.4, 0.9 and 1.4 V with force
low and the pump enabled but idle, and read the currents and the capacitance at 1 MHz.

| figure | tt | ss | ff |
|---|---|---|---|
| leakage into vz, which only the vz gate touches | 1 pA | 0.19 nA | 1 pA |
| capacitance of the vz gate on vz | 20.5 fF | 22.4 fF | 18.4 fF |
| leakage into out, the whole idle pump | 0.2 to 0.7 nA | 46 to 63 nA | 0.01 to 0.09 nA |
| capacitance on out, the whole idle pump | 509.6 fF | 607.4 fF | 460.1 fF |

The same decks on the cp4 of commit ea15ff8 (vz unconnected) read the same leakage into out
within 1 pA and the same capacitance on out within 0.1 fF. The supply with force low is
within 1 nA at tt and 35 nA at ss of the old block's. 0.19 nA on vz is a static error of
about 2 fs against the pump's 1 mA, and 22 fF is 0.03 % of C.

When force falls, the tail switch kicks the pump's pb. A design run of the forced-filter deck
at tt with pb saved read -8.8 mV at its peak, -1.3 mV 50 ns later and -0.2 mV after 100 ns.
Force falls at the edge on which the pump comes on, so the first 50 ns of the pull-in run
with an up current a few percent off. We left this in.

## Logic

FORCE_SETTLE_CYCLES is 50, 0.5 us against 404 ns at ss. seq waits it in P_RETRY, and before
the first probe of a relock, where force has just been raised on a filter that the pump had
moved. BAND_SETTLE_CYCLES stays at 8 for the band changes under force. At a cold start force
has held the filter since reset, and BIAS and DLL take 150 cycles. `model/coldlock.py` counts
FORCE_SETTLE_CYCLES in every band step, so the worst path, a pairing re-release and a timeout
step with band 0 probed, grows from 1922 to 1964 cycles.

The plant of the logic bench now moves the filter as the follower does. It slews at 3.3 V/us
down to 0.15 V from vsearch and then settles with a 46 ns time constant, fitted at ss so
that both starts settle no sooner than on transistors (410 and 296 ns against 404 and
242 ns). Every case checks the filter at each band window and each release. With
FORCE_SETTLE_CYCLES set back to 8 on a copy, five cases fail that check, by up to 186 mV.

## Not done

- The follower's offset under mismatch was not run. The pair (480 um2 a side) and the mirror
  (384 um2) are large, so we expect well under a millivolt of sigma, but that is an estimate.
- The loop bench was not rerun with the new cp4 and lpf. Its decks hold force low and preset
  vz by its new name.
- With every logic case's filter starting at 0 V, release_sweep released two of its starts
  2093 ps from an edge, under its T/4 - 250 ps check. The plant's filter starts at vsearch in
  every case but the cold starts, as before. We did not follow up this shift of the release
  phase.
