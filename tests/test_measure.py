"""Known-answer tests for benches/measure.py."""
import numpy as np
import pytest

import measure as m

NAN = float("nan")

# triangle 0..2 V, period 2 s
TRI_T = np.arange(5.0)
TRI_V = np.array([0.0, 2.0, 0.0, 2.0, 0.0])


# crossings

@pytest.mark.parametrize("edge, expect", [
    ("rise", [0.25, 2.25]),
    ("fall", [1.75, 3.75]),
    ("both", [0.25, 1.75, 2.25, 3.75]),
])
def test_crossings_triangle(edge, expect):
    assert np.allclose(m.crossings(TRI_T, TRI_V, 0.5, edge), expect, rtol=0, atol=1e-12)


def test_crossings_level_on_a_sample_and_none():
    assert np.allclose(m.crossings([0, 1, 2, 3, 4], [0, 1, 2, 1, 0], 1.0, "rise"), [1.0])
    assert np.allclose(m.crossings([0, 1, 2, 3, 4], [0, 1, 2, 1, 0], 1.0, "fall"), [3.0])
    assert m.crossings(TRI_T, TRI_V, 3.0).size == 0


def test_crossings_sine_to_a_picosecond():
    f = 1.6e9
    t = np.linspace(0, 3 / f, 601)
    v = 0.9 + 0.8 * np.sin(2 * np.pi * f * t - 0.3)
    expect = (np.arange(3) + 0.3 / (2 * np.pi)) / f
    assert np.allclose(m.crossings(t, v, 0.9), expect, rtol=0, atol=1e-12)


@pytest.mark.parametrize("t, v, level, edge", [
    ([0, 1, 2], [0, 1], 0.5, "rise"),
    ([0], [0], 0.5, "rise"),
    ([0, 1, 2], [0, NAN, 1], 0.5, "rise"),
    ([0, NAN, 2], [0, 1, 0], 0.5, "rise"),
    ([0, 1, 1], [0, 1, 0], 0.5, "rise"),
    ([0, 2, 1], [0, 1, 0], 0.5, "rise"),
    ([0, 1, 2], [0, 1, 0], 0.5, "up"),
    ([0, 1, 2], [0, 1, 0], NAN, "rise"),
    (None, [0, 1, 0], 0.5, "rise"),
    ([[0, 1], [2, 3]], [[0, 1], [0, 1]], 0.5, "rise"),
])
def test_crossings_rejects(t, v, level, edge):
    with pytest.raises(ValueError):
        m.crossings(t, v, level, edge)


# frequency, periods

def test_frequency_after_t_from():
    # two slow cycles (period 2 s) then three fast ones (period 1 s)
    t = np.array([0, 1, 2, 3, 4, 4.5, 5, 5.5, 6, 6.5, 7])
    v = np.array([0, 2, 0, 2, 0, 2, 0, 2, 0, 2, 0])
    assert m.frequency(t, v, 1.0) == pytest.approx(4 / 5.75)
    assert m.frequency(t, v, 1.0, t_from=3.0) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        m.frequency(t, v, 1.0, t_from=5.0)
    with pytest.raises(ValueError):
        m.frequency(t, v, 1.0, t_from=NAN)


def test_periods():
    assert np.allclose(m.periods([0, 1, 3, 6]), [1, 2, 3])
    for bad in ([1.0], [0, 2, 1], [0, NAN, 2], None):
        with pytest.raises(ValueError):
            m.periods(bad)


# pair_skews, settle_time

def test_pair_skews_sign_and_dropping():
    T = 10e-9
    ref = np.arange(5) * T
    # lags 30 ps, leads 20 ps, none near ref 2, lags 4 ns, and an edge 6 ns past ref 4 (nearer ref 5)
    fb = np.array([30e-12, T - 20e-12, 3 * T + 4e-9, 4 * T + 6e-9])
    times, skews = m.pair_skews(ref, fb, T)
    assert np.allclose(times, [0, T, 3 * T])
    assert np.allclose(skews, [30e-12, -20e-12, 4e-9], rtol=0, atol=1e-18)


