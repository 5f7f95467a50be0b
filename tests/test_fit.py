import math
from pathlib import Path

import numpy as np
import pytest

import fit

CASES = Path(__file__).resolve().parent / "cases"
PACKAGE = CASES / "ribspur_pkg_made_up.sv"
PARTS = {"r": 6.6e3, "c": 80e-12, "c1": 0.35e-12, "r2": 2.5e3, "c2": 0.7e-12}


class FakeSim:
    """Stands in for spicerun.Sim: each run writes what `answer` returns into the run folder."""

    def __init__(self, folder, answer=None):
        self.dir = Path(folder)
        self.answer = answer
        self.runs = []
        self.vdd = 1.8
        self.corner = "tt"

    def path(self, name):
        return self.dir / name

    def run(self, name, title, body, top=False):
        self.runs.append(name)
        if self.answer:
            self.answer(self, name)
        return ""


def lpf_answer(r, c, c1, r2, c2, topology="lpf"):
    def answer(sim, name):
        f = np.logspace(3, 9, 121)
        s = 2j * np.pi * f
        z_out = r2 + 1 / (s * c2)
        z = 1 / (s * c1 + 1 / (r + 1 / (s * c)) + 1 / z_out)
        out = z * (1 / (s * c2)) / z_out
        if topology == "inverted":
            out = -out
        rows = np.column_stack([f, z.real, z.imag, out.real, out.imag])
        with open(sim.path("lpf_ac.txt"), "w") as handle:
            handle.write("frequency vr(in) vi(in) vr(out) vi(out)\n")
            np.savetxt(handle, rows)
    return answer


# FILTER VALUES
def test_filter_values_recovers_the_network(tmp_path):
    values = fit.filter_values(FakeSim(tmp_path, lpf_answer(**PARTS)))
    for name, value in PARTS.items():
        assert values[name] == pytest.approx(value, rel=1e-3), name


def test_filter_values_follows_a_halved_resistor(tmp_path):
    values = fit.filter_values(FakeSim(tmp_path, lpf_answer(**dict(PARTS, r=3.3e3))))
    assert values["r"] == pytest.approx(3.3e3, rel=1e-3)
    assert values["c"] == pytest.approx(80e-12, rel=1e-3)


def test_filter_values_refuses_another_network(tmp_path):
    with pytest.raises(RuntimeError, match="misses"):
        fit.filter_values(FakeSim(tmp_path, lpf_answer(**PARTS, topology="inverted")))


def test_filter_values_without_output_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        fit.filter_values(FakeSim(tmp_path))


# BAND STEP
def curve(offset, slope=70e6):
    v = np.linspace(0.4, 1.4, 5)
    return v, 3.2e9 + offset + slope * (v - 0.9)


def test_band_step_largest_in_both_orders():
    assert fit.band_step([7, 8, 9], [curve(-30e6), curve(0), curve(20e6)], 0.65) == pytest.approx(30e6)
    assert fit.band_step([7, 8, 9], [curve(-20e6), curve(0), curve(30e6)], 0.65) == pytest.approx(30e6)


def test_band_step_reads_at_the_search_voltage():
    # the upper band is steeper, so the step grows with vctrl
    curves = [curve(0), curve(26e6, slope=90e6)]
    assert fit.band_step([3, 4], curves, 0.4) == pytest.approx(26e6 - 20e6 * 0.5)
    assert fit.band_step([3, 4], curves, 1.4) == pytest.approx(26e6 + 20e6 * 0.5)


@pytest.mark.parametrize("codes, curves, vctrl", [
    ([7, 9], [curve(0), curve(26e6)], 0.65),               # not neighbours
    ([7], [curve(0)], 0.65),                                # one band
    ([7, 8], [curve(0), curve(26e6)], 1.5),                 # outside the curves
    ([7, 8], [curve(26e6), curve(0)], 0.65),                # the higher code is slower
    ([7, 8, 9], [curve(0), curve(26e6)], 0.65),             # a curve missing
])
def test_band_step_refuses(codes, curves, vctrl):
    with pytest.raises(ValueError):
        fit.band_step(codes, curves, vctrl)


