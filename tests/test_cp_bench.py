import numpy as np
import pytest

import cp

VDD = 1.8
RAMP = 20e-12


def wave(t, on, off, active_low=False):
    """A pulse train with linear 20 ps edges that starts rising at each `on` and falls at each `off`."""
    v = np.zeros_like(t)
    for t_on, t_off in zip(on, off):
        rise = np.clip((t - t_on) / RAMP, 0, 1)
        fall = np.clip((t - t_off) / RAMP, 0, 1)
        v += rise - fall
    v *= VDD
    return VDD - v if active_low else v


def pfd_waves(d_up=100e-12, d_upb=105e-12, d_dn=103e-12, d_dnb=99e-12, w_up=300e-12, w_dn=295e-12,
              upb_off=402e-12, dn_off=398e-12, cycles=3):
    t = np.arange(0, cycles * 10e-9 + 1e-9, 1e-12)
    starts = 1e-9 + 10e-9 * np.arange(cycles)
    # each crossing sits half a ramp after the ramp starts
    h = RAMP / 2
    ref = wave(t, starts - h, starts + 5e-9 - h)
    fb = wave(t, starts - h, starts + 5e-9 - h)
    up = wave(t, starts + d_up - h, starts + d_up + w_up - h)
    dn = wave(t, starts + d_dn - h, starts + d_dn + w_dn - h)
    upb = wave(t, starts + d_upb - h, starts + upb_off - h, active_low=True)
    dnb = wave(t, starts + d_dnb - h, starts + d_dn + w_dn - h, active_low=True)
    return t, ref, fb, up, upb, dn, dnb


# MISMATCH
def test_mismatch_known_value():
    v = np.linspace(0.2, 1.6, 141)
    got = cp.mismatch_pct(v, np.full_like(v, 1.0e-3), np.full_like(v, 0.98e-3), 0.4, 1.4)
    assert got == pytest.approx(100 * 0.02e-3 / 0.99e-3, rel=1e-6)


def test_mismatch_sign_follows_the_larger_current():
    v = np.linspace(0.2, 1.6, 141)
    assert cp.mismatch_pct(v, np.full_like(v, 0.98e-3), np.full_like(v, 1.0e-3), 0.4, 1.4) < 0


def test_mismatch_worst_in_both_orders():
    v = np.linspace(0.2, 1.6, 141)
    dn = np.full_like(v, 1e-3)
    up = np.where(v < 0.9, 1.01e-3, 0.97e-3)
    assert cp.mismatch_pct(v, up, dn, 0.4, 1.4) == pytest.approx(100 * -0.03 / 0.985, rel=1e-6)
    up = np.where(v < 0.9, 0.99e-3, 1.03e-3)
    assert cp.mismatch_pct(v, up, dn, 0.4, 1.4) == pytest.approx(100 * 0.03 / 1.015, rel=1e-6)
    up = np.where(v < 0.9, 1.03e-3, 0.99e-3)
    assert cp.mismatch_pct(v, up, dn, 0.4, 1.4) == pytest.approx(100 * 0.03 / 1.015, rel=1e-6)


def test_mismatch_ignores_points_outside_the_range():
    v = np.linspace(0.2, 1.6, 141)
    up = np.where((v < 0.4 - 1e-6) | (v > 1.4 + 1e-6), 0.5e-3, 1.0e-3)
    assert cp.mismatch_pct(v, up, np.full_like(v, 1e-3), 0.4, 1.4) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("case", ["nan", "short", "range", "reversed", "empty"])
def test_mismatch_rejects_bad_input(case):
    v = np.linspace(0.2, 1.6, 141)
    up, dn = np.full_like(v, 1e-3), np.full_like(v, 1e-3)
    if case == "nan":
        up[50] = np.nan
    elif case == "short":
        dn = dn[:-1]
    elif case == "range":
        v = np.linspace(0.5, 1.6, 141)
    elif case == "reversed":
        dn = -dn
    elif case == "empty":
        v, up, dn = np.array([]), np.array([]), np.array([])
    with pytest.raises(ValueError):
        cp.mismatch_pct(v, up, dn, 0.4, 1.4)