def test_pair_skews_empty_fb_and_rejects():
    times, skews = m.pair_skews([0.0, 1e-8], [], 1e-8)
    assert times.size == 0 and skews.size == 0
    for ref, fb, period in (([], [0.0], 1e-8), (None, [0.0], 1e-8), ([1e-8, 0.0], [0.0], 1e-8),
                            ([0.0], [NAN], 1e-8), ([0.0], [0.0], 0.0), ([0.0], [0.0], -1e-8)):
        with pytest.raises(ValueError):
            m.pair_skews(ref, fb, period)


def test_settle_time():
    times = np.arange(8.0)
    assert m.settle_time(times, [5, -4, 3, -2, 0.5, -0.5, 0.2, 0.1], 1.0) == 4.0
    assert m.settle_time(times, [0.5, -4, 3, -2, 0.5, -0.5, 0.2, -0.1], 1.0) == 4.0
    assert m.settle_time(times, [0.1, 0.2, 0, 0, 0, 0, 0, 0], 1.0) == 0.0
    assert m.settle_time(times, [0.1, 0.2, 0, 0, 0, 0, 0, -3], 1.0) is None
    for t, s, lim in ((times, [0.0] * 7, 1.0), (times, [NAN] * 8, 1.0), (None, [0.0], 1.0),
                      (times[::-1], [0.0] * 8, 1.0), (times, [0.0] * 8, 0.0)):
        with pytest.raises(ValueError):
            m.settle_time(t, s, lim)


# lock_criterion

T = 10e-9
REF = np.arange(50) * T + 1e-9
T_END = 500e-9
T_V = np.linspace(0, T_END, 501)


def _lock(fb=None, skews=(3e-12, -4e-12, 2e-12, 1e-12), vctrl=None, **kw):
    fb = REF + 5e-12 if fb is None else fb
    by_pfd = [(REF.copy(), np.full(REF.size, s)) for s in skews]
    vctrl = np.full(T_V.size, 0.9) if vctrl is None else vctrl
    return by_pfd, dict(ref_edges=REF, fb_edges=fb, t_vctrl=T_V, vctrl=vctrl, t_end=T_END, **kw)


def test_lock_clean():
    by_pfd, kw = _lock()
    r = m.lock_criterion(skews_by_pfd=by_pfd, **kw)
    assert r["locked"] == 1 and r["ref_count"] == 20 and r["fb_count"] == 20
    assert r["worst_skew"] == pytest.approx(-4e-12) and r["worst_pfd"] == 2
    assert r["window"] == pytest.approx((300e-9, 500e-9))
    assert abs(r["vctrl_step"]) < 1e-12


@pytest.mark.parametrize("where, other", [(0, 3), (3, 0)])
def test_lock_worst_skew_in_first_and_last_pfd(where, other):
    by_pfd, kw = _lock()
    by_pfd[where][1][40] = -70e-12
    by_pfd[other][1][41] = 60e-12
    r = m.lock_criterion(skews_by_pfd=by_pfd, **kw)
    assert r["locked"] == 0
    assert r["worst_skew"] == pytest.approx(-70e-12) and r["worst_pfd"] == where + 1


def test_lock_ignores_skew_before_window_and_honours_limit():
    by_pfd, kw = _lock()
    by_pfd[1][1][25] = 500e-12
    assert m.lock_criterion(skews_by_pfd=by_pfd, **kw)["locked"] == 1
    by_pfd[1][1][35] = 45e-12
    assert m.lock_criterion(skews_by_pfd=by_pfd, **kw)["locked"] == 1
    assert m.lock_criterion(skews_by_pfd=by_pfd, skew_limit=40e-12, **kw)["locked"] == 0


@pytest.mark.parametrize("slope, step, locked", [(30e3, 3e-3, 0), (-30e3, -3e-3, 0), (10e3, 1e-3, 1)])
def test_lock_vctrl_drift(slope, step, locked):
    # a ramp moves the mean of the second half by slope x 100 ns
    by_pfd, kw = _lock(vctrl=0.9 + slope * T_V)
    r = m.lock_criterion(skews_by_pfd=by_pfd, **kw)
    assert r["vctrl_step"] == pytest.approx(step, rel=1e-6) and r["locked"] == locked