# LINES
def test_line_gain(monkeypatch):
    def line_delays(sim, vdl, tag):
        vdl = np.asarray(vdl)
        total = 10e-9 - 8e-9 * (vdl - 0.94)          # -8 ns/V
        return np.column_stack([total * k / 4 for k in range(1, 5)]), np.zeros(vdl.size)

    monkeypatch.setattr(fit.dll, "line_delays", line_delays)
    assert fit.line_gain(None, 0.94) == pytest.approx(-8e-9)


def test_line_gain_refuses_a_missing_edge(monkeypatch):
    monkeypatch.setattr(fit.dll, "line_delays", lambda sim, vdl, tag: (np.array([[1, 2, 3, 9e-9], [1, 2, 3, np.nan]]), None))
    with pytest.raises(RuntimeError, match="last tap"):
        fit.line_gain(None, 0.94)


def lock_record(settle_after, final=9.842e-9, cycles=100):
    starts = 1.33e-9 + 10e-9 * np.arange(cycles)
    release = 31.3e-9
    delays = np.where(starts < release + settle_after, 6e-9, final)
    vdl = np.where(starts < release + settle_after, 1.3, 0.94)
    return {"starts": starts, "delays": np.column_stack([delays / 4, delays / 2, delays * 3 / 4, delays]),
            "release": release, "vdl": vdl, "line_power": 0.0}


def test_dll_lock_against_where_it_settles(monkeypatch):
    # settled 158 ps short of a period, which is still lock
    monkeypatch.setattr(fit.dll, "lock_run", lambda sim, t_stop: lock_record(0.6e-6))
    settled, delay, vdl = fit.dll_lock(None)
    assert settled == pytest.approx(0.6e-6, abs=10e-9)
    assert delay == pytest.approx(9.842e-9)
    assert vdl == pytest.approx(0.94)


def test_dll_lock_slow_and_fast_in_both_orders(monkeypatch):
    for after in (0.2e-6, 0.5e-6):
        monkeypatch.setattr(fit.dll, "lock_run", lambda sim, t_stop: lock_record(after))
        assert fit.dll_lock(None)[0] == pytest.approx(after, abs=10e-9)


def test_dll_still_moving_fails(monkeypatch):
    record = lock_record(0.6e-6)
    record["delays"][-1] = 9.9e-9
    monkeypatch.setattr(fit.dll, "lock_run", lambda sim, t_stop: record)
    with pytest.raises(RuntimeError, match="still moving"):
        fit.dll_lock(None)


def test_dll_short_run_fails(monkeypatch):
    monkeypatch.setattr(fit.dll, "lock_run", lambda sim, t_stop: lock_record(0.1e-6, cycles=12))
    with pytest.raises(RuntimeError, match="still moving"):
        fit.dll_lock(None)


# WHOLE FIT
def fake_blocks(sim, steps=None):
    return {"band": 7, "vctrl": 0.9, "kvco": 70e6, "icp": 1e-3, **PARTS, "c_pump": 0.56e-12, "c_vco": 0.59e-12,
            "vsearch": 0.65, "band_step": 26e6}


def fake_fit(monkeypatch):
    monkeypatch.setattr(fit, "model_blocks", fake_blocks)
    monkeypatch.setattr(fit, "dll_lock", lambda sim: (0.4e-6, 9.84e-9, 0.94))
    monkeypatch.setattr(fit, "line_gain", lambda sim, vdl: -8e-9)


