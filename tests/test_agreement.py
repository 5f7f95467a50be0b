import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.agreement import LIMIT_PCT, Start, agreement, errors_from, fit_loop, scaled  # noqa: E402
from model.loop import LoopParams, bandwidth_hz, best_offset  # noqa: E402

# tt figures of the model bench (clean-clone run of 6e72dc4), loads as the lpf budget gives them
LOOP = LoopParams(icp=1.0e-3, r=6.59e3, c=80e-12, c1=0.354e-12, r2=2.49e3, c2=0.704e-12, kvco=71.8e6,
                  c_pump=1.27e-12, c_vco=0.63e-12)
STEP = 1.08e-9                   # the settling run's first error
CYCLES = 65


@pytest.fixture(scope="module")
def settling_start():
    offset, _ = best_offset(LOOP, STEP)
    return Start(STEP, (0.0, -offset, 0.0))


def run_of(params, start, cycles=CYCLES):
    return errors_from(params, start, cycles)


# KNOWN ANSWERS
def test_the_model_agrees_with_itself(settling_start):
    result = agreement(LOOP, settling_start, run_of(LOOP, settling_start))
    assert result["agreement_pct"] < 0.5
    assert result["whole_gap_pct"] == 0


def test_the_fit_finds_a_series_resistor_30_percent_low(settling_start):
    gain, zero = fit_loop(LOOP, settling_start, run_of(scaled(LOOP, 1.0, 0.7), settling_start))
    assert gain == pytest.approx(1.0, abs=0.02)
    assert zero == pytest.approx(0.7, abs=0.02)


@pytest.mark.parametrize("change", [
    {"r": 0.7}, {"r": 1.4}, {"icp": 0.8}, {"kvco": 0.7},
])
def test_a_loop_off_in_bandwidth_fails(settling_start, change):
    (name, factor), = change.items()
    run = replace(LOOP, **{name: getattr(LOOP, name) * factor})
    assert abs(bandwidth_hz(run) / bandwidth_hz(LOOP) - 1) > 0.2
    result = agreement(LOOP, settling_start, run_of(run, settling_start))
    assert result["agreement_pct"] > LIMIT_PCT
    assert result["bandwidth_gap_pct"] > LIMIT_PCT


def test_a_loop_five_percent_off_passes(settling_start):
    result = agreement(LOOP, settling_start, run_of(scaled(LOOP, 0.95, 1.0), settling_start))
    assert 2 < result["bandwidth_gap_pct"] < 8
    assert result["agreement_pct"] < LIMIT_PCT


def test_ten_cycles_judge_the_bandwidth_alone():
    # near lock, from 200 ps and the filter at rest
    start = Start(200e-12)
    slow = run_of(scaled(LOOP, 0.7, 1.0), start, 10)
    result = agreement(LOOP, start, slow, damping=False)
    assert result["run_fit"] == pytest.approx((0.7, 1.0), abs=0.02)
    assert result["damping_gap_pct"] == pytest.approx(100 * (1 - 0.7 ** 0.5), abs=1.5)
    assert result["agreement_pct"] > LIMIT_PCT
    assert agreement(LOOP, start, run_of(LOOP, start, 10), damping=False)["agreement_pct"] < 0.5


def test_an_early_feedback_step_in_both_signs(settling_start):
    start = Start(-STEP, tuple(-v for v in settling_start.filter))
    result = agreement(LOOP, start, run_of(scaled(LOOP, 1.0, 0.7), start))
    assert result["bandwidth_gap_pct"] > LIMIT_PCT


# GARBLED INPUT
@pytest.mark.parametrize("errors", [[], [1e-9, np.nan, 0.5e-9, 0.2e-9], [1e-9, 0.5e-9, 0.2e-9], [[1e-9] * 4]])
def test_a_garbled_run_is_refused(settling_start, errors):
    with pytest.raises(ValueError):
        agreement(LOOP, settling_start, errors)


def test_a_zero_start_is_refused():
    with pytest.raises(ValueError):
        fit_loop(LOOP, Start(0.0), np.zeros(10))
