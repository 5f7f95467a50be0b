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
    return {"band": 7, "vctrl": 0.9, "kvco": 70e6, "icp": 1e-3, "icp_dc": 1.06e-3, "pump_offset": -3e-15, **PARTS,
            "c_pump": 0.56e-12, "c_vco": 0.59e-12, "vsearch": 0.65, "band_step": 26e6}


def fake_force(sim, c_vco, wait):
    return {"error": 1.2e-3, "settle": 260e-9, "power": 0.95e-3, "kick": 0.3e-3, "wait": wait, "runs": {}}


def fake_fit(monkeypatch):
    monkeypatch.setattr(fit, "model_blocks", fake_blocks)
    monkeypatch.setattr(fit, "force_figures", fake_force)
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
    assert figures["icp_dc_ua"] == pytest.approx(1060) and figures["pump_offset_fc"] == pytest.approx(-3)
    assert figures["line_delay_ns"] == pytest.approx(9.84) and figures["dll_lock_us"] == pytest.approx(0.4)
    assert figures["force_error_mv"] == pytest.approx(1.2) and figures["force_settle_ns"] == pytest.approx(260)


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


# PUMP GAIN IN THE MODEL
def test_scaled_curve_meets_the_gain_at_lock_and_keeps_the_shape():
    # at 0.9 V up 1.1 mA and dn 0.9 mA, mean 1 mA: scaled by 0.95
    curve = ((0.1, 0.9, 1.7), (1.4e-3, 1.1e-3, 0.2e-3), (0.2e-3, 0.9e-3, 1.4e-3))
    v, up, dn = fit.scaled_curve(curve, 0.9, 0.95e-3)
    assert v == curve[0]
    assert up == pytest.approx((1.33e-3, 1.045e-3, 0.19e-3))
    assert dn == pytest.approx((0.19e-3, 0.855e-3, 1.33e-3))
    # between points: at 0.5 V up is 1.25 mA and dn 0.55 mA, so 1.8 mA doubles the curve
    _, up, dn = fit.scaled_curve(curve, 0.5, 1.8e-3)
    assert up == pytest.approx(tuple(2 * i for i in curve[1]))
    assert dn == pytest.approx(tuple(2 * i for i in curve[2]))


@pytest.mark.parametrize("v_lock, icp", [(1.8, 1e-3), (0.05, 1e-3), (0.9, 0.0), (0.9, float("nan")), (0.9, -1e-3)])
def test_scaled_curve_refuses(v_lock, icp):
    curve = ((0.1, 0.9, 1.7), (1.4e-3, 1.1e-3, 0.2e-3), (0.2e-3, 0.9e-3, 1.4e-3))
    with pytest.raises(ValueError):
        fit.scaled_curve(curve, v_lock, icp)


def test_scaled_curve_refuses_a_dead_pump():
    with pytest.raises(ValueError):
        fit.scaled_curve(((0.1, 1.7), (0.0, 0.0), (0.0, 0.0)), 0.9, 1e-3)


def test_model_blocks_take_the_gain_and_keep_the_dc_current(monkeypatch, tmp_path):
    curve = (np.array([0.1, 0.9, 1.7]), np.array([1.4e-3, 1.1e-3, 0.2e-3]), np.array([0.2e-3, 0.9e-3, 1.4e-3]))
    gain = {"gain": 0.95e-3, "offset": -2e-15, "sides": (0.96e-3, 0.94e-3), "charges": ((0.0, -2e-15),)}
    monkeypatch.setattr(fit, "vco_bands", lambda sim: (7, 0.9, 70e6, [6, 7], [((0.0, 1.8), (3.1e9, 3.3e9)),
                                                                               ((0.0, 1.8), (3.12e9, 3.32e9))]))
    monkeypatch.setattr(fit, "filter_values", lambda sim: dict(PARTS))
    monkeypatch.setattr(fit.cp, "pump_current", lambda sim, v: (1.1e-3, -0.9e-3))
    monkeypatch.setattr(fit.cp, "pump_sweep", lambda sim, step, margin: curve)
    monkeypatch.setattr(fit.pump_gain, "measure_gain", lambda sim, v: gain)
    monkeypatch.setattr(fit, "search_voltage", lambda sim: 0.65)
    monkeypatch.setattr(fit, "filter_loads", lambda sim, band, v: (0.5e-12, 0.6e-12))
    with open(tmp_path / "fit.log", "w") as log:
        steps = fit.Steps(log)
        first = fit.free_blocks(FakeSim(tmp_path), steps, {"dll lock point": (lambda: 0.94,)})
        blocks = fit.block_presets(FakeSim(tmp_path), steps, first)
    assert first["dll lock point"] == 0.94 and blocks["vdl"] == 0.94
    assert blocks["icp"] == pytest.approx(0.95e-3) and blocks["icp_dc"] == pytest.approx(1e-3)
    assert blocks["pump_offset"] == pytest.approx(-2e-15)
    params = fit.loop_params(blocks, 9.84e-9)
    assert np.mean(params.pump_currents(0.0)) == pytest.approx(0.95e-3)
    assert "pump gain 950.00 uA" in (tmp_path / "fit.log").read_text()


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


