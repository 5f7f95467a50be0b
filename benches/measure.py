"""Figures from ngspice waveforms: edges, frequency, skew, lock, quadrature, bands, power."""
import numpy as np

EDGES = ("rise", "fall", "both")


def _array(x, name, allow_empty=False):
    if x is None:
        raise ValueError(f"{name}: missing")
    a = np.asarray(x, dtype=float)
    if a.ndim != 1:
        raise ValueError(f"{name}: expected a 1-D array, got shape {a.shape}")
    if a.size == 0 and not allow_empty:
        raise ValueError(f"{name}: empty")
    if not np.all(np.isfinite(a)):
        raise ValueError(f"{name}: NaN or infinite values")
    return a


def _number(x, name, positive=False):
    try:
        value = float(x)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a number: {x!r}") from None
    if not np.isfinite(value) or (positive and value <= 0):
        raise ValueError(f"{name}: must be {'positive and ' if positive else ''}finite, got {x!r}")
    return value


def _increasing(a, name):
    if np.any(np.diff(a) <= 0):
        raise ValueError(f"{name}: not strictly increasing")
    return a


def _series(t, v, names=("t", "v")):
    t = _increasing(_array(t, names[0]), names[0])
    v = _array(v, names[1])
    if t.size != v.size:
        raise ValueError(f"{names[0]} and {names[1]} differ in length ({t.size}, {v.size})")
    if t.size < 2:
        raise ValueError(f"{names[0]}: fewer than 2 points")
    return t, v


def _edges(x, name):
    return _increasing(_array(x, name, allow_empty=True), name)


def _covers(t, t0, t1, name):
    slack = 1e-9 * (t[-1] - t[0])
    if t0 < t[0] - slack or t1 > t[-1] + slack:
        raise ValueError(f"{name}: window [{t0:.6g}, {t1:.6g}] s outside the data "
                         f"[{t[0]:.6g}, {t[-1]:.6g}] s")


def crossings(t, v, level, edge="rise"):
    """Times (s) where v crosses level on the given edge ("rise", "fall", "both"), interpolated."""
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {EDGES}, got {edge!r}")
    t, v = _series(t, v)
    level = _number(level, "level")
    # a sample exactly at the level counts as high
    high = v >= level
    rise = np.flatnonzero(~high[:-1] & high[1:])
    fall = np.flatnonzero(high[:-1] & ~high[1:])
    index = {"rise": rise, "fall": fall, "both": np.sort(np.concatenate([rise, fall]))}[edge]
    frac = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + frac * (t[index + 1] - t[index])


def frequency(t, v, level, t_from=0.0):
    """Mean frequency (Hz) over the whole cycles between rising crossings after t_from (s)."""
    t_from = _number(t_from, "t_from")
    edges = crossings(t, v, level, "rise")
    edges = edges[edges >= t_from]
    if edges.size < 3:
        raise ValueError(f"fewer than two whole cycles after {t_from:.6g} s ({edges.size} rising edges)")
    return (edges.size - 1) / (edges[-1] - edges[0])


def common_mode(t, vp, vn, t_from=0.0):
    """Mean of (vp + vn)/2 (V) over the whole cycles of vp - vn after t_from (s)."""
    t, vp = _series(t, vp)
    _, vn = _series(t, vn)
    edges = crossings(t, vp - vn, 0.0, "rise")
    edges = edges[edges >= _number(t_from, "t_from")]
    if edges.size < 2:
        raise ValueError(f"no whole cycle of the difference after {t_from:.6g} s")
    return window_mean(t, 0.5 * (vp + vn), edges[0], edges[-1])


def periods(edges):
    """Successive differences (s) of increasing edge times (s)."""
    edges = _edges(edges, "edges")
    if edges.size < 2:
        raise ValueError("edges: fewer than 2 edges")
    return np.diff(edges)


def pair_skews(ref_edges, fb_edges, period):
    """For each ref edge, nearest fb edge minus it (s, > 0 when fb lags); returns (ref_times, skews)."""
    ref = _edges(ref_edges, "ref_edges")
    fb = _edges(fb_edges, "fb_edges")
    period = _number(period, "period", positive=True)
    if ref.size == 0:
        raise ValueError("ref_edges: empty")
    if fb.size == 0:
        return np.empty(0), np.empty(0)
    right = np.clip(np.searchsorted(fb, ref), 0, fb.size - 1)
    left = np.clip(right - 1, 0, fb.size - 1)
    after = fb[right] - ref
    before = fb[left] - ref
    skew = np.where(np.abs(before) < np.abs(after), before, after)
    # strictly inside half a period, so an fb edge half-way between two refs pairs with neither
    keep = np.abs(skew) < period / 2
    return ref[keep], skew[keep]