def test_mismatch_up_twice_dn():
    v = np.linspace(0.2, 1.6, 141)
    got = cp.mismatch_pct(v, np.full_like(v, 2e-3), np.full_like(v, 1e-3), 0.4, 1.4)
    assert got == pytest.approx(100 * 1.0 / 1.5, rel=1e-9)


def test_mismatch_swapping_up_and_dn_flips_the_sign():
    v = np.linspace(0.2, 1.6, 141)
    up = 1e-3 * (1 + 0.01 * (v - 0.9))
    dn = np.full_like(v, 1e-3)
    forward = cp.mismatch_pct(v, up, dn, 0.4, 1.4)
    assert forward == pytest.approx(100 * -0.005 / 0.9975, rel=1e-6)
    assert cp.mismatch_pct(v, dn, up, 0.4, 1.4) == pytest.approx(-forward, rel=1e-12)


def test_mismatch_accepts_a_sweep_of_exactly_the_range():
    v = 0.4 + 0.01 * np.arange(101)
    assert cp.mismatch_pct(v, np.full_like(v, 1e-3), np.full_like(v, 1e-3), 0.4, 1.4) == 0.0


@pytest.mark.parametrize("low, high", [(0.43, 1.6), (0.2, 1.37), (0.43, 1.37)])
def test_mismatch_rejects_a_sweep_short_of_either_end(low, high):
    v = np.linspace(low, high, 141)
    with pytest.raises(ValueError):
        cp.mismatch_pct(v, np.full_like(v, 1e-3), np.full_like(v, 1e-3), 0.4, 1.4)


# PFD TIMING
def test_pfd_timing_known_edges():
    r = cp.pfd_timing(*pfd_waves(), VDD, t_from=5e-9)
    assert r["cycles"] == 2
    assert r["delay_up"] == pytest.approx(100e-12, abs=0.2e-12)
    assert r["delay_upb"] == pytest.approx(105e-12, abs=0.2e-12)
    assert r["delay_dn"] == pytest.approx(103e-12, abs=0.2e-12)
    assert r["delay_dnb"] == pytest.approx(99e-12, abs=0.2e-12)
    assert r["width_up"] == pytest.approx(300e-12, abs=0.2e-12)
    assert r["width_dn"] == pytest.approx(295e-12, abs=0.2e-12)
    assert r["skew_lead"] == pytest.approx(2e-12, abs=0.2e-12)
    assert r["skew_trail"] == pytest.approx(4e-12, abs=0.2e-12)
    assert r["skew"] == pytest.approx(4e-12, abs=0.2e-12)
    assert r["reset"] == pytest.approx(295e-12, abs=0.2e-12)


def test_pfd_skew_worst_in_both_orders():
    lead = cp.pfd_timing(*pfd_waves(d_upb=110e-12, upb_off=399e-12), VDD, t_from=5e-9)
    assert lead["skew"] == pytest.approx(7e-12, abs=0.2e-12)
    trail = cp.pfd_timing(*pfd_waves(d_upb=104e-12, upb_off=391e-12), VDD, t_from=5e-9)
    assert trail["skew"] == pytest.approx(-7e-12, abs=0.2e-12)


def test_pfd_skew_ignores_the_up_and_dn_delays():
    r = cp.pfd_timing(*pfd_waves(d_up=90e-12, d_upb=104e-12, upb_off=399e-12), VDD, t_from=5e-9)
    assert r["delay_up"] - r["delay_dn"] == pytest.approx(-13e-12, abs=0.2e-12)
    assert r["skew"] == pytest.approx(1e-12, abs=0.2e-12)


