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


# JUDGED CYCLES

def late_q_after(t_late, degrees=3.0):
    """Lane Q late by `degrees` from t_late on."""
    data = bench()
    late = bench((0.0, 90.0 + degrees, 180.0, 270.0))
    after = data["time"] >= t_late
    data["v(lane_q)"] = np.where(after, late["v(lane_q)"], data["v(lane_q)"])
    return data


def test_only_the_judged_cycles_count():
    # an error from one cycle past the judged ones on is outside the judged span
    late = div.T_SETTLE + (div.JUDGED_CYCLES + 1) / F_LANE
    assert div.figures(late_q_after(late), VDD)["quad_error_deg"] == pytest.approx(0.0, abs=0.05)
    assert div.figures(late_q_after(div.T_SETTLE), VDD)["quad_error_deg"] == pytest.approx(3.0, abs=0.05)


def test_a_run_too_short_for_the_judged_cycles_fails():
    data = bench()
    keep = data["time"] < div.T_SETTLE + (div.JUDGED_CYCLES - 2) / F_LANE
    with pytest.raises(ValueError):
        div.figures({name: column[keep] for name, column in data.items()}, VDD)


def test_the_deck_holds_the_judged_cycles():
    # the last judged cycle of lane I ends, and lane Qb follows it, before the run stops
    assert div.T_SETTLE + (div.JUDGED_CYCLES + 0.75) / F_LANE < div.T_STOP


# FEEDBACK FREQUENCY AND POWER

@pytest.mark.parametrize("fb_hz", [100e6, 125e6])
def test_fb_frequency(fb_hz):
    assert div.figures(bench(fb_hz=fb_hz), VDD)["fb_mhz"] == pytest.approx(fb_hz / 1e6, rel=1e-3)


@pytest.mark.parametrize("first", [0.5e-9, 7.0e-9])
def test_fb_frequency_from_one_period_of_either_edge(first):
    # 15 ns of a 100 MHz clock holds one whole period of rising or of falling edges
    t = np.arange(0.0, 15e-9, STEP)
    v = square(t, 100e6, first)
    assert div.fb_frequency(t, v, VDD) == pytest.approx(100e6, rel=1e-3)


def test_fb_without_a_whole_period_fails():
    t = np.arange(0.0, 8e-9, STEP)
    with pytest.raises(ValueError):
        div.fb_frequency(t, square(t, 100e6, 6e-9), VDD)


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


# START

def running(t0=0.0, t1=2e-9):
    t = np.arange(t0, t1, STEP)
    diff = 0.5 * np.cos(2 * np.pi * 3.2e9 * t)
    return {"time": t, "xclk.outp": 1.05 + diff / 2, "xclk.outn": 1.05 - diff / 2,
            "xclk.xbuf_i.a": 0.87 + 0.0 * t, "xclk.xdiv16.q4": 1e9 * t,
            "vdd_cml": 1.8 + 0.0 * t, "xclk.xbuf_i.xra.x0.t1": t, "xclk.xvco.xl.na": t,
            "l.xclk.xvco.xl.la#branch": t, "xbias.vref": t, "vctrl": 0.9 + 0.0 * t}


def test_snapshot_at_the_falling_kick_crossing_near_the_middle():
    start = div.snapshot(running())
    # 0.5 cos(wt) falls through 0.1 at wt = acos(0.2); the middle of 2 ns is cycle 3 of 6.4
    t = (3 + np.arccos(0.2) / (2 * np.pi)) / 3.2e9
    assert start["xclk.xdiv16.q4"] == pytest.approx(1e9 * t, abs=1e-3)
    assert start["xclk.outp"] - start["xclk.outn"] == pytest.approx(div.KICK, abs=1e-4)
    assert set(start) == {"xclk.outp", "xclk.outn", "xclk.xbuf_i.a", "xclk.xdiv16.q4", "vctrl"}


def test_snapshot_without_a_crossing_or_the_clock_side_fails():
    flat = running()
    flat["xclk.outn"] = flat["xclk.outp"]
    with pytest.raises(ValueError):
        div.snapshot(flat)
    bare = running()
    del bare["xclk.xbuf_i.a"]
    with pytest.raises(ValueError):
        div.snapshot(bare)


def write_csv(path, rows):
    path.write_text("\n".join(rows) + "\n")
    return path


def test_start_read_from_its_corner_column(tmp_path):
    rows = ["node,tt,ss"] + [f"{node},{k / 10:.1f},{1 + k / 10:.1f}" for k, node in
                             enumerate(("xclk.outp", "xclk.outn", "xclk.ip", "xclk.in", "xclk.xdiv16.q1"))]
    path = write_csv(tmp_path / "start.csv", rows)
    assert div.read_start("ss", path)["xclk.in"] == pytest.approx(1.3)
    assert div.read_start("tt", path)["xclk.outp"] == pytest.approx(0.0)


@pytest.mark.parametrize("rows", [["node,tt", "xclk.outp,1.1"],
                                  ["node,tt,ss", "xclk.outp,1.1,x", "xclk.outn,1,1", "xclk.ip,1,1",
                                   "xclk.in,1,1", "xclk.xdiv16.q1,0,0"],
                                  ["node,tt,ss", "xclk.outp,1.1,nan", "xclk.outn,1,1", "xclk.ip,1,1",
                                   "xclk.in,1,1", "xclk.xdiv16.q1,0,0"],
                                  ["node,tt,ss", "xclk.outp,1.1", "xclk.outn,1,1", "xclk.ip,1,1",
                                   "xclk.in,1,1", "xclk.xdiv16.q1,0,0"],
                                  ["node,tt"]])
def test_start_that_is_missing_or_garbled_fails(tmp_path, rows):
    with pytest.raises(ValueError):
        div.read_start("ss", write_csv(tmp_path / "start.csv", rows))


def test_committed_start_covers_every_corner():
    for corner in ("tt", "ss", "ff"):
        start = div.read_start(corner)
        assert start["xclk.outp"] - start["xclk.outn"] == pytest.approx(div.KICK, abs=1e-3)
        assert all(f"xclk.xbuf_{lane}.a" in start for lane in div.LANES)


def test_deck_sets_every_start_node():
    start = div.read_start("tt")
    deck = div.netlist(start)
    for node, value in start.items():
        assert f"v({node})={value:.5f}" in deck
    assert f"tran 5e-12 {div.T_STOP:g} 0 5e-12" in deck


def test_failed_simulation_exits_nonzero(monkeypatch, capsys):
    def fail(corner=None, seed=None):
        raise SimulationError("deck.sp: exit 1; Error: singular matrix")

    monkeypatch.setattr(div, "run", fail)
    assert div.main([]) == 1
    assert capsys.readouterr().out == ""


def test_committed_start_says_how_it_was_made_and_reads_at_each_corner():
    assert div.START_FILE.read_text().splitlines()[0] == div.START_HEADER
    for corner in ("tt", "ss", "ff"):
        assert "xclk.outp" in div.read_start(corner)