def settle_time(times, skews, limit):
    """Time (s) of the first sample from which every |skew| stays within limit (s); None if never."""
    times = _increasing(_array(times, "times"), "times")
    skews = _array(skews, "skews")
    if times.size != skews.size:
        raise ValueError("times and skews differ in length")
    limit = _number(limit, "limit", positive=True)
    outside = np.flatnonzero(np.abs(skews) > limit)
    if outside.size == 0:
        return float(times[0])
    if outside[-1] == times.size - 1:
        return None
    return float(times[outside[-1] + 1])


def lock_criterion(ref_edges, fb_edges, skews_by_pfd, t_vctrl, vctrl, t_end, period=10e-9,
                   cycles=20, skew_limit=50e-12, vctrl_limit=2e-3, pfds=4):
    """Lock over the last `cycles` reference cycles before t_end (s): equal counts, skews, flat vctrl."""
    ref = _edges(ref_edges, "ref_edges")
    fb = _edges(fb_edges, "fb_edges")
    t_vctrl, vctrl = _series(t_vctrl, vctrl, ("t_vctrl", "vctrl"))
    t_end = _number(t_end, "t_end")
    period = _number(period, "period", positive=True)
    skew_limit = _number(skew_limit, "skew_limit", positive=True)
    vctrl_limit = _number(vctrl_limit, "vctrl_limit", positive=True)
    if int(cycles) != cycles or cycles < 2:
        raise ValueError(f"cycles must be a whole number of at least 2, got {cycles!r}")
    if skews_by_pfd is None or len(skews_by_pfd) != pfds:
        raise ValueError(f"skews_by_pfd: expected {pfds} PFDs, got "
                         f"{'none' if skews_by_pfd is None else len(skews_by_pfd)}")
    t0 = t_end - cycles * period
    t_mid = t0 + cycles * period / 2

    _covers(t_vctrl, t0, t_end, "vctrl")
    # an edge list cut short shows as a first or last cycle with no ref edge
    if ref.size == 0 or ref[0] >= t0 + period or ref[-1] < t_end - period:
        raise ValueError(f"ref_edges do not cover the window [{t0:.6g}, {t_end:.6g}] s")

    def inside(x):
        return (x >= t0) & (x < t_end)

    ref_count = int(np.count_nonzero(inside(ref)))
    fb_count = int(np.count_nonzero(inside(fb)))

    worst, worst_pfd = 0.0, None
    for k, pair in enumerate(skews_by_pfd):
        if pair is None or len(pair) != 2:
            raise ValueError(f"PFD {k + 1}: expected (times, skews)")
        times, skews = _array(pair[0], f"PFD {k + 1} times", True), _array(pair[1], f"PFD {k + 1} skews", True)
        if times.size != skews.size:
            raise ValueError(f"PFD {k + 1}: times and skews differ in length")
        window = skews[inside(times)]
        if window.size == 0:
            raise ValueError(f"PFD {k + 1}: no skews in the window [{t0:.6g}, {t_end:.6g}] s")
        pick = window[np.argmax(np.abs(window))]
        if worst_pfd is None or abs(pick) > abs(worst):
            worst, worst_pfd = float(pick), k + 1

    vctrl_step = window_mean(t_vctrl, vctrl, t_mid, t_end) - window_mean(t_vctrl, vctrl, t0, t_mid)
    locked = (ref_count == fb_count and ref_count > 0 and abs(worst) <= skew_limit
              and abs(vctrl_step) < vctrl_limit)
    return {"locked": int(locked), "ref_count": ref_count, "fb_count": fb_count,
            "worst_skew": worst, "worst_pfd": worst_pfd, "vctrl_step": float(vctrl_step),
            "window": (t0, t_end)}