def test_pfd_reset_takes_the_shorter_pulse():
    r = cp.pfd_timing(*pfd_waves(w_up=280e-12, w_dn=310e-12, dn_off=413e-12, upb_off=415e-12), VDD,
                      t_from=5e-9)
    assert r["reset"] == pytest.approx(280e-12, abs=0.2e-12)


def test_pfd_timing_fails_without_dn_pulses():
    t, ref, fb, up, upb, dn, dnb = pfd_waves()
    with pytest.raises(ValueError):
        cp.pfd_timing(t, ref, fb, up, upb, np.zeros_like(dn), dnb, VDD, t_from=5e-9)


def test_pfd_timing_fails_on_garbled_waveform():
    t, ref, fb, up, upb, dn, dnb = pfd_waves()
    up = up.copy()
    up[1000] = np.nan
    with pytest.raises(ValueError):
        cp.pfd_timing(t, ref, fb, up, upb, dn, dnb, VDD, t_from=5e-9)


def test_pfd_timing_fails_without_a_whole_cycle():
    with pytest.raises(ValueError):
        cp.pfd_timing(*pfd_waves(), VDD, t_from=40e-9)


# UP/DN RATIO
def sweep(up_at_mid, dn=1e-3, vdd=VDD):
    v = np.linspace(0.2, vdd - 0.2, 141)
    return v, np.full_like(v, up_at_mid), np.full_like(v, dn)


def test_ratio_known_value():
    got = cp.ratio_figures(*sweep(1.02e-3), VDD)
    assert got["ratio_error_pct"] == pytest.approx(2.0, rel=1e-9)
    assert got["mismatch_pct"] == pytest.approx(100 * 0.02 / 1.01, rel=1e-9)


def test_ratio_reads_the_middle_of_the_sweep():
    v = np.linspace(0.2, 1.6, 141)
    up = np.where(np.abs(v - 0.9) < 0.005, 1.01e-3, 1.03e-3)
    got = cp.ratio_figures(v, up, np.full_like(v, 1e-3), VDD)
    assert got["ratio_error_pct"] == pytest.approx(1.0, rel=1e-6)
    assert got["mismatch_pct"] == pytest.approx(100 * 0.03 / 1.015, rel=1e-6)


def test_ratio_sign_follows_the_stronger_side():
    assert cp.ratio_figures(*sweep(0.98e-3), VDD)["ratio_error_pct"] == pytest.approx(-2.0, rel=1e-9)


@pytest.mark.parametrize("case", ["nan", "short", "reversed", "falling"])
def test_ratio_rejects_bad_input(case):
    v, up, dn = sweep(1e-3)
    if case == "nan":
        up[70] = np.nan
    elif case == "short":
        v = np.linspace(0.2, 0.8, 141)
    elif case == "reversed":
        dn = -dn
    elif case == "falling":
        v, up, dn = v[::-1], up[::-1], dn[::-1]
    with pytest.raises(ValueError):
        cp.ratio_figures(v, up, dn, VDD)


def draws(ratios, mismatches=None):
    mismatches = mismatches or [2 * r for r in ratios]
    return {201 + k: {"ratio_error_pct": r, "mismatch_pct": m} for k, (r, m) in enumerate(zip(ratios, mismatches))}


def test_ratio_summary_known_values():
    s = cp.ratio_summary(draws([1.0, 2.0, 3.0]), event_charge=100e-15, charge_per_ps=0.25e-15)
    assert s["draws"] == 3
    assert s["ratio_error_mean_pct"] == pytest.approx(2.0)
    assert s["ratio_error_sigma_pct"] == pytest.approx(1.0)
    # 1 % of 100 fC is 1 fC, 4 ps at 0.25 fC/ps
    assert s["static_error_sigma_ps"] == pytest.approx(4.0)
    assert s["static_error_mean_ps"] == pytest.approx(8.0)
    assert s["static_error_worst_ps"] == pytest.approx(12.0)