# FORCED FILTER
VSEARCH = 0.644
TAU = 50e-9


def decay(t, start, tau=TAU, t_force=20e-9):
    """A node held at `start` until t_force, then falling exponentially onto vsearch."""
    return np.where(t < t_force, start, VSEARCH + (start - VSEARCH) * np.exp(-(t - t_force) / tau))


def force_waves(vctrl_start=1.6, vz_start=1.6, vz_tau=TAU):
    t = np.linspace(0.0, 1.0e-6, 100001)
    return t, {"vctrl": decay(t, vctrl_start), "vz": decay(t, vz_start, vz_tau)}, np.full_like(t, VSEARCH)


@pytest.mark.parametrize("start", [1.6, 0.0])
def test_force_settling_known_answer(start):
    t, nodes, reference = force_waves(start, start)
    error, settle = fit.force_settling(t, nodes, reference, 20e-9, 100e-9)
    size = abs(start - VSEARCH)
    assert settle == pytest.approx(TAU * np.log(size / 5e-3), rel=1e-3)
    assert error == pytest.approx(size * np.exp(-2), rel=1e-3)


def test_force_settling_takes_the_slower_node_in_both_orders():
    t, nodes, reference = force_waves(vz_tau=2 * TAU)
    slow = fit.force_settling(t, nodes, reference, 20e-9, 100e-9)
    swapped = fit.force_settling(t, {"vctrl": nodes["vz"], "vz": nodes["vctrl"]}, reference, 20e-9, 100e-9)
    assert slow == swapped
    assert slow[1] == pytest.approx(2 * TAU * np.log(0.956 / 5e-3), rel=1e-3)
    assert slow[0] == pytest.approx(0.956 * np.exp(-1), rel=1e-3)


def test_force_settling_against_a_moving_reference():
    t, nodes, reference = force_waves()
    # the nodes settle 3 mV under vsearch, so from above they cross 5 mV later than at no offset
    error, settle = fit.force_settling(t, {name: v - 3e-3 for name, v in nodes.items()}, reference, 20e-9, 900e-9)
    assert error == pytest.approx(3e-3, abs=1e-5)
    assert settle == pytest.approx(TAU * np.log(0.956 / 8e-3), rel=1e-3)


@pytest.mark.parametrize("garble", ["nan", "short", "none", "late_wait", "early_force", "unsettled", "time"])
def test_force_settling_refuses_garbled_data(garble):
    t, nodes, reference = force_waves()
    t_force, wait = 20e-9, 100e-9
    if garble == "nan":
        nodes["vz"][500] = np.nan
    if garble == "short":
        nodes["vctrl"] = nodes["vctrl"][:-1]
    if garble == "none":
        nodes = {}
    if garble == "late_wait":
        wait = 1.0e-6
    if garble == "early_force":
        t_force = -1e-9
    if garble == "unsettled":
        nodes["vz"] = decay(t, 1.6, 1e-6)
    if garble == "time":
        t = t[::-1]
    with pytest.raises(ValueError, match="force settling"):
        fit.force_settling(t, nodes, reference, t_force, wait)


def force_answer(kick_on="v(vz)"):
    """wrdata of a forced run: settling as decay(), 0.5 mA more supply while forced, and a
    0.3 mV step on one node as force falls."""
    def answer(sim, name):
        t = np.linspace(0.0, fit.FORCE_AT + fit.FORCE_HOLD + fit.FORCE_AFTER, 13201)
        fall = fit.FORCE_AT + fit.FORCE_HOLD
        forcing = (t >= fit.FORCE_AT) & (t < fall)
        waves = {"v(vctrl)": decay(t, 1.6), "v(vz)": decay(t, 1.6), "v(cp_out)": decay(t, 1.6),
                 "v(vsearchf)": np.full_like(t, VSEARCH), "i(vdd)": np.where(forcing, -0.7e-3, -0.2e-3)}
        waves[kick_on] = waves[kick_on] + np.where(t > fall + 1e-9, 0.3e-3, 0.0)
        header = "time " + " ".join(waves)
        np.savetxt(sim.path(f"{name}.txt"), np.column_stack([t, *waves.values()]), header=header, comments=" ")
    return answer


