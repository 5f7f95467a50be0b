import numpy as np
import pytest

import dll

NS = 1e-9
PS = 1e-12


def line_edges(total, cycles=4, first=1 * NS, period=10 * NS):
    """Ref edges and four equally spaced tap edges for a line of the given total delay."""
    ref = first + period * np.arange(cycles)
    taps = [ref + total * k / 4 for k in range(1, 5)]
    return ref, taps


# TAP DELAYS
@pytest.mark.parametrize("total", [9 * NS, 11 * NS, 19 * NS])
def test_tap_delays_follow_the_chain_past_a_period(total):
    ref, taps = line_edges(total)
    rows = dll.tap_delays(ref, taps)
    assert rows.shape[1] == 4
    assert rows[0, -1] == pytest.approx(total, rel=1e-9)
    assert np.diff(rows[0]) == pytest.approx([total / 4] * 3, rel=1e-9)


def test_tap_delays_drop_a_ref_edge_whose_edge_never_reaches_the_last_tap():
    ref, taps = line_edges(11 * NS, cycles=3)
    taps[3] = taps[3][:-1]
    assert len(dll.tap_delays(ref, taps)) == 2


def test_tap_delays_refuse_bad_input():
    ref, taps = line_edges(10 * NS)
    with pytest.raises(ValueError):
        dll.tap_delays(ref, [])
    with pytest.raises(ValueError):
        dll.tap_delays(ref[::-1], taps)
    with pytest.raises(ValueError):
        dll.tap_delays(ref, [taps[0], taps[1], [np.nan], taps[3]])
    with pytest.raises(ValueError):
        dll.tap_delays(ref + 100 * NS, taps)


# CROSSING
def test_crossing_of_a_falling_curve_in_any_order():
    x = np.array([0.7, 0.85, 1.0, 1.15, 1.3])
    y = 20 * NS - 10 * NS * x
    assert dll.crossing(x, y, 10 * NS) == pytest.approx(1.0)
    assert dll.crossing(x[::-1], y[::-1], 10 * NS) == pytest.approx(1.0)
    assert dll.crossing(x, y, 12 * NS) == pytest.approx(0.8)


def test_crossing_refuses_a_rising_curve_or_a_target_outside():
    x = np.array([0.7, 1.0, 1.3])
    with pytest.raises(ValueError):
        dll.crossing(x, 5 * NS + 5 * NS * x, 10 * NS)
    with pytest.raises(ValueError):
        dll.crossing(x, 20 * NS - 10 * NS * x, 30 * NS)
    with pytest.raises(ValueError):
        dll.crossing(x, [1 * NS, 2 * NS], 1.5 * NS)


# LOCK TIME
def test_lock_time_from_release_to_the_last_excursion():
    starts = 1 * NS + 10 * NS * np.arange(100)
    delays = 10 * NS - 5 * NS * np.exp(-np.arange(100) / 10.0)
    release = 0.5 * NS
    # the error first stays under 10 ps once 5 ns exp(-n/10) < 10 ps, n > 62.1
    assert dll.lock_time(starts, delays, 10 * NS, 10 * PS, release) == pytest.approx(630 * NS - 0.5 * NS + 1 * NS)


def test_lock_time_counts_an_overshoot_and_ignores_cycles_before_release():
    starts = 10 * NS * np.arange(10)
    delays = np.array([0, 0, 9.5, 10.02, 10.0, 10.0, 10.0, 10.0, 10.0, 10.0]) * NS
    assert dll.lock_time(starts, delays, 10 * NS, 10 * PS, 15 * NS) == pytest.approx(40 * NS - 15 * NS)
    delays[3] = 9.98 * NS
    assert dll.lock_time(starts, delays, 10 * NS, 10 * PS, 15 * NS) == pytest.approx(40 * NS - 15 * NS)


def test_lock_time_is_none_when_the_last_cycle_is_still_off():
    starts = 10 * NS * np.arange(5)
    delays = np.array([5, 9, 10, 10, 10.5]) * NS
    assert dll.lock_time(starts, delays, 10 * NS, 10 * PS, 0.0) is None


def test_lock_time_refuses_bad_input():
    with pytest.raises(ValueError):
        dll.lock_time([0, 10 * NS], [10 * NS], 10 * NS, 10 * PS, 0.0)
    with pytest.raises(ValueError):
        dll.lock_time([0, 10 * NS], [10 * NS, 10 * NS], 10 * NS, 10 * PS, 20 * NS)
    with pytest.raises(ValueError):
        dll.lock_time([10 * NS, 0], [10 * NS, 10 * NS], 10 * NS, 10 * PS, -1.0)


# LOCK RECORD
def square(t, rises, high=5 * NS, vdd=1.8, edge=50 * PS):
    """A clock with 50 ps ramps whose 50 % points fall at the given rising edges."""
    points = []
    for rise in rises:
        for start in (rise, rise + high):
            points += [start - edge / 2, start + edge / 2]
    levels = np.tile([0.0, vdd, vdd, 0.0], len(rises))
    return np.interp(t, points, levels, left=0.0, right=0.0)