def test_ratio_summary_review_figures():
    # 3.0 % sigma at 117 fC an event and 0.23 fC/ps: about 15 ps
    s = cp.ratio_summary(draws([-3.0, 0.0, 3.0]))
    assert s["ratio_error_sigma_pct"] == pytest.approx(3.0)
    assert s["static_error_sigma_ps"] == pytest.approx(0.03 * 117 / 0.23)


@pytest.mark.parametrize("ratios, seed, worst", [([0.5, -2.5, 1.0], 202, -2.5), ([2.5, -0.5, 1.0], 201, 2.5),
                                                 ([0.5, 1.0, -2.5], 203, -2.5), ([-1.0, 0.5, 2.5], 203, 2.5)])
def test_ratio_summary_worst_in_any_order(ratios, seed, worst):
    s = cp.ratio_summary(draws(ratios, [-r for r in ratios]))
    assert s["ratio_error_worst_pct"] == worst
    assert s["ratio_error_worst_seed"] == seed
    assert s["mismatch_worst_pct"] == -worst
    assert s["mismatch_worst_seed"] == seed


@pytest.mark.parametrize("case", ["one", "missing", "nan", "charge"])
def test_ratio_summary_rejects_bad_input(case):
    d = draws([1.0, 2.0, 3.0])
    kwargs = {}
    if case == "one":
        d = {201: d[201]}
    elif case == "missing":
        del d[202]["mismatch_pct"]
    elif case == "nan":
        d[203]["ratio_error_pct"] = float("nan")
    elif case == "charge":
        kwargs = {"charge_per_ps": 0.0}
    with pytest.raises(ValueError):
        cp.ratio_summary(d, **kwargs)


# ENABLE
def test_enable_currents_at_the_probes():
    t = np.linspace(0, 2.2e-6, 2201)
    i_up = np.where(t < 1e-6, 0.0, 1e-3 * (t - 1e-6) / 1e-6)
    got = cp.enable_currents(t, i_up)
    assert got["before"] == pytest.approx(0.0)
    assert got[20e-9] == pytest.approx(20e-6, rel=1e-6)
    assert got[100e-9] == pytest.approx(100e-6, rel=1e-6)
    assert got[1e-6] == pytest.approx(1e-3, rel=1e-6)


@pytest.mark.parametrize("case", ["short", "nan", "length"])
def test_enable_currents_reject_bad_input(case):
    t = np.linspace(0, 2.2e-6, 2201)
    i_up = np.full_like(t, 1e-3)
    if case == "short":
        t = np.linspace(0, 1.5e-6, 2201)
    elif case == "nan":
        i_up[1500] = np.nan
    elif case == "length":
        i_up = i_up[:-1]
    with pytest.raises(ValueError):
        cp.enable_currents(t, i_up)


# DECKS
class FakeSim:
    vdd = VDD

    def __init__(self, tmp_path, ports, bias=True):
        self.netlist = tmp_path / "cells.spice"
        text = f".subckt cp4 {ports}\n.ends cp4\n"
        if bias:
            text += ".subckt bias vdd vss en vsearch ib_cp ib_vco ib_cml ib_pb\n.ends bias\n"
        self.netlist.write_text(text)


PORTS = "vdd vss upb1 upb2 upb3 upb4 dn1 dn2 dn3 dn4 ib en force vsearch out vz"


def instances(deck, cell):
    return [line.split() for line in deck.splitlines() if line.split() and line.split()[-1] == cell]


def test_pump_deck_one_bias_one_pump(tmp_path):
    deck = cp._pump_deck(FakeSim(tmp_path, PORTS), "dc vo 0.4 1.4 0.01", "out.txt")
    assert len(instances(deck, "bias")) == 1
    (pump,) = instances(deck, "cp4")
    assert pump == "xcp vdd vss upb upb upb upb dn dn dn dn ib vdd vss vsearch out out cp4".split()
    lines = deck.splitlines()
    runs = [n for n, line in enumerate(lines) if line == "dc vo 0.4 1.4 0.01"]
    assert len(runs) == 2
    between = lines[runs[0]:runs[1]]
    assert "alter vupb dc=1.8" in between and "alter vdn dc=1.8" in between
    assert "vupb upb 0 0" in lines and "vdn dn 0 0" in lines


