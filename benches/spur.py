import numpy as np

POINTS_PER_CYCLE = 400
HARMONICS = 20                 # of the reference, fitted together so that none leaks into another
TREND_ORDER = 2                # the loop's settling over the window, fitted with the tones
MIN_CYCLES = 4
MIN_SAMPLES_PER_CYCLE = 20


def components(t, v, t0, cycles, period):
    """Amplitudes (V) of the reference's harmonics in v over `cycles` whole periods from t0.

    v is resampled on an even grid and fitted by least squares to a polynomial trend and the
    first HARMONICS harmonics together. Returns {"v100": first harmonic, "v400": fourth,
    "amplitudes": all, "tones": each harmonic's (cos, sin) parts, "trend": the polynomial's coefficients}.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("spur: t and v must be 1-D arrays of one length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("spur: NaN or infinite sample")
    if np.any(np.diff(t) <= 0):
        raise ValueError("spur: time does not increase")
    if not period > 0 or int(cycles) != cycles or cycles < MIN_CYCLES:
        raise ValueError(f"spur: need a positive period and {MIN_CYCLES} or more whole cycles, got {cycles!r}")
    t1 = t0 + cycles * period
    if t[0] > t0 or t[-1] < t1:
        raise ValueError(f"spur: the record {t[0]:.4g} to {t[-1]:.4g} s does not cover {t0:.4g} to {t1:.4g} s")
    inside = np.count_nonzero((t >= t0) & (t <= t1))
    if inside < MIN_SAMPLES_PER_CYCLE * cycles:
        raise ValueError(f"spur: {inside} samples over {cycles} cycles, too few to read a harmonic")

    grid = t0 + np.arange(int(cycles) * POINTS_PER_CYCLE) * (period / POINTS_PER_CYCLE)
    values = np.interp(grid, t, v)
    x = (grid - t0) / (t1 - t0) * 2 - 1
    angle = 2 * np.pi * (grid - t0) / period
    columns = [x ** order for order in range(TREND_ORDER + 1)]
    for n in range(1, HARMONICS + 1):
        columns += [np.cos(n * angle), np.sin(n * angle)]
    basis = np.column_stack(columns)
    fitted, *_ = np.linalg.lstsq(basis, values, rcond=None)
    tones = fitted[TREND_ORDER + 1:].reshape(HARMONICS, 2)
    amplitudes = np.hypot(tones[:, 0], tones[:, 1])
    return {"v100": float(amplitudes[0]), "v400": float(amplitudes[3]), "amplitudes": amplitudes,
            "tones": tones, "trend": fitted[:TREND_ORDER + 1]}


def spur_dbc(kvco, v100, fref):
    """Reference spur (dBc) of a VCO of gain kvco (Hz/V) whose control carries v100 (V) at fref:
    narrow-band FM, each sideband kvco v100 / (2 fref) of the carrier."""
    if not (np.isfinite(kvco) and kvco > 0 and np.isfinite(fref) and fref > 0):
        raise ValueError(f"spur: need a positive Kvco and reference, got {kvco!r} and {fref!r}")
    if not (np.isfinite(v100) and v100 > 0):
        raise ValueError(f"spur: no tone to read, v100 = {v100!r}")
    return float(20 * np.log10(kvco * v100 / (2 * fref)))