def test_model_figures_from_the_blocks(monkeypatch, tmp_path):
    fake_fit(monkeypatch)
    figures = fit.model_figures(FakeSim(tmp_path), package=PACKAGE)
    params = fit.loop_params(fake_blocks(None), 9.84e-9)
    assert figures["bw_mhz"] == pytest.approx(fit.bandwidth_hz(params) / 1e6)
    assert 3 < figures["bw_mhz"] < 5
    assert figures["peaking_db"] == pytest.approx(fit.peaking_db(params))
    assert 15 < figures["cold_lock_us"] < 30
    assert figures["r_kohm"] == pytest.approx(6.6) and figures["icp_ua"] == pytest.approx(1000)
    assert figures["line_delay_ns"] == pytest.approx(9.84) and figures["dll_lock_us"] == pytest.approx(0.4)


@pytest.mark.parametrize("delay, offset", [(9.84e-9, 160.0), (10.016e-9, 16.0), (9.984e-9, 16.0)])
def test_model_figures_print_the_dll_offset_either_side(monkeypatch, tmp_path, delay, offset):
    fake_fit(monkeypatch)
    monkeypatch.setattr(fit, "dll_lock", lambda sim: (0.4e-6, delay, 0.94))
    figures = fit.model_figures(FakeSim(tmp_path), package=PACKAGE)
    assert figures["dll_offset_ps"] == pytest.approx(offset, abs=1e-6)


def test_model_figures_without_a_line_delay_fail(monkeypatch, tmp_path):
    fake_fit(monkeypatch)
    monkeypatch.setattr(fit, "dll_lock", lambda sim: (0.4e-6, float("nan"), 0.94))
    with pytest.raises(ValueError, match="delay"):
        fit.model_figures(FakeSim(tmp_path), package=PACKAGE)


def test_model_figures_follow_a_halved_resistor(monkeypatch, tmp_path):
    fake_fit(monkeypatch)
    halved = dict(fake_blocks(None), r=3.3e3)
    figures = fit.model_figures(FakeSim(tmp_path), package=PACKAGE, presets=halved)
    assert figures["bw_mhz"] < 3 and figures["peaking_db"] > 2


def test_model_figures_missing_package_fails_before_simulating(tmp_path):
    sim = FakeSim(tmp_path)
    with pytest.raises(FileNotFoundError):
        fit.model_figures(sim, package=tmp_path / "ribspur_pkg.sv")
    assert sim.runs == []


def test_steps_log_each_step(tmp_path):
    with open(tmp_path / "fit.log", "w") as log:
        steps = fit.Steps(log)
        assert steps.run("twice", lambda x: 2 * x, 21) == 42
    text = (tmp_path / "fit.log").read_text()
    assert text.startswith("twice: ") and "ngspice CPU" in text
    assert math.isfinite(steps.cpu["twice"])


def test_loop_params_carry_the_pump_curve_from_the_lock_point():
    # up falls with the node, dn rises: at lock (0.9 V) both 1 mA
    curve = ((0.1, 0.9, 1.7), (1.4e-3, 1e-3, 0.2e-3), (0.2e-3, 1e-3, 1.4e-3))
    params = fit.loop_params(dict(fake_blocks(None), pump_curve=curve), 9.84e-9)
    assert params.v_lock == pytest.approx(0.9)
    assert params.pump_currents(0.0) == pytest.approx((1e-3, 1e-3))
    assert params.pump_currents(0.4) == pytest.approx((0.6e-3, 1.2e-3))
    assert params.pump_currents(-0.4) == pytest.approx((1.2e-3, 0.6e-3))
    plain = fit.loop_params(fake_blocks(None), 9.84e-9)
    assert plain.pump_v == () and plain.pump_currents(0.4) == (1e-3, 1e-3)


def test_pump_curve_takes_a_rails_leakage_as_zero():
    v, up, dn = fit.pump_curve([0.0, 0.9, 1.8], [2e-3, 1e-3, -3e-9], [-2e-9, 1e-3, 2e-3])
    assert v == (0.0, 0.9, 1.8)
    assert up == (2e-3, 1e-3, 0.0) and dn == (0.0, 1e-3, 2e-3)