def test_pump_deck_takes_ports_by_name(tmp_path):
    ports = "vdd vss upb1 upb2 upb3 upb4 dn1 dn2 dn3 dn4 ib en force vsearch out vz spare"
    (pump,) = instances(cp._pump_deck(FakeSim(tmp_path, ports), "op", "out.txt"), "cp4")
    assert pump[-4:] == ["out", "out", "xcp_spare", "cp4"]
    reordered = "vss vdd out upb1 upb2 upb3 upb4 dn1 dn2 dn3 dn4 ib en force vsearch vz"
    (pump,) = instances(cp._pump_deck(FakeSim(tmp_path, reordered), "op", "out.txt"), "cp4")
    assert pump[1:4] == ["vss", "vdd", "out"]


def test_pump_deck_without_bias_block_uses_125_ua(tmp_path):
    deck = cp._pump_deck(FakeSim(tmp_path, PORTS, bias=False), "op", "out.txt")
    assert "iib vdd ib 125u" in deck.splitlines()
    assert not instances(deck, "bias")


@pytest.mark.parametrize("ports", [None, "vdd vss upb1 upb2 upb3 upb4 dn1 dn2 dn3 dn4 ib force vsearch out"])
def test_pump_deck_fails_on_a_garbled_netlist(tmp_path, ports):
    sim = FakeSim(tmp_path, PORTS)
    if ports is None:
        sim.netlist.write_text(".subckt bias vdd vss en vsearch ib_cp ib_vco ib_cml ib_pb\n.ends bias\n")
    else:
        sim.netlist.write_text(f".subckt cp4 {ports}\n.ends cp4\n")
    # no cp4 at all, or a cp4 without the en that the deck drives
    with pytest.raises(ValueError):
        cp._pump_deck(sim, "op", "out.txt")


def test_enable_deck_drives_en_and_holds_upb(tmp_path):
    deck = cp._enable_deck(FakeSim(tmp_path, PORTS), "en.txt")
    (pump,) = instances(deck, "cp4")
    assert pump[pump.index("xcp") + 12] == "en"
    assert "vup ups 0 pwl(0 1.8 1e-06 1.8 1.00005e-06 0)" in deck.splitlines()
    assert "vup ups 0 pwl(0 0)" in cp._enable_deck(FakeSim(tmp_path, PORTS), "en.txt", held=False).splitlines()



# PUMP-ONLY MODE
def sweep_range(body):
    """Start, stop and step of the deck's sweeps of vo, which must all be one."""
    (sweep,) = {tuple(line.split()[2:5]) for line in body.splitlines() if line.startswith("dc vo ")}
    return sweep


class SweepSim:
    """Answers the sweep deck with dn 2 % a volt steeper than up, around VDD/2."""

    def __init__(self, tmp_path, vdd=VDD):
        self.vdd = vdd
        self.dir = tmp_path
        self.runs = []
        self.netlist = tmp_path / "cells.spice"
        self.netlist.write_text(f".subckt cp4 {PORTS}\n.ends cp4\n"
                                ".subckt bias vdd vss en vsearch ib_cp ib_vco ib_cml ib_pb\n.ends bias\n")

    def path(self, name):
        return self.dir / name

    def run(self, name, title, body):
        self.runs.append((name, body))
        start, stop, step = sweep_range(body)
        v = np.arange(float(start), float(stop) + float(step) / 2, float(step))
        up = np.full_like(v, 100e-6)
        dn = 100e-6 * (1 + 0.02 * (v - self.vdd / 2))
        out = [line.split()[1] for line in body.splitlines() if line.startswith("wrdata ")][0]
        np.savetxt(self.path(out), np.column_stack([v, up, dn]), header="v-sweep iup idn", comments="")