def test_lock_vctrl_step_at_half_window():
    # a 3 mV step over the 1 ns sample at 400 ns leaves half a sample of ramp in the first half
    by_pfd, kw = _lock(vctrl=0.9 + 3e-3 * (T_V >= 400e-9))
    r = m.lock_criterion(skews_by_pfd=by_pfd, **kw)
    assert r["vctrl_step"] == pytest.approx(3e-3 * (1 - 0.5e-9 / 100e-9), rel=1e-6) and r["locked"] == 0


def test_lock_missing_fb_edge():
    by_pfd, kw = _lock(fb=np.delete(REF + 5e-12, 40))
    r = m.lock_criterion(skews_by_pfd=by_pfd, **kw)
    assert r["fb_count"] == 19 and r["locked"] == 0


def test_lock_window_not_covered():
    by_pfd, kw = _lock()
    for change in (dict(t_end=520e-9), dict(ref_edges=REF[:45]), dict(ref_edges=REF[35:]),
                   dict(t_vctrl=T_V[:450], vctrl=np.full(450, 0.9)),
                   dict(t_vctrl=T_V[350:], vctrl=np.full(151, 0.9))):
        with pytest.raises(ValueError):
            m.lock_criterion(skews_by_pfd=by_pfd, **{**kw, **change})


def test_lock_pfd_missing_or_empty():
    by_pfd, kw = _lock()
    with pytest.raises(ValueError):
        m.lock_criterion(skews_by_pfd=by_pfd[:3], **kw)
    with pytest.raises(ValueError):
        m.lock_criterion(skews_by_pfd=None, **kw)
    early = [by_pfd[0], by_pfd[1], (REF[:25], by_pfd[2][1][:25]), by_pfd[3]]
    with pytest.raises(ValueError):
        m.lock_criterion(skews_by_pfd=early, **kw)
    with pytest.raises(ValueError):
        m.lock_criterion(skews_by_pfd=[by_pfd[0], by_pfd[1], (REF, [NAN] * 50), by_pfd[3]], **kw)


# quad_error_deg

TL = 625e-12
I_EDGES = np.arange(13) * TL


def _lanes(dq=0.0, dib=0.0, dqb=0.0):
    deg = TL / 360
    return (I_EDGES, I_EDGES + (90 + dq) * deg, I_EDGES + (180 + dib) * deg,
            I_EDGES + (270 + dqb) * deg)


@pytest.mark.parametrize("dq, dib, dqb, expect", [
    (0, 0, 0, 0), (1.5, 0, 0, 1.5), (0, 0, -1.5, 1.5), (1, -1, 0, 2), (0, -1, 1, 2), (0.5, 0, 1.25, 1.25),
])
def test_quad_known(dq, dib, dqb, expect):
    assert m.quad_error_deg(*_lanes(dq, dib, dqb)) == pytest.approx(expect, abs=1e-6)


def test_quad_lane_order():
    i, q, ib, qb = _lanes()
    assert m.quad_error_deg(i, qb, ib, q) == pytest.approx(180, abs=1e-6)
    assert m.quad_error_deg(i, ib, q, qb) == pytest.approx(180, abs=1e-6)


def test_quad_averages_cycles_and_skips_before_t_from():
    i, q, ib, qb = _lanes()
    q = q + np.where(np.arange(q.size) % 2, 1e-12, -1e-12)
    assert m.quad_error_deg(i, q, ib, qb) == pytest.approx(0, abs=1e-6)
    q2 = q.copy()
    q2[:4] += 20e-12
    assert m.quad_error_deg(i, q2, ib, qb) == pytest.approx(4 / 12 * 20e-12 / TL * 360, rel=1e-6)
    assert m.quad_error_deg(i, q2, ib, qb, t_from=4 * TL) == pytest.approx(0, abs=1e-6)


def test_quad_rejects():
    i, q, ib, qb = _lanes()
    for lanes in ((i, q, ib, []), (i, None, ib, qb), (i, q[::-1], ib, qb), (i[:1], q, ib, qb),
                  (i, q, np.where(i > 3 * TL, NAN, ib), qb)):
        with pytest.raises(ValueError):
            m.quad_error_deg(*lanes)
    with pytest.raises(ValueError):
        m.quad_error_deg(i, q, ib, qb, t_from=20 * TL)


# band_overlap_pct

V = np.linspace(0.4, 1.4, 6)