@pytest.mark.parametrize("kick_on", ["v(vz)", "v(vctrl)"])
def test_force_run_reads_power_and_the_gates_kick(tmp_path, kick_on):
    sim = force_sim(tmp_path, force_answer(kick_on))
    run = fit.force_run(sim, 1.6, 0.59e-12, 300e-9)
    assert run["power"] == pytest.approx(1.8 * 0.5e-3, rel=1e-6)
    assert run["idle_power"] == pytest.approx(0.0, abs=1e-12)
    assert run["kick"] == pytest.approx(0.3e-3, rel=1e-3)
    assert run["settle"] == pytest.approx(TAU * np.log(0.956 / 5e-3), rel=1e-3)


def test_force_run_without_output_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        fit.force_run(force_sim(tmp_path), 1.6, 0.59e-12, 300e-9)


CP4_PORTS = "vdd vss upb1 upb2 upb3 upb4 dn1 dn2 dn3 dn4 ib en force vsearch out vz"


def force_sim(folder, answer=None, lpf_ports="in out vz vss"):
    sim = load_sim(folder, answer)
    sim.netlist.write_text(sim.netlist.read_text() + f".subckt cp4 {CP4_PORTS}\n.ends cp4\n"
                           f".subckt lpf {lpf_ports}\n.ends lpf\n")
    return sim


def test_force_deck_wires_both_blocks_by_port_name(tmp_path):
    deck = fit.force_deck(force_sim(tmp_path), 1.6, 0.59e-12, "force")
    assert "xcp vdd vss hi hi hi hi lo lo lo lo ibf en force vsearchf cp_out vz cp4" in deck
    assert "xlpf cp_out vctrl vz vss lpf" in deck
    assert ".ic v(cp_out)=1.6000 v(vz)=1.6000 v(vctrl)=1.6000 v(xlpf.rz)=1.6000" in deck
    # the varactor wells less the wire, which the deck has apart
    assert "cw_vctrl vctrl vss 30f" in deck and "w=16.58 l=16.58" in deck


def test_force_deck_refuses_a_filter_without_vz(tmp_path):
    with pytest.raises(ValueError, match="vz"):
        fit.force_deck(force_sim(tmp_path, lpf_ports="in out vss"), 1.6, 0.59e-12, "force")


def test_a_failed_step_raises_and_logs_nothing(tmp_path):
    import io

    log = io.StringIO()

    def fails(sim):
        raise RuntimeError("ngspice stopped")

    with pytest.raises(RuntimeError, match="ngspice stopped"):
        fit.Steps(log).run("vco bands", fails, None)
    assert log.getvalue() == ""


def test_steps_in_a_group_run_at_once_and_log_one_line(tmp_path):
    import io
    import threading
    import cpu_report

    # each step waits for the other: run one after the other, they would time out
    meet = threading.Barrier(2, timeout=5)

    def step(x):
        meet.wait()
        return 3 * x

    log = io.StringIO()
    steps = fit.Steps(log)
    assert steps.run_all({"vco bands": (step, 1), "pump curve": (step, 2)}) == {"vco bands": 3, "pump curve": 6}
    lines = log.getvalue().splitlines()
    assert len(lines) == 1
    match = cpu_report.STEP.match(lines[0])
    assert match and match["name"] == "vco bands + pump curve"
    assert "vco bands + pump curve" in steps.cpu


def test_a_failed_step_in_a_group_raises_and_logs_nothing():
    import io

    log = io.StringIO()

    def fails():
        raise RuntimeError("ngspice stopped")

    with pytest.raises(RuntimeError, match="ngspice stopped"):
        fit.Steps(log).run_all({"vsearch": (lambda: 0.65,), "vco bands": (fails,)})
    assert log.getvalue() == ""


def test_an_empty_group_fails():
    with pytest.raises(ValueError):
        fit.Steps(None).run_all({})


def test_a_group_logs_only_its_own_runs_cpu():
    import io
    import cpu_report
    import spicerun

    def step(seconds):
        spicerun.count_cpu(seconds)
        return seconds

    log = io.StringIO()
    fit.Steps(log).run_all({"pump gain": (step, 2.0), "vsearch": (step, 0.5)})
    fit.Steps(log).run("vco bands", step, 4.0)
    first, second = (cpu_report.STEP.match(line) for line in log.getvalue().splitlines())
    assert float(first["cpu"]) == pytest.approx(2.5) and float(second["cpu"]) == pytest.approx(4.0)
