"""Averaged phase-domain loop, used to choose the loop bench's preset of the filter.

The four PFDs together give a pump current of Icp * e / T for a phase error e (in seconds of
the reference period T). The current feeds the filter's pump node (C1 in parallel with R in
series with C), and R2-C2 passes the pump node on to vctrl. The VCO pulls the feedback phase
back at Kvco * (vctrl - V0) / f_vco seconds per second, and the correction arrives a loop
delay late. Integration is forward Euler at a step well under every time constant.
"""
from dataclasses import dataclass

import numpy as np


@dataclass
class Loop:
    r: float            # series resistor of the zero (ohm)
    c: float            # series capacitor of the zero (F)
    c1: float           # shunt capacitor at the pump node (F)
    r2: float           # ripple-pole resistor (ohm)
    c2: float           # ripple-pole capacitor (F)
    icp: float          # pump current of the four branches together (A)
    kvco: float         # VCO gain (Hz/V)
    f_vco: float = 3.2e9
    period: float = 10e-9
    delay: float = 11e-9

    def crossover_hz(self, n=32):
        return self.icp * self.r * self.kvco / (2 * np.pi * n)


def settle(loop, error, offset, t_end=1e-6, step=20e-12):
    """Phase error (s) against time for an initial error and a preset of C's voltage.

    offset is how far the series capacitor starts below the lock voltage, with the pump
    node and vctrl at the lock voltage; an array of offsets runs side by side. Returns
    (times, errors, vctrl deviations), the last two with one column per offset.
    """
    offsets = np.atleast_1d(np.asarray(offset, dtype=float))
    count = int(round(t_end / step))
    lag = max(1, int(round(loop.delay / step)))
    queue = np.full((lag, offsets.size), float(error))
    v_pump = np.zeros(offsets.size)
    v_out = np.zeros(offsets.size)
    v_c = -offsets.copy()
    theta = np.full(offsets.size, float(error))
    times = np.arange(count) * step
    errors = np.empty((count, offsets.size))
    vctrl = np.empty((count, offsets.size))
    for k in range(count):
        e = queue[k % lag]
        i_pump = loop.icp * e / loop.period
        i_r = (v_pump - v_c) / loop.r
        i_r2 = (v_pump - v_out) / loop.r2
        v_pump = v_pump + step * (i_pump - i_r - i_r2) / loop.c1
        v_c = v_c + step * i_r / loop.c
        v_out = v_out + step * i_r2 / loop.c2
        theta = theta - loop.kvco * v_out / loop.f_vco * step
        queue[k % lag] = theta
        errors[k] = theta
        vctrl[k] = v_out
    if np.ndim(offset) == 0:
        return times, errors[:, 0], vctrl[:, 0]
    return times, errors, vctrl


def settle_time(times, errors, limit=50e-12):
    """First time after which |error| stays within limit; the run's end if never."""
    outside = np.nonzero(np.abs(errors) > limit)[0]
    if outside.size == 0:
        return times[0]
    if outside[-1] + 1 >= times.size:
        return times[-1]
    return times[outside[-1] + 1]


def best_offset(loop, error, limit=50e-12, t_end=1e-6, candidates=41):
    """The preset offset of C's voltage that settles an initial error soonest.

    The slow tail of a type-II loop comes from the charge that the first correction leaves
    on C; starting C that much below lock cancels it. Searched over +-3 times a charge
    estimate, then refined once around the best.
    """
    guess = abs(loop.icp * error * (loop.r * loop.c1 + loop.delay + 4 / (2 * np.pi * loop.crossover_hz()))
                / (loop.period * loop.c))
    span = 3 * guess
    centre = 0.0
    for _ in range(2):
        offsets = np.linspace(-span, span, candidates) + centre
        times, errors, _ = settle(loop, error, offsets, t_end=t_end)
        settles = [settle_time(times, errors[:, k], limit) for k in range(offsets.size)]
        best = int(np.argmin(settles))
        centre, fastest = offsets[best], settles[best]
        span /= candidates / 4
    return centre, fastest