def _bands(lows, widths=None):
    widths = widths or [40e6] * len(lows)
    return [(V, lo + w * (V - V[0]) / (V[-1] - V[0])) for lo, w in zip(lows, widths)]


LOWS = [3.10e9, 3.13e9, 3.16e9, 3.19e9]


def test_overlap_even():
    assert m.band_overlap_pct(_bands(LOWS)) == pytest.approx(25.0)


@pytest.mark.parametrize("lows", [
    [3.10e9, 3.135e9, 3.16e9, 3.19e9],
    [3.10e9, 3.13e9, 3.16e9, 3.195e9],
])
def test_overlap_least_at_first_and_last_pair(lows):
    assert m.band_overlap_pct(_bands(lows)) == pytest.approx(12.5)


def test_overlap_wider_band_and_gap():
    assert m.band_overlap_pct(_bands(LOWS, [40e6, 60e6, 40e6, 40e6])) == pytest.approx(100 * 10 / 60)
    assert m.band_overlap_pct(_bands([3.10e9, 3.145e9, 3.17e9, 3.20e9])) == pytest.approx(-12.5)


def test_overlap_only_pairs_in_range():
    bands = _bands([3.00e9, 3.06e9, 3.10e9, 3.13e9, 3.16e9])
    assert m.band_overlap_pct(bands) == pytest.approx(25.0)
    assert m.band_overlap_pct(bands, f_lo=3.0e9) == pytest.approx(-50.0)


def test_overlap_rejects():
    bands = _bands(LOWS)
    for bad in ([bands[0], ([], []), *bands[2:]], [bands[0], (V, V * NAN), *bands[2:]],
                [bands[1], bands[0], *bands[2:]], [bands[0], (V, np.full(6, 3.13e9)), *bands[2:]],
                [bands[0], (V[:3], bands[1][1]), *bands[2:]], bands[:1], None):
        with pytest.raises(ValueError):
            m.band_overlap_pct(bad)
    with pytest.raises(ValueError):
        m.band_overlap_pct(bands, f_lo=3.4e9, f_hi=3.5e9)


# kvco, v_for_frequency

KV = np.linspace(0.4, 1.4, 11)
KF = 3.0e9 + 80e6 * (KV - 0.4) + 20e6 * (KV - 0.4) ** 2


@pytest.mark.parametrize("v_at, slope", [(0.9, 100e6), (0.95, 102e6), (0.4, 80e6), (1.4, 120e6)])
def test_kvco_quadratic(v_at, slope):
    assert m.kvco(KV, KF, v_at) == pytest.approx(slope, rel=1e-6)


def test_kvco_order_sign_and_rejects():
    order = np.random.default_rng(1).permutation(KV.size)
    assert m.kvco(KV[order], KF[order], 0.9) == pytest.approx(100e6, rel=1e-6)
    assert m.kvco(KV, -KF, 0.9) == pytest.approx(-100e6, rel=1e-6)
    assert m.kvco([0.4, 1.4], [3.0e9, 3.1e9], 1.0) == pytest.approx(100e6)
    for v, f, at in ((KV, KF, 1.5), (KV, KF, 0.3), (KV, KF[:-1], 0.9), ([0.4, 0.4, 0.5], [1, 2, 3], 0.45),
                     (KV, np.where(KV > 1, NAN, KF), 0.9), (None, KF, 0.9), ([0.4], [3e9], 0.4)):
        with pytest.raises(ValueError):
            m.kvco(v, f, at)


def test_v_for_frequency():
    f = 3.1e9 + 100e6 * (KV - 0.4)
    assert m.v_for_frequency(KV, f, 3.15e9) == pytest.approx(0.9)
    assert m.v_for_frequency(KV, f, 3.1e9) == pytest.approx(0.4)
    assert m.v_for_frequency(KV[::-1], f[::-1], 3.125e9) == pytest.approx(0.65)
    assert m.v_for_frequency(KV, -f, -3.15e9) == pytest.approx(0.9)
    hump = 3.1e9 + 100e6 * (1 - ((KV - 0.9) / 0.5) ** 2)
    for v, ff, target in ((KV, f, 3.21e9), (KV, f, 3.09e9), (KV, hump, 3.15e9), (KV, f[:-1], 3.15e9),
                          (None, f, 3.15e9), (KV, f, NAN)):
        with pytest.raises(ValueError):
            m.v_for_frequency(v, ff, target)


