"""Known-answer tests for the divider bench's figures (benches/div.py)."""
import numpy as np
import pytest

import div
from spicerun import SimulationError

VDD = 1.8
F_LANE = 1.6e9
STEP = 2e-12
T_END = 26e-9


def square(t, freq, delay, vdd=VDD, edge=20e-12, duty=0.5):
    """A clock with linear edges of `edge` seconds, its first rising crossing at `delay`."""
    phase = np.mod((t - delay) * freq + edge * freq / 2, 1.0)
    rise = edge * freq
    return vdd * np.clip(np.minimum(phase / rise, (duty + rise - phase) / rise), 0.0, 1.0)


def bench(lane_deg=(0.0, 90.0, 180.0, 270.0), fb_hz=100e6, currents=(-2e-3, -5e-3, -0.2e-3, -1e-3),
          duty=(0.5, 0.5, 0.5, 0.5)):
    t = np.arange(0.0, T_END, STEP)
    data = {"time": t}
    for lane, deg, high in zip(div.LANES, lane_deg, duty):
        data[f"v(lane_{lane})"] = square(t, F_LANE, 1e-9 + deg / 360 / F_LANE, duty=high)
    data["v(fb)"] = square(t, fb_hz, 1e-9)
    for name in ("ckp", "ckn", "ip", "in", "qp", "qn"):
        data[f"v({name})"] = np.full_like(t, 1.0)
    for name, current in zip(div.SUPPLIES, currents):
        data[f"i(vdd_{name})"] = np.full_like(t, current)
    return data


# QUADRATURE

def test_ideal_lanes_read_zero():
    assert div.figures(bench(), VDD)["quad_error_deg"] == pytest.approx(0.0, abs=0.01)


def test_one_late_lane_reads_its_error():
    assert div.figures(bench((0.0, 93.0, 180.0, 270.0)), VDD)["quad_error_deg"] == pytest.approx(3.0, abs=0.05)


@pytest.mark.parametrize("lanes", [(0.0, 92.0, 180.0, 269.0), (0.0, 91.0, 180.0, 268.0)])
def test_worst_of_two_errors_in_either_order(lanes):
    # 92 then 269, or 91 then 268: the worst spacing is off by 2 deg either way
    assert div.figures(bench(lanes), VDD)["quad_error_deg"] == pytest.approx(2.0, abs=0.05)


def test_rising_edges_count():
    # Q high for 40 % of a cycle: its rising edge is on time, its falling edge 36 deg early
    assert div.figures(bench(duty=(0.5, 0.4, 0.5, 0.5)), VDD)["quad_error_deg"] == pytest.approx(0.0, abs=0.05)


def test_swapped_lanes_read_large():
    # Q and Qb swapped: Q sits at 270 deg
    assert div.figures(bench((0.0, 270.0, 180.0, 90.0)), VDD)["quad_error_deg"] > 80


# FEEDBACK FREQUENCY AND POWER

@pytest.mark.parametrize("fb_hz", [100e6, 125e6])
def test_fb_frequency(fb_hz):
    assert div.figures(bench(fb_hz=fb_hz), VDD)["fb_mhz"] == pytest.approx(fb_hz / 1e6, rel=1e-3)


def test_power_per_supply_and_total():
    result = div.figures(bench(), VDD)
    assert result["power_cml_mw"] == pytest.approx(3.6, rel=1e-6)
    assert result["power_lanes_mw"] == pytest.approx(9.0, rel=1e-6)
    assert result["power_tspc_mw"] == pytest.approx(0.36, rel=1e-6)
    assert result["power_load_mw"] == pytest.approx(1.8, rel=1e-6)
    assert result["power_mw"] == pytest.approx(12.96, rel=1e-6)


def test_lane_samplers_stay_out_of_the_total():
    # the samplers' own supply moves its own figure and leaves the IP's total alone
    result = div.figures(bench(currents=(-2e-3, -5e-3, -0.2e-3, -4e-3)), VDD)
    assert result["power_load_mw"] == pytest.approx(7.2, rel=1e-6)
    assert result["power_mw"] == pytest.approx(12.96, rel=1e-6)


def test_current_into_a_supply_reads_negative_power():
    assert div.figures(bench(currents=(2e-3, -5e-3, -0.2e-3, -1e-3)), VDD)["power_cml_mw"] == pytest.approx(-3.6)


# BAD INPUT

def test_missing_column_fails():
    data = bench()
    del data["v(lane_qb)"]
    with pytest.raises(ValueError):
        div.figures(data, VDD)


def test_garbled_column_fails():
    data = bench()
    data["v(lane_q)"][100] = np.nan
    with pytest.raises(ValueError):
        div.figures(data, VDD)


def test_dead_lane_fails():
    data = bench()
    data["v(lane_ib)"] = np.zeros_like(data["time"])
    with pytest.raises(ValueError):
        div.figures(data, VDD)


def test_missing_supply_column_fails():
    data = bench()
    del data["i(vdd_load)"]
    with pytest.raises(ValueError):
        div.figures(data, VDD)


def test_stopped_feedback_fails():
    data = bench()
    data["v(fb)"] = np.zeros_like(data["time"])
    with pytest.raises(ValueError):
        div.figures(data, VDD)


def test_failed_simulation_exits_nonzero(monkeypatch, capsys):
    def fail(corner=None, seed=None):
        raise SimulationError("deck.sp: exit 1; Error: singular matrix")

    monkeypatch.setattr(div, "run", fail)
    assert div.main([]) == 1
    assert capsys.readouterr().out == ""
