"""Known-answer tests for the divider bench's figures (benches/div.py)."""
import numpy as np
import pytest

import div
from spicerun import SimulationError

VDD = 1.8
F_LANE = 1.6e9
STEP = 2e-12
T_END = 26e-9
DELAY = 130e-12


def square(t, freq, delay, vdd=VDD, edge=20e-12, duty=0.5):
    """A clock with linear edges of `edge` seconds, its first rising crossing at `delay`."""
    phase = np.mod((t - delay) * freq + edge * freq / 2, 1.0)
    rise = edge * freq
    return vdd * np.clip(np.minimum(phase / rise, (duty + rise - phase) / rise), 0.0, 1.0)


def bench(lane_deg=(0.0, 90.0, 180.0, 270.0), fb_hz=100e6, currents=(-2e-3, -5e-3, -0.2e-3, -1e-3),
          duty=(0.5, 0.5, 0.5, 0.5), div_deg=None, delay=(DELAY,) * 4):
    """Bench columns: lanes at lane_deg, divider outputs crossing `delay` (s) ahead of each lane."""
    t = np.arange(0.0, T_END, STEP)
    data = {"time": t}
    for lane, deg, high, late in zip(div.LANES, lane_deg, duty, delay):
        data[f"v(lane_{lane})"] = square(t, F_LANE, 1e-9 + deg / 360 / F_LANE, duty=high)
    data["v(fb)"] = square(t, fb_hz, 1e-9)
    i_deg, q_deg = div_deg if div_deg else (lane_deg[0], lane_deg[1])
    for (plus, minus), deg in ((("ip", "in"), i_deg), (("qp", "qn"), q_deg)):
        swing = square(t, F_LANE, 1e-9 + deg / 360 / F_LANE - DELAY, vdd=0.45, edge=60e-12)
        data[f"v(xclk.{plus})"] = VDD - 0.45 + swing
        data[f"v(xclk.{minus})"] = VDD - swing
    for name in ("outp", "outn"):
        data[f"v(xclk.{name})"] = np.full_like(t, 1.0)
    for name, current in zip(div.SUPPLIES, currents):
        data[f"i(vdd_{name})"] = np.full_like(t, current)
    # a lane made late by its buffer alone
    for lane, late in zip(div.LANES, delay):
        if late != DELAY:
            data[f"v(lane_{lane})"] = np.interp(t - (late - DELAY), t, data[f"v(lane_{lane})"])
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


# DIVIDER QUADRATURE AND LANE DELAYS

def test_divider_quadrature_reads_apart_from_the_lanes():
    result = div.figures(bench((0.0, 93.0, 180.0, 270.0), div_deg=(0.0, 91.0)), VDD)
    assert result["quad_error_deg"] == pytest.approx(3.0, abs=0.05)
    assert result["div_quad_error_deg"] == pytest.approx(1.0, abs=0.05)


def test_lane_delays_from_their_own_divider_crossings():
    result = div.figures(bench(), VDD)
    for lane in div.LANES:
        assert result[f"lane_delay_{lane}_ps"] == pytest.approx(130.0, abs=0.5)


@pytest.mark.parametrize("late", [0, 3])
def test_one_slow_buffer_moves_its_own_delay(late):
    delay = [DELAY] * 4
    delay[late] += 6e-12
    result = div.figures(bench(delay=delay), VDD)
    for index, lane in enumerate(div.LANES):
        assert result[f"lane_delay_{lane}_ps"] == pytest.approx(136.0 if index == late else 130.0, abs=0.5)


def test_swapped_divider_outputs_read_half_a_period_late():
    data = bench()
    data["v(xclk.ip)"], data["v(xclk.in)"] = data["v(xclk.in)"], data["v(xclk.ip)"]
    result = div.figures(data, VDD)
    assert result["lane_delay_i_ps"] == pytest.approx(130.0 + 312.5, abs=1.0)
    assert result["lane_delay_q_ps"] == pytest.approx(130.0, abs=0.5)


def test_top_ports_read_from_the_subckt_line(tmp_path):
    assert div.top_ports()[:5] == ["vdd_vco", "vdd_div", "vdd_lane", "vdd_tspc", "vss"]
    assert div.top_ports()[-5:] == ["lane_i", "lane_q", "lane_ib", "lane_qb", "fb"]
    top = tmp_path / "clock.spice"
    top.write_text(".subckt ribspur_clock vdd_vco vdd_div vdd_lane vdd_tspc vss vctrl b0 b1 b2 b3\n"
                   "+ ib_vco ib_cml div_rstb\n+ lane_i lane_q lane_ib lane_qb fb\n.ends\n")
    assert len(div.top_ports(top)) == 18


@pytest.mark.parametrize("text", [".subckt ribspur_clock vdd vss fb\n.ends\n", ".subckt other a b\n.ends\n", ""])
def test_top_ports_that_do_not_match_fail(tmp_path, text):
    top = tmp_path / "clock.spice"
    top.write_text(text)
    with pytest.raises(ValueError):
        div.top_ports(top)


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


def test_missing_divider_column_fails():
    data = bench()
    del data["v(xclk.qn)"]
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
