import numpy as np
import pytest

import pump

VDD = 1.71
T = 10e-9
LSB = 0.5e-3                   # vmon - vmb for one trim step (V)


# SEARCH
def brute_force(reading, keep_sign):
    """The largest code whose sign keeps, on a reading whose keep side lies below its zero; else 0."""
    kept = [code for code in range(32) if int(reading(code) > 0) == keep_sign]
    return max(kept) if kept else 0


@pytest.mark.parametrize("zero", [0.3, 4.5, 16.0, 16.5, 19.4, 30.2, 31.5, 40.0, -3.0])
def test_sar_ends_where_the_sign_turns(zero):
    falling = lambda code: zero - code  # noqa: E731
    rising = lambda code: code - zero  # noqa: E731
    assert pump.sar(falling, 1) == brute_force(falling, 1)
    assert pump.sar(rising, 0) == brute_force(rising, 0)


def test_codes_from_the_anchor_and_one_code_up():
    # pair 2 reads late2 - late1 and falls as phase 1's code rises; pairs 3 and 4 rise with theirs
    anchor = {2: 3.4 * LSB, 3: -2.3 * LSB, 4: 1.2 * LSB}
    step_up = {2: 2.4 * LSB, 3: -1.3 * LSB, 4: 2.2 * LSB}
    codes = pump.predicted_codes(anchor, step_up)
    # phase 3 at 18 delays f3 by two steps, which pair 4 reads as two steps less
    assert codes == {1: 19, 3: 18, 4: 16}


def test_phase_four_follows_phase_three_the_right_way():
    anchor = {2: 0.2 * LSB, 3: -5.5 * LSB, 4: 0.2 * LSB}
    step_up = {2: -0.8 * LSB, 3: -4.5 * LSB, 4: 1.2 * LSB}
    codes = pump.predicted_codes(anchor, step_up)
    assert codes[3] == 21 and codes[4] == 20


def test_codes_need_a_reading_that_moves():
    with pytest.raises(ValueError):
        pump.predicted_codes({2: 1e-3, 3: 0.0, 4: 0.0}, {2: 1e-3, 3: 1e-3, 4: 1e-3})


@pytest.mark.parametrize("pair, code, signs, expected", [
    (2, 19, (1, 0), (True, False)),
    (2, 19, (0, 1), (False, False)),
    (3, 18, (0, 1), (True, False)),
    (3, 18, (1, 0), (False, False)),
    (4, 31, (0, 0), (False, True)),
    (2, 0, (0, 0), (False, True)),
    (2, 0, (1, 0), (True, False)),
])
def test_confirm_needs_the_sign_to_turn_at_the_code(pair, code, signs, expected):
    assert pump.confirm(pair, code, signs) == expected


def test_neighbour_is_one_up_but_at_the_top():
    assert pump.neighbour(19) == 20 and pump.neighbour(0) == 1 and pump.neighbour(31) == 30


# SCHEDULE AND CODES
def test_two_passes_as_the_logic_spaces_them():
    first, second = pump.schedule(warmup=10)
    assert first == {"rst_fall": 14, "swap_rise": 22, "strobe_rise": 30, "strobe_fall": 31}
    assert second == {"rst_fall": 35, "swap_rise": 43, "strobe_rise": 51, "strobe_fall": 52}


def test_schedule_of_a_missing_package_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        pump.schedule(package=tmp_path / "none.sv")


@pytest.mark.parametrize("warmup", [-1, 2.5])
def test_schedule_refuses_a_garbled_warm_up(warmup):
    with pytest.raises(ValueError):
        pump.schedule(warmup=warmup)


def test_controls_follow_both_passes():
    steps = pump.control_steps(pump.schedule(warmup=0))
    assert steps["mon_rst"] == [(0, 1), (4, 0), (21, 1), (25, 0), (42, 1)]
    assert steps["mon_strobe"] == [(0, 0), (20, 1), (21, 0), (41, 1), (42, 0)]


@pytest.mark.parametrize("code", [32, -1, 1.5])
def test_codes_outside_the_trim_fail(code):
    with pytest.raises(ValueError):
        pump.code_bits({3: code})


def test_absent_codes_sit_at_the_anchor():
    assert pump.code_bits({1: 19}) == {1: 19, 2: 16, 3: 16, 4: 16}


# READING
def pulses(rises, width, t, vdd=VDD, edge=40e-12):
    points_t, points_v = [0.0], [0.0]
    for rise in rises:
        points_t += [rise - edge / 2, rise + edge / 2, rise + width - edge / 2, rise + width + edge / 2]
        points_v += [0.0, vdd, vdd, 0.0]
    return np.interp(t, points_t + [t[-1]], points_v + [0.0])


def taps(skews, t):
    """r_k and f_k clocks with f_k late by skews[k - 1] (s)."""
    data = {"time": t}
    for k, skew in enumerate(skews, start=1):
        rises = np.arange(1e-9 + k * T / 4, t[-1] - T, T)
        data[f"v(r{k})"] = pulses(rises, T / 2, t)
        data[f"v(f{k})"] = pulses(rises + skew, T / 2, t)
    return data


