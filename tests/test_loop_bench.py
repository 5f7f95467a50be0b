"""Known-answer tests for the deck pieces and measures of benches/loop.py."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

_path = Path(__file__).resolve().parent.parent / "benches" / "loop.py"
_spec = importlib.util.spec_from_file_location("loop_bench", _path)
loop = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(loop)

T = 10e-9


# PFD RELEASE FROM THE RTL
@pytest.mark.parametrize("start, expected", [(500e-9, 504.5e-9), (502e-9, 504.5e-9), (502.5e-9, 514.5e-9)])
def test_judge_rises_a_quarter_period_after_a_reference_edge(start, expected):
    assert loop.judge_time(start, 2e-9) == pytest.approx(expected, abs=1e-15)


def test_held_resets_in_the_pre_runs_and_the_rtl_in_the_main_runs():
    held = "\n".join(loop.reference_and_releases(2e-9))
    assert "d_cosim" not in held and all(f"r_pfd_rst{k} hi pfd_rst{k} 1k" in held for k in range(1, 5))
    assert "r_pump_en lo pump_en 1k" in held
    rtl = "\n".join(loop.reference_and_releases(2e-9, 505e-9))
    assert "d_cosim" in rtl and "pwl" not in rtl.split("v_rst_n")[0]
    # pump_en comes from the RTL's bridge alone
    drives = [line for line in rtl.splitlines() if line.startswith("r_") and "pump_en" in line.split()[1:3]]
    assert drives == [f"r_pump_en pump_drive pump_en {loop.rtl_release.PUMP_DRIVE:g}"]
    # the logic reads the tap buffers' outputs, as on the top level
    bridge = next(line for line in rtl.splitlines() if line.startswith("a_logic_in"))
    assert "tap_r1 tap_r2 tap_r3 tap_r4 tap_f1 tap_f2 tap_f3 tap_f4 late judge" in bridge


def test_static_controls_leave_pump_en_to_the_release():
    for band in (None, 8):
        lines = loop.static_controls(band)
        assert not any(line.split()[2] == "pump_en" for line in lines if line.startswith("r_"))
        assert "r_force lo force 1k" in lines and "r_en hi en 1k" in lines


def _released(first_ref=2e-9, edge=6, offset=(1.8, 0.0), seen=0.0, pump_edge=None):
    """Resets, taps and the wrapper's outputs of a release at r_k + T/2 before reference edge
    `edge`, with pump_en rising at reference edge `pump_edge` (by default the one before)."""
    t = np.arange(0, 120e-9, 5e-12)
    data = {"time": t}
    square = lambda delay: np.where(((t - delay) % T < T / 2) & (t >= delay), 1.8, 0.0)  # noqa: E731
    data["v(ref)"] = square(first_ref)
    for k in range(1, 5):
        data[f"v(r{k})"] = square(first_ref + k * T / 4 + 0.3e-9)
        release = first_ref + (edge - 1) * T + (k + 2) * T / 4 + 0.3e-9 + 30e-12
        data[f"v(pfd_rst{k})"] = np.where(t < release, 1.8, 0.0)
    data["v(offset1)"], data["v(offset0)"] = np.full(t.size, offset[0]), np.full(t.size, offset[1])
    data["v(late_seen)"] = np.full(t.size, seen)
    pump_on = first_ref + ((edge - 1) if pump_edge is None else pump_edge) * T + 30e-12
    data["v(pump_en)"] = np.where(t < pump_on, 0.0, 1.8)
    return data


def test_rtl_releases_read_from_the_run():
    releases, first, offset, late_seen, pump_on = loop.rtl_releases(_released(), 1.8, "", 62e-9, "test")
    assert first == pytest.approx(62e-9, abs=10e-12)
    assert releases[0] == pytest.approx(59.83e-9, abs=10e-12)
    assert (offset, late_seen) == (2, 0)
    assert pump_on == pytest.approx(52.03e-9, abs=10e-12)
    assert loop.rtl_releases(_released(seen=1.8), 1.8, "", 62e-9, "test")[3] == 1


@pytest.mark.parametrize("planned", [52e-9, 72e-9])
def test_rtl_release_a_cycle_off_the_plan_fails(planned):
    with pytest.raises(RuntimeError):
        loop.rtl_releases(_released(), 1.8, "", planned, "test")


@pytest.mark.parametrize("pump_edge", [4, 6])
def test_a_pump_enabled_off_its_edge_fails(pump_edge):
    # a cycle early, or at the first compare's edge after the PFDs have left reset
    with pytest.raises(RuntimeError):
        loop.rtl_releases(_released(pump_edge=pump_edge), 1.8, "", 62e-9, "test")


def test_a_run_without_pump_en_fails():
    data = _released()
    del data["v(pump_en)"]
    with pytest.raises(KeyError):
        loop.rtl_releases(data, 1.8, "", 62e-9, "test")


# FEEDBACK PHASE OF THE BEHAVIOURAL DIVIDER
@pytest.mark.parametrize("edge", [13.08e-9, 3.5e-9, 10e-9])
def test_fb_phase_puts_the_rising_edge_there(edge):
    phase = loop.fb_phase_for(edge)
    assert 0 <= phase < 1
    # sin(2 pi (t / T + phase)) rises through zero where the argument is a whole number
    assert abs(((edge / T + phase) + 1e-9) % 1.0) < 1e-6


# TEN CYCLES FROM LOCK
VDD = 1.8


def _square(t, rises, width=5e-9, edge=20e-12):
    v = np.zeros_like(t)
    for r in rises:
        v = np.maximum(v, np.clip((t - r) / edge, 0, 1) * np.clip((r + width - t) / edge + 1, 0, 1))
    return VDD * np.clip(v, 0, 1)


def _cycles(lag_start=100e-12, lag_end=50e-12, vctrl_rise=10e-3, drop_fb=None, currents=None):
    first = 20e-9
    t = np.arange(0, first + 10 * T, 5e-12)
    refs = first + T * np.arange(-1, 10)
    lags = np.interp(refs, [refs[1], refs[-1]], [lag_start, lag_end])
    fbs = refs + lags
    if drop_fb is not None:
        fbs = np.delete(fbs, drop_fb)
    data = {"time": t, "v(ref)": _square(t, refs), "v(fb)": _square(t, fbs)}
    for k in range(1, 5):
        data[f"v(xtop.r{k})"] = _square(t, refs + k * T / 4)
        data[f"v(xtop.f{k})"] = _square(t, fbs + k * T / 4)
    data["v(vctrl)"] = 0.9 + vctrl_rise * np.clip((t - first) / (8 * T), 0, 1)
    data["v(late)"] = np.zeros_like(t)
    for supply in loop.LOOP_SUPPLIES + loop.CLOCK_SUPPLIES + ("load",):
        data[f"i(v_{supply})"] = np.full_like(t, -(currents or {}).get(supply, 0.0))
    return data, first


def test_ten_cycles_counts_and_correction():
    data, first = _cycles()
    result = loop.ten_cycles(data, VDD, first, 0.9)
    assert result["ref_count"] == 10 and result["fb_count"] == 10 and result["count_ok"] == 1
    assert result["start_error"] == pytest.approx(100e-12, abs=2e-12)
    assert result["end_error"] == pytest.approx(55e-12, abs=6e-12)
    assert result["vctrl_rise"] == pytest.approx(10e-3, abs=1e-4)
    assert result["correction_ok"] == 1


@pytest.mark.parametrize("lag, rise", [(100e-12, -10e-3), (-100e-12, 10e-3)])
def test_ten_cycles_wrong_sign_is_no_correction(lag, rise):
    data, first = _cycles(lag_start=lag, lag_end=lag / 2, vctrl_rise=rise)
    assert loop.ten_cycles(data, VDD, first, 0.9)["correction_ok"] == 0


def test_ten_cycles_fb_lead_corrected_downwards():
    data, first = _cycles(lag_start=-100e-12, lag_end=-40e-12, vctrl_rise=-10e-3)
    result = loop.ten_cycles(data, VDD, first, 0.9)
    assert result["start_error"] < 0 and result["correction_ok"] == 1


def test_ten_cycles_error_growing_is_no_correction():
    data, first = _cycles(lag_start=100e-12, lag_end=150e-12)
    assert loop.ten_cycles(data, VDD, first, 0.9)["correction_ok"] == 0


def test_ten_cycles_missing_fb_edge_fails_the_count():
    data, first = _cycles(drop_fb=5)
    result = loop.ten_cycles(data, VDD, first, 0.9)
    assert result["fb_count"] == 9 and result["count_ok"] == 0


def test_ten_cycles_power_by_supply():
    data, first = _cycles(currents={"vco": 1e-3, "lane": 2e-3})
    power = loop.ten_cycles(data, VDD, first, 0.9)["power"]
    assert power["vco"] == pytest.approx(1.8e-3, rel=1e-9)
    assert power["lane"] == pytest.approx(3.6e-3, rel=1e-9)
    assert power["bias"] == 0.0


def test_ten_cycles_short_data_fails():
    data, first = _cycles()
    cut = data["time"] < first + 5 * T
    with pytest.raises(ValueError):
        loop.ten_cycles({name: column[cut] for name, column in data.items()}, VDD, first, 0.9)


def test_ten_cycles_missing_probe_fails():
    data, first = _cycles()
    del data["v(late)"]
    with pytest.raises(KeyError):
        loop.ten_cycles(data, VDD, first, 0.9)


# STEP RESPONSE AGAINST THE MODEL
def _compares(first_ref, values_by_pfd, start_cycle=0, delay=0.8e-9):
    skews = []
    for k, values in enumerate(values_by_pfd, start=1):
        n = np.arange(start_cycle, start_cycle + len(values))
        skews.append((first_ref + n * T + k * T / 4 + delay, np.array(values, dtype=float)))
    return skews


def test_cycle_errors_mean_of_four():
    values = [[1e-9, 0.5e-9, 0.1e-9], [1.1e-9, 0.6e-9, 0.2e-9], [0.9e-9, 0.4e-9, 0.0], [1e-9, 0.5e-9, 0.1e-9]]
    numbers, errors = loop.cycle_errors(_compares(12e-9, values), 12e-9)
    assert list(numbers) == [0, 1, 2]
    assert np.allclose(errors, [1e-9, 0.5e-9, 0.1e-9], rtol=0, atol=1e-15)


def test_cycle_errors_drops_partial_and_earlier_cycles():
    values = [[1e-9] * 3] * 4
    skews = _compares(12e-9, values)
    # PFD 4 also compared on the edge before the first, and PFD 2 missed cycle 2
    times, vals = skews[3]
    skews[3] = (np.concatenate([[times[0] - T], times]), np.concatenate([[5e-9], vals]))
    skews[1] = (skews[1][0][:2], skews[1][1][:2])
    numbers, errors = loop.cycle_errors(skews, 12e-9)
    assert list(numbers) == [0, 1]
    assert np.allclose(errors, 1e-9)


def test_cycle_errors_refuses_two_compares_in_a_cycle():
    skews = _compares(12e-9, [[1e-9] * 2] * 4)
    skews[0] = (np.array([12e-9 + T / 4, 12e-9 + T / 4 + 1e-9]), np.array([1e-9, 1e-9]))
    with pytest.raises(ValueError):
        loop.cycle_errors(skews, 12e-9)


@pytest.mark.parametrize("count", [3, 5])
def test_cycle_errors_refuses_wrong_pfd_count(count):
    with pytest.raises(ValueError):
        loop.cycle_errors(_compares(12e-9, [[1e-9]] * count), 12e-9)


def test_ten_cycles_late_high_time():
    data, first = _cycles()
    t = data["time"]
    start = first + 4 * T
    data["v(late)"] = VDD * ((t >= start) & (t < start + 2e-9)).astype(float)
    assert loop.ten_cycles(data, VDD, first, 0.9)["late_high"] == pytest.approx(2e-9, abs=10e-12)


# FITTED TRANSISTOR LOOP
def _held(gain, zero=1.0, damping=True):
    from model.agreement import Start, agreement, errors_from, scaled
    from model.loop import best_offset
    params = loop.fit.loop_params(dict(PRESETS, vctrl=0.9), T, TAPS)
    offset, _ = best_offset(params, 1.08e-9)
    start = Start(1.08e-9, (0.0, -offset, 0.0))
    run = errors_from(scaled(params, gain, zero), start, 40 if damping else 10)
    return params, agreement(params, start, run, damping)


@pytest.mark.parametrize("gain, zero", [(0.8, 1.1), (1.2, 0.9)])
def test_fitted_loop_reads_the_runs_bandwidth_and_factors(gain, zero):
    from model.agreement import scaled
    from model.loop import bandwidth_hz
    params, held = _held(gain, zero)
    figures = loop.fitted_loop("settle", held)
    assert set(figures) == {"settle_bw_mhz", "settle_icp_factor", "settle_r_factor"}
    assert figures["settle_icp_factor"] == pytest.approx(gain, abs=0.01)
    assert figures["settle_r_factor"] == pytest.approx(zero, abs=0.01)
    assert figures["settle_bw_mhz"] == pytest.approx(bandwidth_hz(scaled(params, gain, zero)) / 1e6, rel=0.01)
    # the run's loop, not the model's
    assert abs(figures["settle_bw_mhz"] / (held["model_bandwidth_hz"] / 1e6) - 1) > 0.05


def test_fitted_loop_without_damping_has_no_resistor_factor():
    _, held = _held(0.85, damping=False)
    figures = loop.fitted_loop("cycles", held, damping=False)
    assert set(figures) == {"cycles_bw_mhz", "cycles_icp_factor"}
    assert figures["cycles_icp_factor"] == pytest.approx(0.85, abs=0.02)


def test_fitted_loop_needs_the_runs_fit():
    _, held = _held(0.9)
    del held["run_fit"]
    with pytest.raises(KeyError):
        loop.fitted_loop("settle", held)


# MODEL FROM THE RUN'S STATE
PRESETS = {"icp": 1e-3, "r": 6.6e3, "c": 80e-12, "c1": 0.35e-12, "r2": 2.5e3, "c2": 0.7e-12, "kvco": 70e6,
           "c_pump": 1.27e-12, "c_vco": 0.63e-12}
TAPS = (2.5e-9, 5e-9, 7.5e-9, 10e-9)


def _filter_data(offset, prefix="xloop."):
    t = np.linspace(0, 50e-9, 5001)
    level = np.full(t.size, 0.9 + offset)
    return {"time": t, f"v({prefix}cp_out)": level, f"v({prefix}vz)": level, "v(vctrl)": level.copy()}


def _model(data, error, prefix="xloop.", f_error=0.0, cycles=3):
    start = loop.run_start(data, 20e-9, 0.9, error, prefix, f_error)
    return loop.agreement.__globals__["errors_from"](loop.fit.loop_params(dict(PRESETS, vctrl=0.9), T, TAPS),
                                                     start, cycles)


@pytest.mark.parametrize("offset", [0.1, -0.05])
def test_the_model_starts_from_the_runs_filter(offset):
    # the filter at rest offset from lock: no pump charge to speak of, the VCO runs
    # Kvco offset fast, so fb comes Kvco offset T / (N fref) earlier each period
    errors = _model(_filter_data(offset), 1e-15)
    step = 70e6 * offset / (32 * 100e6) * T
    assert errors[0] == pytest.approx(1e-15)
    assert errors[1] - errors[0] == pytest.approx(-step, rel=1e-3)
    assert errors[2] - errors[0] == pytest.approx(-2 * step, rel=1e-3)


def test_run_start_reads_vctrl_through_the_vcos_ripple():
    data = _filter_data(0.0)
    t = data["time"]
    data["v(vctrl)"] += 0.01 + 0.02 * np.sin(2 * np.pi * 6.4e9 * t + 0.3)
    start = loop.run_start(data, 20e-9, 0.9, 1e-9)
    assert start.filter[2] == pytest.approx(0.01, abs=0.5e-3)
    assert start.filter[:2] == pytest.approx((0.0, 0.0), abs=1e-12)
    assert start.error == 1e-9


def test_run_start_refuses_a_missing_probe():
    data = _filter_data(0.1)
    del data["v(xloop.vz)"]
    with pytest.raises(KeyError):
        loop.run_start(data, 20e-9, 0.9, 1e-9)


@pytest.mark.parametrize("f_error", [2e6, -1e6])
def test_the_model_carries_the_vcos_frequency_offset(f_error):
    # filter at lock, VCO f_error fast: fb comes f_error T / (N fref) earlier each period
    errors = _model(_filter_data(0.0, "xtop.xloop."), 1e-15, "xtop.xloop.", f_error)
    step = f_error / (32 * 100e6) * T
    assert errors[1] - errors[0] == pytest.approx(-step, rel=1e-3)
    assert errors[2] - errors[0] == pytest.approx(-2 * step, rel=1e-3)


def _taps(delays, first=20e-9):
    t = np.arange(0, 45e-9, 2e-12)
    data = {"time": t}
    for k, delay in enumerate(delays, start=1):
        edges = first - T + delay + T * np.arange(4)
        data[f"v(r{k})"] = _square(t, edges)
    return data


def test_charge_times_read_each_tap_after_the_reference():
    delays = (3.3e-9, 5.8e-9, 8.3e-9, 10.8e-9)
    times = loop.charge_times(_taps(delays), 20e-9, VDD)
    # the crossing at VDD/2 comes half the 20 ps edge after each ramp's start
    assert times == pytest.approx(np.array(delays) + 10e-12, abs=1e-12)


def test_charge_times_unequal_taps_in_both_orders():
    a = loop.charge_times(_taps((2.6e-9, 5.0e-9, 7.4e-9, 10.2e-9)), 20e-9, VDD)
    b = loop.charge_times(_taps((2.4e-9, 5.0e-9, 7.6e-9, 9.8e-9)), 20e-9, VDD)
    assert a == pytest.approx(np.array((2.6e-9, 5.0e-9, 7.4e-9, 10.2e-9)) + 10e-12, abs=1e-12)
    assert b == pytest.approx(np.array((2.4e-9, 5.0e-9, 7.6e-9, 9.8e-9)) + 10e-12, abs=1e-12)


def test_charge_times_refuse_a_missing_tap():
    data = _taps((3.3e-9, 5.8e-9, 8.3e-9, 10.8e-9))
    del data["v(r3)"]
    with pytest.raises(KeyError):
        loop.charge_times(data, 20e-9, VDD)


# TOP-LEVEL PORTS

def _subckt(tmp_path, text, name="block"):
    (tmp_path / f"{name}.spice").write_text(text)
    return tmp_path


def test_ports_read_across_continuations(tmp_path):
    folder = _subckt(tmp_path, ".subckt block vdd vss a\n+ b c\n+ d w=2\nx1 a b c block2\n+ e\n.ends block\n")
    assert loop.subckt_ports("block", folder) == ["vdd", "vss", "a", "b", "c", "d"]


def test_ports_of_a_missing_subckt_fail(tmp_path):
    folder = _subckt(tmp_path, ".subckt other a b\n.ends other\n")
    with pytest.raises(ValueError):
        loop.subckt_ports("block", folder)


def test_instance_puts_vss_on_ground_and_keeps_the_order():
    line = loop.instance("xtop", "ribspur_top")
    ports = loop.subckt_ports("ribspur_top")
    words = line.split()
    assert words[0] == "xtop" and words[-1] == "ribspur_top"
    assert len(words) == len(ports) + 2
    assert words[1 + ports.index("vss")] == "0"
    assert words[1 + ports.index("tap_f4")] == "tap_f4"
    assert words[1 + ports.index("ref")] == "ref"


def test_top_level_brings_out_every_tap():
    ports = loop.subckt_ports("ribspur_top")
    assert [port for port in ports if port.startswith("tap_")] == list(loop.TAP_PINS)


# FEEDBACK PERIOD BEFORE THE FIRST COMPARE

def _fb(periods, start=5e-9):
    edges = start + np.concatenate([[0.0], np.cumsum(periods)])
    t = np.arange(0, edges[-1] + 8e-9, 2e-12)
    return {"time": t, "v(fb)": _square(t, edges)}, edges


def test_fb_period_error_known_answer():
    data, edges = _fb([10.002e-9, 10.004e-9, 9.9e-9])
    # the compare's feedback edge is edges[2]; the two periods before it average 10.003 ns
    assert loop.fb_period_error(data, VDD, edges[2] - 0.1e-9) == pytest.approx(3e-12, abs=0.05e-12)


def test_fb_period_error_sign_for_a_fast_vco():
    data, edges = _fb([9.998e-9, 9.998e-9, 10e-9])
    assert loop.fb_period_error(data, VDD, edges[2] - 0.1e-9) == pytest.approx(-2e-12, abs=0.05e-12)


def test_fb_period_error_needs_enough_edges():
    data, edges = _fb([10e-9, 10e-9])
    with pytest.raises(ValueError):
        loop.fb_period_error(data, VDD, edges[1] - 0.1e-9)


def test_fb_period_error_missing_probe_fails():
    data, edges = _fb([10e-9, 10e-9, 10e-9])
    with pytest.raises(KeyError):
        loop.fb_period_error({"time": data["time"]}, VDD, edges[2])