def high_time(t, v, level, t0, t1):
    """Time (s) within [t0, t1] that v spends at or above level, from its interpolated crossings."""
    t, v = _series(t, v)
    level = _number(level, "level")
    t0, t1 = _number(t0, "t0"), _number(t1, "t1")
    if t1 <= t0:
        raise ValueError(f"empty window [{t0:.6g}, {t1:.6g}] s")
    _covers(t, t0, t1, "v")
    edges = crossings(t, v, level, "both")
    edges = edges[(edges > t0) & (edges < t1)]
    high = np.interp(t0, t, v) >= level
    total, since = 0.0, t0
    for edge in edges:
        if high:
            total += edge - since
        high, since = not high, edge
    if high:
        total += t1 - since
    return total


def wrong_cycle(t, up, dn, level, period, t0, t1):
    """True when up or dn is high for more than half of every whole period in [t0, t1] (s).

    A PFD that took the wrong edge as its first settles a cycle away, and one of its outputs
    then stays on for most of each period instead of a short pulse.
    """
    period = _number(period, "period", positive=True)
    t0, t1 = _number(t0, "t0"), _number(t1, "t1")
    cycles = int(np.floor((t1 - t0) / period + 1e-9))
    if cycles < 1:
        raise ValueError(f"window [{t0:.6g}, {t1:.6g}] s holds no whole period")
    for n in range(cycles):
        a, b = t0 + n * period, t0 + (n + 1) * period
        if max(high_time(t, up, level, a, b), high_time(t, dn, level, a, b)) <= period / 2:
            return False
    return True


def quad_error_deg(edges_i, edges_q, edges_ib, edges_qb, t_from=0.0):
    """Worst deviation (deg) of the cycle-averaged lane phases from 90/180/270 and of each spacing from 90."""
    t_from = _number(t_from, "t_from")
    lanes = [_edges(e, name) for e, name in
             ((edges_i, "edges_i"), (edges_q, "edges_q"), (edges_ib, "edges_ib"), (edges_qb, "edges_qb"))]
    i = lanes[0][lanes[0] >= t_from]
    start, period = i[:-1], np.diff(i)
    # a cycle counts only when every lane has an edge after its start
    last = min(lane[-1] if lane.size else -np.inf for lane in lanes[1:])
    keep = start <= last
    start, period = start[keep], period[keep]
    if start.size == 0:
        raise ValueError(f"no whole cycle of I after {t_from:.6g} s with an edge on every lane")
    phase = [0.0]
    for lane in lanes[1:]:
        nxt = lane[np.searchsorted(lane, start, side="left")]
        phase.append(float(np.mean(360.0 * (nxt - start) / period)))
    phase.append(360.0)
    target = np.array([0.0, 90.0, 180.0, 270.0, 360.0])
    phase = np.array(phase)
    deviation = np.concatenate([np.abs(phase[1:4] - target[1:4]), np.abs(np.diff(phase) - 90.0)])
    return float(np.max(deviation))


def mean_delay(cause_edges, effect_edges, t_from=0.0):
    """Mean time (s) from the latest cause edge to each effect edge at or after t_from."""
    t_from = _number(t_from, "t_from")
    cause = _edges(cause_edges, "cause_edges")
    effect = _edges(effect_edges, "effect_edges")
    effect = effect[effect >= t_from]
    if effect.size == 0:
        raise ValueError(f"no effect edge after {t_from:.6g} s")
    index = np.searchsorted(cause, effect, side="left") - 1
    if np.any(index < 0):
        raise ValueError("an effect edge comes before every cause edge")
    return float(np.mean(effect - cause[index]))


