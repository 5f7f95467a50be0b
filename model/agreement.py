import math
from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import least_squares

from .loop import ZLoop, bandwidth_hz

# A loop whose bandwidth or damping is this far off the model's is judged apart from it; the
# gap over the whole run is held to the same share of the step.
LIMIT_PCT = 20.0


@dataclass
class Start:
    """A run's state at its first compare, as deviations from lock.

    error: the PFDs' mean error (s, feedback late positive); filter: the pump node, series
    capacitor and vctrl (V); f_error: the VCO's offset at the lock voltage (Hz, fast positive).
    """
    error: float
    filter: tuple = (0.0, 0.0, 0.0)
    f_error: float = 0.0


def scaled(params, gain, zero):
    """The loop with its pump current (and pump curve) times gain and its series resistor times zero."""
    return replace(params, icp=params.icp * gain, r=params.r * zero,
                   pump_up=tuple(i * gain for i in params.pump_up),
                   pump_dn=tuple(i * gain for i in params.pump_dn))


def errors_from(params, start, cycles):
    """ZLoop's PFD error at each compare from `start` (s)."""
    loop = ZLoop(params)
    loop.reset(start.error, 0.0)
    loop.set_filter(*start.filter)
    errors = [start.error]
    for _ in range(cycles - 1):
        errors.append(loop.cycle(True, start.f_error))
    return np.array(errors)


def fit_loop(params, start, errors, damping=True):
    """(gain, zero) that bring the model from `start` onto `errors`.

    gain scales the pump current, so the loop gain and the natural frequency; zero scales the
    series resistor, so the damping. With damping False, zero stays 1: ten compares from near
    lock hold too little of the response to tell damping from gain, and a fit of both wanders.
    """
    errors = _errors(errors)
    scale = abs(start.error)
    if scale == 0 or not math.isfinite(scale):
        raise ValueError(f"start error: must be finite and not zero, got {start.error!r}")

    def residual(x):
        gain, zero = math.exp(x[0]), math.exp(x[1]) if damping else 1.0
        return (errors_from(scaled(params, gain, zero), start, errors.size) - errors) / scale

    fit = least_squares(residual, [0.0, 0.0] if damping else [0.0], bounds=(-2.0, 2.0), diff_step=1e-4)
    if not fit.success:
        raise RuntimeError(f"loop fit did not converge: {fit.message}")
    return math.exp(fit.x[0]), math.exp(fit.x[1]) if damping else 1.0


def damping_ratio(gain, zero):
    """Damping of the scaled loop over the model's: zeta = R/2 sqrt(Icp Kvco C / N) goes with zero sqrt(gain)."""
    return zero * math.sqrt(gain)


def agreement(params, start, run_errors, damping=True):
    """How far a run's errors lie from the model's, from the same start (% figures).

    Bandwidth and damping (or bandwidth alone, see fit_loop) are fitted to both sequences, the
    run's and the model's own, and each gap is the fitted loops' difference as a share of the
    model's. The whole-run gap is the largest difference between the two sequences as a share
    of the first error. The figure is the largest of the three.
    """
    run_errors = _errors(run_errors)
    if run_errors.size < 4:
        raise ValueError(f"need four compares or more, got {run_errors.size}")
    modelled = errors_from(params, start, run_errors.size)
    fits = {name: fit_loop(params, start, errors, damping) for name, errors in (("run", run_errors), ("model", modelled))}
    bandwidth = {name: bandwidth_hz(scaled(params, gain, zero)) for name, (gain, zero) in fits.items()}
    ratio = {name: damping_ratio(gain, zero) for name, (gain, zero) in fits.items()}
    result = {
        "bandwidth_gap_pct": 100 * abs(bandwidth["run"] / bandwidth["model"] - 1),
        "damping_gap_pct": 100 * abs(ratio["run"] / ratio["model"] - 1),
        "whole_gap_pct": 100 * float(np.max(np.abs(run_errors - modelled))) / abs(start.error),
        "run_bandwidth_hz": bandwidth["run"],
        "model_bandwidth_hz": bandwidth["model"],
        "run_fit": fits["run"],
        "model_errors": modelled,
    }
    result["agreement_pct"] = max(result["bandwidth_gap_pct"], result["damping_gap_pct"], result["whole_gap_pct"])
    return result


def _errors(errors):
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size == 0:
        raise ValueError("errors: expected a non-empty 1-D sequence")
    if not np.all(np.isfinite(errors)):
        raise ValueError("errors: NaN or infinite value")
    return errors