def lock_data(total, cycles=12, ripple=5e-3, vdl=0.94, step=5 * PS):
    t = np.arange(0, cycles * 10 * NS + step / 2, step)
    rises = 1 * NS + 10 * NS * np.arange(cycles)
    data = {"time": t, "v(ref)": square(t, rises)}
    for k in range(1, 5):
        data[f"v(m{k})"] = square(t, rises + total * k / 4)
    # ripple that averages out over each cycle and peaks at each ref edge
    data["v(vdl)"] = vdl + ripple * np.cos(2 * np.pi * (t - 1 * NS) / (10 * NS))
    data["i(vline)"] = np.full(t.size, -0.5e-3)
    return data


def test_lock_record_reads_delay_vdl_and_power():
    record = dll.lock_record(lock_data(9.99 * NS), 1.8, release=31.3 * NS)
    assert record["release"] == pytest.approx(31.3 * NS)
    assert record["delays"][-1, -1] == pytest.approx(9.99 * NS, abs=1 * PS)
    assert record["delays"][-1, 0] == pytest.approx(9.99 * NS / 4, abs=1 * PS)
    # the cycle mean, not the sample at the ref edge, which sits 5 mV off on the ripple
    assert record["vdl"][-1] == pytest.approx(0.94, abs=1e-5)
    assert record["line_power"] == pytest.approx(0.9e-3, rel=1e-6)


def test_lock_record_follows_a_long_line_and_a_low_vdl():
    record = dll.lock_record(lock_data(10.02 * NS, vdl=0.90), 1.8)
    assert record["delays"][-1, -1] == pytest.approx(10.02 * NS, abs=1 * PS)
    assert record["vdl"][-1] == pytest.approx(0.90, abs=1e-5)


def test_lock_record_without_a_tap_edge_or_a_column_fails():
    data = lock_data(9.99 * NS)
    data["v(m4)"] = np.zeros_like(data["time"])
    with pytest.raises(ValueError):
        dll.lock_record(data, 1.8)
    data = lock_data(9.99 * NS)
    del data["v(vdl)"]
    with pytest.raises(KeyError):
        dll.lock_record(data, 1.8)


# LOCK OFFSET
def test_lock_offset_of_a_short_and_a_long_line():
    assert dll.lock_offset(9.842 * NS) == pytest.approx(-158 * PS, abs=1e-15)
    assert dll.lock_offset(10.012 * NS) == pytest.approx(12 * PS, abs=1e-15)
    assert dll.lock_offset(5.006 * NS, period=5 * NS) == pytest.approx(6 * PS, abs=1e-15)


def test_lock_offset_at_two_periods_reads_a_whole_period():
    assert dll.lock_offset(20.01 * NS) == pytest.approx(10.01 * NS)


@pytest.mark.parametrize("delay", [None, float("nan"), float("inf"), 0.0, -9.8 * NS, [9.8 * NS, 9.9 * NS]])
def test_lock_offset_refuses_a_missing_or_garbled_delay(delay):
    with pytest.raises(ValueError):
        dll.lock_offset(delay)


def test_lock_offset_refuses_a_missing_period():
    with pytest.raises(ValueError):
        dll.lock_offset(9.9 * NS, period=None)


# LSB STEPS
def test_lsb_steps_in_code_order_whatever_the_run_order():
    codes = [16, 14, 15, 17, 18]
    delays = [100 * PS + 15 * PS * c for c in codes]
    assert dll.lsb_steps(codes, delays) == pytest.approx([15 * PS] * 4)
    uneven = [100 * PS + 15 * PS * c + (5 * PS if c >= 17 else 0) for c in codes]
    assert dll.lsb_steps(codes, uneven) == pytest.approx([15 * PS, 15 * PS, 20 * PS, 15 * PS])
    assert dll.lsb_steps(codes[::-1], uneven[::-1]) == pytest.approx([15 * PS, 15 * PS, 20 * PS, 15 * PS])


def test_lsb_steps_divide_by_the_code_gap():
    assert dll.lsb_steps([0, 16, 31], [0, 16 * 15 * PS, 31 * 15 * PS]) == pytest.approx([15 * PS] * 2)


def test_lsb_steps_refuse_bad_input():
    with pytest.raises(ValueError):
        dll.lsb_steps([16, 16], [1 * PS, 2 * PS])
    with pytest.raises(ValueError):
        dll.lsb_steps([16.5, 17], [1 * PS, 2 * PS])
    with pytest.raises(ValueError):
        dll.lsb_steps([16, 17], [1 * PS])
    with pytest.raises(ValueError):
        dll.lsb_steps([16, 17], [1 * PS, np.nan])


# STAGE SPREAD
def test_spread_pct_of_a_known_spread_about_each_position():
    base = np.array([2.4, 2.5, 2.5, 2.6]) * NS
    eps = np.array([0.01, -0.01, 0.01, -0.01, 0.01, -0.01, 0.01, -0.01])
    stages = base * (1 + eps[:, None])
    # deviations of +-1 % about each position's mean, 8 lines and 4 positions: 32 / 28 dof
    assert dll.spread_pct(stages) == pytest.approx(100 * 0.01 * np.sqrt(32 / 28), rel=1e-9)
    assert dll.spread_pct(stages * 2) == pytest.approx(dll.spread_pct(stages), rel=1e-9)
    assert dll.spread_pct(np.tile(base, (3, 1))) == pytest.approx(0.0)


def test_spread_pct_refuses_bad_input():
    with pytest.raises(ValueError):
        dll.spread_pct(np.ones(4))
    with pytest.raises(ValueError):
        dll.spread_pct(np.ones((1, 4)))
    with pytest.raises(ValueError):
        dll.spread_pct([[1.0, np.nan], [1.0, 1.0]])
