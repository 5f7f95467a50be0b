import numpy as np
import pytest

import monitor_startup

T = 10e-9
GRID = np.arange(0.0, 300e-9 + 1e-13, 0.1e-9)


def step(at, before, after, t=GRID):
    return np.where(t < at, before, after)


# START-UP TIME
def test_step_settles_at_the_end_of_its_cycle():
    time, final = monitor_startup.startup_time(GRID, step(87e-9, 0.0, 16e-6))
    assert time == pytest.approx(90e-9, abs=1e-12)
    assert final == pytest.approx(16e-6, rel=1e-9)


def test_overshoot_counts_until_it_is_inside_the_tolerance():
    late = monitor_startup.startup_time(GRID, step(120e-9, 17e-6, 16e-6))[0]
    inside = monitor_startup.startup_time(GRID, step(120e-9, 16.4e-6, 16e-6))[0]
    assert late == pytest.approx(120e-9, abs=1e-12)
    assert inside == pytest.approx(0.0, abs=1e-12)


def test_exponential_known_answer():
    tau = 20e-9
    current = 16e-6 * (1 - np.exp(-GRID / tau))
    time, _ = monitor_startup.startup_time(GRID, current)
    # the mean over cycle (n - 1) T to n T is within 3 % once exp(-(n - 1) T / tau) (1 - exp(-T / tau)) tau / T < 0.03
    errors = [np.exp(-(n - 1) * T / tau) * (1 - np.exp(-T / tau)) * tau / T for n in range(1, 31)]
    expected = T * next(n for n, error in enumerate(errors, start=1) if error <= 0.03)
    assert time == pytest.approx(expected - T, abs=1e-12)
    assert time == pytest.approx(70e-9, abs=1e-12)


def test_a_doubled_time_constant_reads_later():
    fast = monitor_startup.startup_time(GRID, 1 - np.exp(-GRID / 15e-9))[0]
    slow = monitor_startup.startup_time(GRID, 1 - np.exp(-GRID / 30e-9))[0]
    assert slow > 1.6 * fast


def test_negative_current_reads_the_same():
    positive = monitor_startup.startup_time(GRID, step(87e-9, 0.0, 16e-6))
    negative = monitor_startup.startup_time(GRID, step(87e-9, 0.0, -16e-6))
    assert negative[0] == pytest.approx(positive[0]) and negative[1] == pytest.approx(-positive[1])


@pytest.mark.parametrize("current", [
    16e-6 * GRID / GRID[-1],                        # still ramping at the end
    step(260e-9, 0.0, 16e-6),                       # settles inside the final stretch
    np.zeros_like(GRID),                            # no current
    np.where(GRID > 100e-9, np.nan, 16e-6),         # garbled
    16e-6 * np.ones(GRID.size - 1),                 # lengths differ
])
def test_unsettled_or_garbled_input_fails(current):
    with pytest.raises(ValueError):
        monitor_startup.startup_time(GRID, current)


def test_too_short_a_run_fails():
    short = GRID[GRID < 80e-9]
    with pytest.raises(ValueError, match="cycles"):
        monitor_startup.startup_time(short, np.ones_like(short))


# WORST OF THE CURRENTS
def test_worst_in_both_orders():
    assert monitor_startup.worst({"source": 90e-9, "sink_reference": 70e-9}) == ("source", 90e-9)
    assert monitor_startup.worst({"source": 70e-9, "sink_reference": 90e-9}) == ("sink_reference", 90e-9)


@pytest.mark.parametrize("times", [{}, {"source": float("nan")}, {"source": None}])
def test_worst_of_nothing_or_garbage_fails(times):
    with pytest.raises(ValueError):
        monitor_startup.worst(times)