# window_mean, average_power

def test_window_mean():
    t = np.array([0.0, 4.0, 6.0, 10.0])
    v = np.array([0.0, 0.0, 2.0, 2.0])
    assert m.window_mean(t, v, 0.0, 10.0) == pytest.approx(1.0)
    assert m.window_mean(t, v, 5.0, 10.0) == pytest.approx(1.9)
    assert m.window_mean(t, v, 4.5, 5.5) == pytest.approx(1.0)
    for t0, t1 in ((-1.0, 5.0), (5.0, 11.0), (6.0, 5.0), (5.0, 5.0), (NAN, 5.0)):
        with pytest.raises(ValueError):
            m.window_mean(t, v, t0, t1)
    for tt, vv in ((t, v[:3]), (t, [0, NAN, 1, 1]), (t[::-1], v), (None, v)):
        with pytest.raises(ValueError):
            m.window_mean(tt, vv, 0.0, 1.0)


def test_average_power():
    t = np.arange(5) * 1e-9
    assert m.average_power(t, np.full(5, -1e-3), 1.8, 0, 4e-9) == pytest.approx(1.8e-3)
    ramp = -1e-3 * t / 1e-9
    assert m.average_power(t, ramp, 1.8, 1e-9, 3e-9) == pytest.approx(3.6e-3)
    assert m.average_power(t, ramp, 1.8, 0.5e-9, 1.5e-9) == pytest.approx(1.8e-3)
    assert m.average_power(t, -ramp, 1.8, 1e-9, 3e-9) == pytest.approx(-3.6e-3)
    for args in ((t, ramp, 1.8, 0, 5e-9), (t, ramp, 1.8, -1e-9, 1e-9), (t, ramp[:4], 1.8, 0, 1e-9),
                 (t, ramp, NAN, 0, 1e-9), (t, ramp, 0.0, 0, 1e-9), (t, None, 1.8, 0, 1e-9)):
        with pytest.raises(ValueError):
            m.average_power(*args)


# high_time and wrong_cycle

def square(period, duty, delay, t_end, step=1e-12):
    """A 0/1.8 V square wave with 10 ps ramps, high for duty of each period from delay (s)."""
    t = np.arange(0.0, t_end, step)
    phase = np.mod(t - delay, period)
    ramp = 10e-12
    v = np.clip(np.minimum(phase / ramp, (duty * period + ramp - phase) / ramp), 0, 1) * 1.8
    return t, v


def test_high_time_known_pulse():
    t, v = square(10e-9, 0.3, 1e-9, 40e-9)
    # whole periods from the pulse start: 3 ns each, to 10 ps
    assert m.high_time(t, v, 0.9, 1e-9, 31e-9) == pytest.approx(9e-9, abs=3e-11)
    # a window that opens while high counts from its start
    assert m.high_time(t, v, 0.9, 2e-9, 11e-9) == pytest.approx(2e-9, abs=2e-11)


def test_high_time_constant_levels():
    t = np.linspace(0, 10e-9, 11)
    assert m.high_time(t, np.full(11, 1.8), 0.9, 1e-9, 9e-9) == pytest.approx(8e-9)
    assert m.high_time(t, np.zeros(11), 0.9, 1e-9, 9e-9) == 0.0


@pytest.mark.parametrize("t0, t1", [(5e-9, 5e-9), (-1e-9, 5e-9), (1e-9, 50e-9)])
def test_high_time_bad_window(t0, t1):
    t, v = square(10e-9, 0.3, 1e-9, 40e-9, step=1e-11)
    with pytest.raises(ValueError):
        m.high_time(t, v, 0.9, t0, t1)


def test_wrong_cycle_short_pulses_and_wide_in_both_orders():
    t, short = square(10e-9, 0.03, 1e-9, 60e-9, step=5e-12)
    _, wide = square(10e-9, 0.85, 2e-9, 60e-9, step=5e-12)
    assert not m.wrong_cycle(t, short, short, 0.9, 10e-9, 10e-9, 50e-9)
    assert m.wrong_cycle(t, short, wide, 0.9, 10e-9, 10e-9, 50e-9)
    assert m.wrong_cycle(t, wide, short, 0.9, 10e-9, 10e-9, 50e-9)