@pytest.mark.parametrize("v, up, dn", [
    ([0.0, 0.9, 1.8], [2e-3, 1e-3, -5e-6], [0.0, 1e-3, 2e-3]),        # more than leakage the wrong way
    ([0.0, 0.9, 1.8], [2e-3, 1e-3], [0.0, 1e-3, 2e-3]),                # lengths differ
    ([0.0, 0.9, 1.8], [2e-3, float("nan"), 0.0], [0.0, 1e-3, 2e-3]),   # NaN
    ([0.9], [1e-3], [1e-3]),                                           # one point
])
def test_pump_curve_refuses_a_garbled_sweep(v, up, dn):
    with pytest.raises(ValueError):
        fit.pump_curve(v, up, dn)


# LOADS ON THE FILTER
def load_sim(folder, answer=None):
    sim = FakeSim(folder, answer)
    sim.netlist = Path(folder) / "cells.spice"
    sim.netlist.write_text(".subckt bias vdd vss en vsearch ib_cp ib_vco ib_cml ib_pb\n.ends bias\n")
    return sim


def test_wire_load_reads_the_top_levels_capacitor():
    assert fit.wire_load("cw_vctrl", "ribspur_top") == pytest.approx(30e-15)
    assert fit.wire_load("cw_cp_out", "ribspur_loop") == pytest.approx(20e-15)


def test_wire_load_missing_fails():
    with pytest.raises(ValueError):
        fit.wire_load("cw_nowhere", "ribspur_top")


def test_load_deck_drives_both_ends_at_the_lock_point(tmp_path):
    deck = fit.load_deck(load_sim(tmp_path), 5, 0.9123)
    assert "vctl vctrl 0 dc 0.912300 ac 1" in deck
    assert "vcp cp_out 0 dc 0.912300 ac 1" in deck
    assert "rctl" not in deck
    # band 5: bits 0 and 2 high
    assert "vb0 d0 0 {vdd}" in deck and "vb1 d1 0 0\n" in deck and "vb2 d2 0 {vdd}" in deck and "vb3 d3 0 0\n" in deck


def test_filter_loads_refuse_a_negative_capacitance(monkeypatch, tmp_path):
    def answer(sim, name):
        sim.path("loads.txt").write_text(" frequency c_pump c_vco\n 1.0e+06 -2.0e-13 5.6e-13\n")

    with pytest.raises(RuntimeError, match="pump"):
        fit.filter_loads(load_sim(tmp_path, answer), 7, 0.9)


def test_filter_loads_add_the_wires(tmp_path):
    def answer(sim, name):
        sim.path("loads.txt").write_text(" frequency c_pump c_vco\n 1.0e+06 5.0e-13 6.0e-13\n")

    c_pump, c_vco = fit.filter_loads(load_sim(tmp_path, answer), 7, 0.9)
    assert c_pump == pytest.approx(0.52e-12)
    assert c_vco == pytest.approx(0.63e-12)


# RUN LOG
def test_every_step_runs_and_logs_its_time(tmp_path):
    import io
    import cpu_report

    calls, log = [], io.StringIO()

    def step(sim, x):
        calls.append(x)
        return x * 2

    steps = fit.Steps(log)
    assert steps.run("vco bands", step, None, 0.9) == 1.8
    assert steps.run("vco bands", step, None, 0.9) == 1.8
    assert calls == [0.9, 0.9]
    lines = log.getvalue().splitlines()
    assert len(lines) == 2
    match = cpu_report.STEP.match(lines[0])
    assert match and match["name"] == "vco bands" and float(match["cpu"]) >= 0.0


def test_a_failed_step_raises_and_logs_nothing(tmp_path):
    import io

    log = io.StringIO()

    def fails(sim):
        raise RuntimeError("ngspice stopped")

    with pytest.raises(RuntimeError, match="ngspice stopped"):
        fit.Steps(log).run("vco bands", fails, None)
    assert log.getvalue() == ""
