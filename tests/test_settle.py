import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

from settle import Loop, best_offset, settle, settle_time  # noqa: E402

LOOP = Loop(r=6.6e3, c=80e-12, c1=1.6e-12, r2=2.5e3, c2=1.3e-12, icp=1e-3, kvco=70e6)


def test_crossover_from_icp_r_kvco():
    assert LOOP.crossover_hz() == pytest.approx(1e-3 * 6.6e3 * 70e6 / (2 * np.pi * 32))


def test_no_error_stays_put():
    _, errors, vctrl = settle(LOOP, 0.0, 0.0, t_end=100e-9)
    assert np.allclose(errors, 0) and np.allclose(vctrl, 0)


def test_late_feedback_pumps_up_and_closes():
    times, errors, vctrl = settle(LOOP, 1e-9, 0.0, t_end=300e-9)
    assert vctrl[times < 50e-9].max() > 0.1           # up: vctrl rises first
    assert abs(errors[-1]) < 0.3e-9                   # and the error shrinks


def test_offset_follows_the_error_sign():
    up, fast_up = best_offset(LOOP, 1e-9, t_end=600e-9, candidates=21)
    down, fast_down = best_offset(LOOP, -1e-9, t_end=600e-9, candidates=21)
    assert up > 0 > down
    assert up == pytest.approx(-down, rel=0.05)
    _, slow, _ = settle(LOOP, 1e-9, 0.0, t_end=600e-9)
    times = np.arange(slow.size) * 20e-12
    assert fast_up < 0.5 * settle_time(times, slow)   # the preset removes the slow tail


def test_settle_time_picks_last_excursion_in_both_orders():
    times = np.arange(6) * 1.0
    assert settle_time(times, np.array([0.9, 0.0, 0.0, 0.8, 0.0, 0.0]), 0.5) == 4.0
    assert settle_time(times, np.array([0.0, 0.8, 0.0, 0.0, 0.9, 0.0]), 0.5) == 5.0
    assert settle_time(times, np.zeros(6), 0.5) == 0.0