def test_wrong_cycle_needs_every_period():
    # just under half a period is still a PFD in its own cycle
    t, under = square(10e-9, 0.45, 1e-9, 60e-9, step=5e-12)
    low = np.zeros_like(t)
    assert not m.wrong_cycle(t, under, low, 0.9, 10e-9, 10e-9, 50e-9)
    # wide in all but the last period
    _, wide = square(10e-9, 0.85, 2e-9, 60e-9, step=5e-12)
    wide[t > 40e-9] = 0.0
    assert not m.wrong_cycle(t, wide, low, 0.9, 10e-9, 10e-9, 50e-9)
    assert m.wrong_cycle(t, wide, low, 0.9, 10e-9, 10e-9, 40e-9)


def test_wrong_cycle_garbled():
    t, v = square(10e-9, 0.5, 1e-9, 40e-9, step=1e-11)
    with pytest.raises(ValueError):
        m.wrong_cycle(t, v[:-1], v, 0.9, 10e-9, 10e-9, 30e-9)
    with pytest.raises(ValueError):
        m.wrong_cycle(t, v, v, 0.9, 10e-9, 10e-9, 15e-9)
    bad = v.copy()
    bad[50] = NAN
    with pytest.raises(ValueError):
        m.wrong_cycle(t, bad, v, 0.9, 10e-9, 10e-9, 30e-9)


# TANK COMMON MODE

def _tank(cm=1.04, amplitude=0.5, f=3.2e9, cycles=20, rectified=0.0):
    t = np.arange(0, cycles / f, 1 / (64 * f))
    wave = amplitude * np.sin(2 * np.pi * f * t)
    # a second harmonic common to both sides moves the instantaneous mean, never the average
    even = rectified * np.cos(4 * np.pi * f * t)
    return t, cm + wave + even, cm - wave + even


def test_common_mode_known_answer():
    t, vp, vn = _tank(cm=1.04, rectified=0.05)
    assert m.common_mode(t, vp, vn) == pytest.approx(1.04, abs=1e-4)


def test_common_mode_after_t_from_ignores_the_start():
    t, vp, vn = _tank(cm=1.04)
    early = t < 5 / 3.2e9
    vp, vn = vp - 0.3 * early, vn - 0.3 * early
    assert m.common_mode(t, vp, vn, 6 / 3.2e9) == pytest.approx(1.04, abs=1e-4)
    assert m.common_mode(t, vp, vn) < 1.0


def test_common_mode_needs_a_whole_cycle():
    t, vp, vn = _tank(cycles=20)
    with pytest.raises(ValueError):
        m.common_mode(t, vp, vn, t[-1] - 0.5 / 3.2e9)


def test_common_mode_refuses_missing_or_short_input():
    t, vp, vn = _tank()
    with pytest.raises(ValueError):
        m.common_mode(t, vp, None)
    with pytest.raises(ValueError):
        m.common_mode(t, vp, vn[:-3])


# mean_delay

def test_delay_from_the_latest_cause():
    cause = I_EDGES
    assert m.mean_delay(cause, cause + 130e-12) == pytest.approx(130e-12, rel=1e-9)
    # an effect 30 ps after its cause is not read against the cause before it
    assert m.mean_delay(cause, cause + 30e-12) == pytest.approx(30e-12, rel=1e-9)


def test_delay_averages_after_t_from():
    effect = I_EDGES + 130e-12
    effect[:4] += 20e-12
    assert m.mean_delay(I_EDGES, effect) == pytest.approx(130e-12 + 4 / 13 * 20e-12, rel=1e-9)
    assert m.mean_delay(I_EDGES, effect, t_from=4 * TL) == pytest.approx(130e-12, rel=1e-9)


def test_delay_rejects():
    for cause, effect in ((I_EDGES, []), (None, I_EDGES), (I_EDGES[::-1], I_EDGES + 1e-12),
                          (I_EDGES + 1e-12, I_EDGES), (np.where(I_EDGES > TL, NAN, I_EDGES), I_EDGES + 1e-12)):
        with pytest.raises(ValueError):
            m.mean_delay(cause, effect)
    with pytest.raises(ValueError):
        m.mean_delay(I_EDGES, I_EDGES + 1e-12, t_from=20 * TL)