def test_pfd_skews_read_each_phase_with_its_sign():
    t = np.arange(0.0, 100e-9, 2e-12)
    skews = [3e-12, -8e-12, 12e-12, 0.0]
    read = pump.pfd_skews(taps(skews, t), VDD, 20e-9, 80e-9)
    assert read == pytest.approx(skews, abs=0.2e-12)


def test_pfd_skews_without_edges_fail():
    t = np.arange(0.0, 100e-9, 2e-12)
    with pytest.raises(ValueError):
        pump.pfd_skews(taps([0, 0, 0, 0], t), VDD, 95e-9, 99e-9)


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_die_spread_takes_the_widest_phase(order):
    runs = {1: {"skews": [1e-12, 2e-12, 3e-12, 4e-12]}, 2: {"skews": [1.5e-12, 2e-12, 0.5e-12, 4.2e-12]}}
    assert pump.die_spread([runs[n] for n in order]) == pytest.approx(2.5e-12)


def test_split_keeps_both_sides():
    data = {"time": np.arange(10.0), "v(x)": np.arange(10.0) * 2}
    early, late = pump.split(data, 4.5)
    assert list(early["time"]) == [0, 1, 2, 3, 4] and list(late["v(x)"]) == [10, 12, 14, 16, 18]
    with pytest.raises(ValueError):
        pump.split(data, 12.0)


def loop_record(skews, tone, t):
    """Taps, PFD pulses, ref and fb, and vctrl carrying `tone` (V) at 100 MHz under a 400 MHz ripple."""
    data = taps(skews, t)
    rises = np.arange(1e-9, t[-1] - T, T)
    data["v(ref)"] = pulses(rises, T / 2, t)
    data["v(fb)"] = pulses(rises + 7e-12, T / 2, t)
    for k, skew in enumerate(skews, start=1):
        starts = np.arange(1e-9 + k * T / 4, t[-1] - T, T)
        # up is early by the skew when f_k is late; both pulses share the reset
        data[f"v(xloop.up{k})"] = pulses(starts, 300e-12 + skew, t)
        data[f"v(xloop.dn{k})"] = pulses(starts + skew, 300e-12, t)
    data["v(vctrl)"] = 0.9 + tone * np.cos(2 * np.pi * t / T) + 1e-3 * np.sin(2 * np.pi * 4 * t / T)
    return data


def test_window_reads_spur_skews_and_residuals():
    t = np.arange(0.0, 200e-9, 2e-12)
    skews = [20e-12, 5e-12, -10e-12, 1e-12]
    read = pump.read_window(loop_record(skews, 1.57e-3, t), VDD, 70e6, 4, 12)
    assert read["spur_dbc"] == pytest.approx(-65.17, abs=0.1)
    assert read["v400"] == pytest.approx(1e-3, rel=0.02)
    assert read["skews"] == pytest.approx(skews, abs=0.2e-12)
    assert read["static_error"] == pytest.approx(4e-12, abs=0.2e-12)
    assert read["pins_error"] == pytest.approx(7e-12, abs=0.2e-12)
    # pair k reads (up_k - dn_k) - (up_k-1 - dn_k-1): 5 - 20, -10 - 5, 1 + 10 ps
    assert read["residuals"][2] == pytest.approx(-15e-12, abs=0.3e-12)
    assert read["residuals"][3] == pytest.approx(-15e-12, abs=0.3e-12)
    assert read["residuals"][4] == pytest.approx(11e-12, abs=0.3e-12)


def test_window_past_the_record_fails():
    t = np.arange(0.0, 100e-9, 2e-12)
    with pytest.raises(ValueError):
        pump.read_window(loop_record([0, 0, 0, 0], 1e-3, t), VDD, 70e6, 4, 12)


# CONFIRMATION ROUND
def test_trim_round_runs_only_the_pairs_asked(monkeypatch):
    calls = []

    def fake_run(sim, presets, pair, first, second, passes, name, step):
        calls.append((pair, name))
        return {"pair": pair}

    monkeypatch.setattr(pump, "run", fake_run)
    result = pump.trim_round(None, {}, [], {}, lambda pair: {}, "pump_trimmed", 1, pairs=(2,))
    assert list(result) == [2] and calls == [(2, "pump_trimmed_pair2")]
    result = pump.trim_round(None, {}, [], {}, lambda pair: {}, "pump_trimmed", 1)
    assert list(result) == [2, 3, 4]


@pytest.mark.parametrize("confirmed", [(), (3,), (3, 4), (2, 5)])
def test_confirmation_needs_pair_2_and_known_pairs(confirmed):
    with pytest.raises(ValueError, match="pairs to confirm"):
        pump.trim_and_read(None, {}, [], None, confirmed=confirmed)