@pytest.mark.parametrize("argv, pump_only", [([], False), (["--pump-only"], True)])
def test_arguments(argv, pump_only):
    assert cp.parse_args(argv).pump_only is pump_only


@pytest.mark.parametrize("argv", [["--pump"], ["--pump-only", "tt"], ["--corner", "ss"]])
def test_unknown_arguments_are_refused(argv):
    with pytest.raises(SystemExit):
        cp.parse_args(argv)


def test_signoff_command_parses():
    import shlex
    import tomllib
    from pathlib import Path

    config = Path(__file__).resolve().parent.parent / "signoff" / "chargepump.toml"
    (bench,) = [b for b in tomllib.loads(config.read_text())["bench"] if b["name"] == "cp"]
    words = shlex.split(bench["command"])
    assert words[1] == "benches/cp.py"
    assert cp.parse_args(words[2:]).pump_only


def printed(text):
    return [line.split(" = ") for line in text.splitlines()]


@pytest.mark.parametrize("vdd", [1.71, 1.8, 1.89])
def test_pump_figures_known_answer(tmp_path, capsys, vdd):
    sim = SweepSim(tmp_path, vdd)
    cp.pump_figures(sim)
    names = [name for name, _ in printed(capsys.readouterr().out)]
    assert names == ["icp_up_ua", "icp_dn_ua", "mismatch_pct"]

    # one run, sweeping at least HEADROOM to VDD - HEADROOM
    ((name, body),) = sim.runs
    start, stop, _ = sweep_range(body)
    assert float(start) <= cp.HEADROOM and float(stop) >= vdd - cp.HEADROOM

    # worst at out = HEADROOM, where dn is 2 % a volt below up
    cp.pump_figures(sim)
    figures = {name: float(value) for name, value in printed(capsys.readouterr().out)}
    drop = 0.02 * (vdd / 2 - cp.HEADROOM)
    assert figures["mismatch_pct"] == pytest.approx(100 * drop / (1 - drop / 2), rel=1e-3)
    assert figures["icp_up_ua"] == pytest.approx(100, rel=1e-3)
    assert figures["icp_dn_ua"] == pytest.approx(100, rel=2e-4)


def stub_main(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(cp, "Sim", lambda bench: SweepSim(tmp_path))
    monkeypatch.setattr(cp, "pump_enable", lambda sim: calls.append("enable") or
                        {"before": 0.0, **{probe: 1e-4 for probe in cp.ENABLE_PROBES}})
    monkeypatch.setattr(cp, "pfd_run", lambda sim: calls.append("pfd") or {
        name: None for name in ("time", "v(ref)", "v(fb)", "v(up)", "v(upb)", "v(dn)", "v(dnb)")})
    monkeypatch.setattr(cp, "pfd_timing", lambda *args, **kwargs: {"skew": 1e-12, "reset": 200e-12})
    return calls


def test_pump_only_prints_exactly_the_pump_figures(monkeypatch, tmp_path, capsys):
    calls = stub_main(monkeypatch, tmp_path)
    cp.main(["--pump-only"])
    assert [name for name, _ in printed(capsys.readouterr().out)] == ["icp_up_ua", "icp_dn_ua", "mismatch_pct"]
    assert calls == []


def test_full_main_prints_every_figure(monkeypatch, tmp_path, capsys):
    calls = stub_main(monkeypatch, tmp_path)
    cp.main([])
    assert [name for name, _ in printed(capsys.readouterr().out)] == [
        "icp_up_ua", "icp_dn_ua", "mismatch_pct", "enable_off_ua", "enable_20ns_ua", "enable_100ns_ua",
        "pfd_delay_mismatch_ps", "pfd_reset_ps"]
    assert calls == ["enable", "pfd"]
