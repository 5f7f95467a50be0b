# Loop filter: sizing, corners and the preset for the loop runs

The filter is a passive third-order network of kit parts. The pump node `in` carries C1
and the series R and C. R2 feeds `out` (vctrl), where C2 sits beside the VCO's own load.

| part | value (tt) | build |
|---|---|---|
| R | 6.6 kohm | two `res_high_po_1p41` segments, l = 13.1 um |
| C | 80 pF | 44 `cap_mim_m3_1` plates of 30 x 30 um, node `vz` |
| C1 | 0.35 pF | one MIM, 13.1 x 13.1 um |
| R2 | 2.5 kohm | one `res_high_po_1p41`, l = 9.6 um |
| C2 | 0.7 pF | one MIM, 18.6 x 18.6 um |
| pump load on `in` | 1.27 pF | `cp4` output with the pump idle (AC at 10 MHz, tt, schematic) plus `cw_cp_out` |
| VCO load on vctrl | 0.63 pF | varactor wells (AC at the VCO's operating point, tt, schematic) plus `cw_vctrl` |

The pump's drains are most of the shunt capacitance at the pump node, so the drawn C1 is
only the balance: C1 plus the pump makes 1.62 pF, C/50. If the pump's output capacitance
moves by more than a few tenths of a picofarad, C1 should follow it. The same holds for C2
and the VCO's load, which has moved between 0.6 and 0.8 pF while the VCO was being sized.

R uses the same width as the bias resistor that sets the pump current, so Icp R depends on
VDD only (next section). An AC run of `lpf` with the kit models matches the ideal network
below within 0.5 % up to 10 MHz and 1 % at 100 MHz, at tt, ss and ff.

## Numbers used

- Icp = 1.0 mA with the four branches together (250 uA each). The pump DC sweep gave
  1.003 mA at tt (schematic). The phase detector gain is Icp/(2 pi) per radian of one
  reference period.
- Kvco = 70 MHz/V. The VCO's band-8 sweeps (schematic, with `bias` and the divider load)
  gave 73, 75 and 69 MHz/V at vctrl = 0.9 V at tt, ss and ff, and 60 to 75 MHz/V over
  0.3 to 1.5 V. We checked the budget over 60 to 80 MHz/V at every corner.
- N = 32, loop delay 11 ns (slave line mean 6.25 ns plus sampling).
- Corner factors, all schematic. Icp from `benches/blocks/bias_*.sp`: 0.795 at ss, 1.257 at
  ff. The filter R (one 13.1 um segment): 1.193 at ss, 0.838 at ff, body tempco included.
  MIM: 1.122 at ss, 0.884 at ff. So RC is +34 % at ss and -26 % at ff.
- Icp R, from the same bias runs (40 times ib_cp, times two filter segments): 6.59 V at tt,
  6.25 V at ss (-5.2 %) and 6.93 V at ff (+5.2 %). VDD alone accounts for 5.0 %. Five
  mismatch samples at tt spread ib_cp by 1.6 % (one sigma).

## Equations

With the pump current i into `in`,

    Y(s)  = s C1' + 1/(R + 1/(s C)) + 1/(R2 + 1/(s C2'))     C1' = C1 + C_pump,  C2' = C2 + C_vco
    Z(s)  = vctrl/i = 1 / (Y(s) (1 + s R2 C2'))
    L(s)  = (Icp/2 pi) Z(s) (2 pi Kvco / s) / N exp(-s tau)
    H(s)  = L/(1 + L)

For a first estimate, the crossover sits where the proportional path alone has unity gain,

    wc ~ Icp R Kvco / N          (Kvco in Hz/V)     -> fc = 2.30 MHz at tt

and the phase margin is close to

    PM ~ atan(wc R C) - atan(wc R C Cp/(C + Cp)) - atan(wc R2 C2') - wc tau,   Cp = C1' + C2'
       = 82.0 - 14.3 - 2.6 - 8.5 = 56.6 deg  (tt, at fc = 2.16 MHz; 56.8 deg exactly)

Below the R2 pole, C2' adds to C1', which is why the margin is below the 60 deg we first
aimed for. We kept C1' at C/50 and C2' at 1.33 pF because they set the 100 MHz ripple:
|Z| is 341 ohm at 100 MHz. With C2 cut to 50 fF the margin would be 60.6 deg, but |Z|
would be 538 ohm, 4 dB more reference spur.

The figures below are L and H evaluated numerically (`benches/behavioural/lpf_budget.py`,
which also has known-answer tests against the closed-form second-order loop).

## Figures

Kvco = 70 MHz/V at every corner:

| corner | fc | PM | f3dB | peaking | zero |
|---|---|---|---|---|---|
| tt | 2.16 MHz | 56.8 deg | 3.99 MHz | 1.12 dB | 301 kHz (fc/7.2) |
| ss | 2.02 MHz | 56.2 deg | 3.73 MHz | 0.96 dB | 225 kHz |
| ff | 2.30 MHz | 56.5 deg | 4.26 MHz | 1.36 dB | 407 kHz |

With the VCO's Kvco at 0.9 V (73, 75, 69 MHz/V), f3dB is 4.18, 4.01 and 4.19 MHz. Over
Kvco = 60 to 80 MHz/V at all three corners, f3dB stays within 3.14 to 4.97 MHz (3.44 to
4.62 MHz for 65 to 75 MHz/V), peaking at or below 1.47 dB and PM at or above 53.6 deg.
Icp R (plus or minus 5.2 %, from VDD) and Kvco set f3dB. The RC spread moves the zero and so the peaking, which is highest at ff.

The high end is close to the specification's 5 MHz only with Kvco at 80 MHz/V at ff, beyond
anything the VCO has shown. Should the measured Kvco rise, R is the part to lower.

## Preset for the loop runs

After a phase step, a type-II loop first corrects with its proportional path, then spends
several zero time constants draining the charge that correction left on C. Starting C
with exactly that charge removed leaves only the fast mode. Averaged over a reference
period, with error dt (fb late > 0) and vz the offset of C's voltage from lock:

    d(dt)/dt  = -wc dt - (Kvco T/N) vz
    d(vz)/dt  = Icp dt / (T C)

The fast eigenvector gives the preset

    vz0 = -dt0 N / (T Kvco R C k),     k = (1 + sqrt(1 - 4/(wc R C)))/2

Icp enters only through k. At tt (wc R C = 7.6, k = 0.845) this is -102.5 mV for 1 ns
late, +102.5 mV for 1 ns early. At ss it is -73 mV/ns and at ff -149 mV/ns, with each
corner's R and C. vctrl and the pump node start at the lock value.

## Behavioural loop

`benches/behavioural/loop.py` closes the loop on behavioural VCO (phase integrator),
divide by 32, master and slave lines of four T/4 digital delays, four PFDs with a 150 ps
reset and a pump of four switched 250 uA currents, around the `lpf` subcircuit with kit
devices. It is a bench aid, never part of the IP. One run of 1 us takes about 15 s.

| run (behavioural blocks, lpf schematic) | preset | settle to 50 ps | to 20 ps | vctrl range |
|---|---|---|---|---|
| tt, 1 ns late | 0 | 0.66 us | not within 1 us | |
| tt, 1 ns late | -70 mV | 0.15 us | 0.53 us | |
| tt, 1 ns late | -90 mV | 0.16 us | 0.30 us | |
| tt, 1 ns late | -102.5 mV (rule) | 0.17 us | 0.19 us | 0.88 to 1.35 V |
| tt, 1 ns late | -140 mV | 0.22 us | 0.69 us | |
| tt, 1 ns early | +102.5 mV (rule) | 0.17 us | 0.19 us | 0.45 to 0.92 V |
| tt, 2 ns late | -205 mV (rule) | 0.19 us | 0.21 us | 0.86 to 1.80 V |
| tt, 2 ns early | +205 mV (rule) | 0.19 us | 0.20 us | 0.00 to 0.92 V |
| ss, 1 ns late, Icp 0.795 mA | -73 mV (rule) | 0.17 us | 0.30 us | 0.88 to 1.32 V |
| ff, 1 ns late, Icp 1.257 mA | -149 mV (rule) | 0.19 us | 0.23 us | 0.86 to 1.37 V |

All runs start with vctrl at 0.9 V and Kvco = 70 MHz/V, carry the pump and VCO loads as
kit capacitors, and ended locked. Lock is `measure.lock_criterion` over the last 20 reference
cycles: equal ref and fb counts, all four skews within 50 ps and the mean vctrl of the two
halves within 2 mV. With the rule's preset the final skews are at the bench's resolution
(plus or minus 5 ps, the time step at which its edges are sampled) and the vctrl step is
below 0.6 mV. Without a preset the slow tail holds the skews near 20 to 40 ps for most of
the microsecond, and an offset 30 % off the rule leaves a 10 to 18 ps tail.

vctrl swings about 0.45 V per ns of initial error away from the lock value, through the
proportional path, so the 2 ns runs reach both rails. The behavioural pump has no
compliance limit; the transistor pump would not follow. The transistor run's error and lock point must keep this inside 0.4 V to
VDD - 0.4 V, where the pump stays linear: 1 ns from a lock point near 0.9 V fits.

## What was run and what was not

Run: the AC check of `lpf` at tt, ss and ff; the budget above; the behavioural loop runs in
the table. Kvco at ss and ff is from scratch VCO sweeps, not the VCO bench's final figures.
Not run: the closed loop on transistors, and the loop with the pump's up/down mismatch or
the line mismatch (the reference spur belongs to the pump bench).