def band_overlap_pct(curves, f_lo=3.12e9, f_hi=3.28e9):
    """Least overlap (% of the wider band's width) of adjacent bands handing over within [f_lo, f_hi] (Hz)."""
    if curves is None or len(curves) < 2:
        raise ValueError("curves: need at least two bands")
    f_lo, f_hi = _number(f_lo, "f_lo"), _number(f_hi, "f_hi")
    if f_hi <= f_lo:
        raise ValueError("f_hi must exceed f_lo")
    lo, hi = [], []
    for code, pair in enumerate(curves):
        if pair is None or len(pair) != 2:
            raise ValueError(f"band {code}: expected (vctrl, f)")
        v, f = _array(pair[0], f"band {code} vctrl"), _array(pair[1], f"band {code} f")
        if v.size != f.size:
            raise ValueError(f"band {code}: vctrl and f differ in length")
        if f.max() <= f.min():
            raise ValueError(f"band {code}: no width")
        lo.append(f.min())
        hi.append(f.max())
    least = None
    for k in range(len(curves) - 1):
        if not (lo[k + 1] > lo[k] and hi[k + 1] > hi[k]):
            raise ValueError(f"band {k + 1} does not lie above band {k}")
        a, b = sorted((lo[k + 1], hi[k]))
        if b < f_lo or a > f_hi:
            continue
        width = max(hi[k] - lo[k], hi[k + 1] - lo[k + 1])
        overlap = 100.0 * (hi[k] - lo[k + 1]) / width
        least = overlap if least is None else min(least, overlap)
    if least is None:
        raise ValueError(f"no band hand-over within [{f_lo:.6g}, {f_hi:.6g}] Hz")
    return float(least)


def _curve(vctrl, f):
    v, f = _array(vctrl, "vctrl"), _array(f, "f")
    if v.size != f.size:
        raise ValueError(f"vctrl and f differ in length ({v.size}, {f.size})")
    if v.size < 2:
        raise ValueError("vctrl: fewer than 2 points")
    order = np.argsort(v, kind="stable")
    v, f = v[order], f[order]
    if np.any(np.diff(v) == 0):
        raise ValueError("vctrl: repeated values")
    return v, f


def kvco(vctrl, f, v_at):
    """Slope df/dvctrl (Hz/V) at v_at (V): derivative of a quadratic through the nearest points."""
    v, f = _curve(vctrl, f)
    v_at = _number(v_at, "v_at")
    if v_at < v[0] or v_at > v[-1]:
        raise ValueError(f"v_at {v_at:.6g} V outside the curve [{v[0]:.6g}, {v[-1]:.6g}] V")
    near = np.sort(np.argsort(np.abs(v - v_at), kind="stable")[:5])
    x = v[near] - v_at
    if near.size < 3:
        return float((f[near[-1]] - f[near[0]]) / (v[near[-1]] - v[near[0]]))
    # f = c0 + c1 x + c2 x^2 about v_at, so the slope is c1
    return float(np.polyfit(x, f[near], 2)[1])


def v_for_frequency(vctrl, f, f_target):
    """The vctrl (V) that gives f_target (Hz), by linear interpolation along the curve."""
    v, f = _curve(vctrl, f)
    f_target = _number(f_target, "f_target")
    d = f - f_target
    if np.any(d == 0):
        hits = v[d == 0]
        if hits.size > 1:
            raise ValueError(f"f_target {f_target:.6g} Hz is met at more than one vctrl")
        return float(hits[0])
    cross = np.flatnonzero(np.sign(d[:-1]) != np.sign(d[1:]))
    if cross.size == 0:
        raise ValueError(f"f_target {f_target:.6g} Hz outside the curve [{f.min():.6g}, {f.max():.6g}] Hz")
    if cross.size > 1:
        raise ValueError(f"f_target {f_target:.6g} Hz is met at more than one vctrl")
    k = cross[0]
    return float(v[k] + (f_target - f[k]) * (v[k + 1] - v[k]) / (f[k + 1] - f[k]))


def window_mean(t, v, t0, t1):
    """Time-weighted mean of v over [t0, t1] (s), trapezoidal, with the ends interpolated."""
    t, v = _series(t, v)
    t0, t1 = _number(t0, "t0"), _number(t1, "t1")
    if t1 <= t0:
        raise ValueError(f"empty window [{t0:.6g}, {t1:.6g}] s")
    _covers(t, t0, t1, "v")
    t0, t1 = max(t0, t[0]), min(t1, t[-1])
    inner = (t > t0) & (t < t1)
    tw = np.concatenate([[t0], t[inner], [t1]])
    vw = np.concatenate([[np.interp(t0, t, v)], v[inner], [np.interp(t1, t, v)]])
    return float(np.sum(0.5 * (vw[1:] + vw[:-1]) * np.diff(tw)) / (t1 - t0))


def average_power(t, i_supply, vdd, t0, t1):
    """Mean power (W) drawn from a supply of vdd (V), given ngspice's current through it (A)."""
    vdd = _number(vdd, "vdd", positive=True)
    return -vdd * window_mean(t, i_supply, t0, t1)
