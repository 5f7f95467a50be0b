import numpy as np
import pytest

import vco

VDD = 1.8
F0 = 3.2e9


def window(f=F0, amplitude=1.0, i_vdd=1.5e-3, i_ib=100e-6, cycles=10):
    t = np.arange(0, cycles / f, 1 / (50 * f))
    half = 0.5 * amplitude * np.sin(2 * np.pi * f * t + 0.4)
    return {"time": t, "v(outp)": 1.0 + half, "v(outn)": 1.0 - half,
            "i(vddvco)": np.full(t.size, -i_vdd), "i(vib)": np.full(t.size, i_ib)}


def band_rows(kvco_by_code=None, step=20e6, f_first=3.05e9):
    """Straight tuning lines 0.4 to 1.4 V; Kvco 70 MHz/V unless given for a code."""
    rows = []
    for code in range(vco.BANDS):
        slope = (kvco_by_code or {}).get(code, 70e6)
        centre = f_first + code * step
        for v in np.linspace(0.4, 1.4, 5):
            rows.append({"code": code, "vctrl": v, "f": centre + slope * (v - 0.9),
                         "swing": 1.0, "power": 3e-3})
    return rows


# ONE POINT

def test_point_figures_known_sine():
    f, swing, power = vco.point_figures(window(), VDD)
    assert f == pytest.approx(F0, rel=1e-6)
    assert swing == pytest.approx(1.0, rel=5e-3)
    assert power == pytest.approx(VDD * 1.6e-3, rel=1e-6)


def test_point_figures_amplitude_is_differential_peak():
    assert vco.point_figures(window(amplitude=0.6), VDD)[1] == pytest.approx(0.6, rel=5e-3)


@pytest.mark.parametrize("drop", ["v(outn)", "i(vib)", "time"])
def test_point_figures_missing_waveform(drop):
    data = window()
    del data[drop]
    with pytest.raises(ValueError):
        vco.point_figures(data, VDD)


def test_point_figures_no_oscillation():
    data = window()
    data["v(outp)"] = np.full(data["time"].size, 0.9)
    data["v(outn)"] = np.full(data["time"].size, 0.9)
    with pytest.raises(ValueError):
        vco.point_figures(data, VDD)


# BAND CODE ON THE BITS

def test_sweep_control_bit_order():
    text = vco.sweep_control([(5, 0.9)], VDD, "p")
    assert "alter vb0 dc=1.8" in text and "alter vb1 dc=0" in text
    assert "alter vb2 dc=1.8" in text and "alter vb3 dc=0" in text
    assert "alter vctl dc=0.900000" in text


# WHOLE SWEEP

def test_figures_straight_lines():
    values = vco.figures(band_rows())
    assert values["f_low_ghz"] == pytest.approx(3.05 - 0.035, abs=1e-6)
    assert values["f_high_ghz"] == pytest.approx(3.35 + 0.035, abs=1e-6)
    # width 70 MHz, step 20 MHz
    assert values["overlap_min_pct"] == pytest.approx(100 * 50 / 70, rel=1e-6)
    assert values["kvco_min_mhz_per_v"] == pytest.approx(70, rel=1e-6)
    assert values["kvco_max_mhz_per_v"] == pytest.approx(70, rel=1e-6)
    assert values["power_mw"] == pytest.approx(3.0)


@pytest.mark.parametrize("low, high", [(7, 8), (8, 7)])
def test_figures_kvco_extremes_either_order(low, high):
    # bands 6 to 9 reach 3.2 GHz; band 2 does not, and its slope must not count
    values = vco.figures(band_rows({low: 60e6, high: 80e6, 2: 40e6}))
    assert values["kvco_min_mhz_per_v"] == pytest.approx(60, rel=1e-6)
    assert values["kvco_max_mhz_per_v"] == pytest.approx(80, rel=1e-6)


@pytest.mark.parametrize("first, second", [(0.7, 0.9), (0.9, 0.7)])
def test_figures_worst_swing_and_power_either_order(first, second):
    rows = band_rows()
    rows[3]["swing"], rows[40]["swing"] = first, second
    rows[3]["power"], rows[40]["power"] = first * 1e-2, second * 1e-2
    values = vco.figures(rows)
    assert values["swing_min_v"] == pytest.approx(0.7)
    assert values["power_mw"] == pytest.approx(9.0)


def test_figures_missing_band():
    rows = [row for row in band_rows() if row["code"] != 9]
    with pytest.raises(ValueError):
        vco.figures(rows)


def test_figures_nan():
    rows = band_rows()
    rows[10]["f"] = float("nan")
    with pytest.raises(ValueError):
        vco.figures(rows)


def test_figures_no_band_at_target():
    with pytest.raises(ValueError):
        vco.figures(band_rows(f_first=3.5e9))


# PRESET CHOICE

def test_kvco_at_line():
    v = np.linspace(0.4, 1.4, 5)
    v_at, slope = vco.kvco_at(v, 3.1e9 + 80e6 * v)
    assert v_at == pytest.approx(1.25, rel=1e-9)
    assert slope == pytest.approx(80e6, rel=1e-9)


def test_choose_band_nearest_mid():
    codes, bands = vco.curves(band_rows())
    # band 7 meets 3.2 GHz at 0.9 + 10/70 V, band 8 at 0.9 - 10/70 V, band 9 at 0.9 - 30/70 V
    code, v_at, slope = vco.choose_band(codes, bands, 0.95)
    assert code == 7
    assert v_at == pytest.approx(0.9 + 10 / 70, rel=1e-9)
    assert slope == pytest.approx(70e6, rel=1e-9)
    code, v_at, _ = vco.choose_band(codes, bands, 0.7)
    assert code == 8 and v_at == pytest.approx(0.9 - 10 / 70, rel=1e-9)


def test_choose_band_none_reaches():
    codes, bands = vco.curves(band_rows(f_first=3.5e9))
    with pytest.raises(ValueError):
        vco.choose_band(codes, bands, 0.9)


@pytest.mark.parametrize("f_first, f_last, expect", [
    (3.06e9, 3.35e9, [6, 7, 8]),
    (3.195e9, 3.49e9, [0, 1, 2]),
    (2.80e9, 3.10e9, [13, 14, 15]),
])
def test_nearest_codes(f_first, f_last, expect):
    assert vco.nearest_codes(f_first, f_last) == expect


def test_nearest_codes_rejects_reversed_bands():
    with pytest.raises(ValueError):
        vco.nearest_codes(3.35e9, 3.05e9)


# TABLE

def test_csv_round_trip(tmp_path):
    rows = band_rows()
    vco.write_csv(rows, tmp_path / "band_curves.csv")
    back = vco.read_csv(tmp_path / "band_curves.csv")
    assert len(back) == len(rows)
    assert back[17]["code"] == rows[17]["code"]
    assert back[17]["f"] == pytest.approx(rows[17]["f"], rel=1e-6)


def test_csv_garbled(tmp_path):
    path = tmp_path / "band_curves.csv"
    path.write_text("code,vctrl_v,f_ghz,swing_v,power_mw\n3,0.4,abc,1.0,3.0\n")
    with pytest.raises(ValueError):
        vco.read_csv(path)


# OXIDE

def probe_window(peaks=None, cycles=10):
    """Every probe node on a 1 V common mode with a 0.5 V sine; peaks adds a node's own amplitude."""
    t = np.arange(0, cycles / F0, 1 / (50 * F0))
    wave = np.sin(2 * np.pi * F0 * t)
    data = {"time": t}
    for pair in vco.switch_pairs() + vco.varactor_pairs():
        for node in pair:
            data[f"v({node})"] = np.full(t.size, 1.0)
    data["v(vss)"] = np.zeros(t.size)
    data["v(vctrl)"] = np.full(t.size, 0.4)
    for node, amplitude in (peaks or {}).items():
        data[f"v({node})"] = 1.0 + amplitude * wave
    return data


def test_oxide_peak_known_sine():
    # the off gate at vss against a plate at 1 V + 0.8 V peak
    data = probe_window({"xvco.xu3.bp": 0.8})
    data["v(xvco.nb3)"] = np.zeros(data["time"].size)
    assert vco.oxide_peak(data, vco.switch_pairs()) == pytest.approx(1.8, abs=2e-3)


def test_oxide_peak_is_magnitude():
    # the plate swings below the well by more than it rises above
    data = probe_window()
    data["v(xvco.xs1.gp)"] = -0.9 + 0.3 * np.sin(2 * np.pi * F0 * data["time"])
    data["v(vctrl)"] = np.full(data["time"].size, 1.0)
    assert vco.oxide_peak(data, vco.varactor_pairs()) == pytest.approx(2.2, abs=2e-3)


@pytest.mark.parametrize("first, second", [(0.5, 0.9), (0.9, 0.5)])
def test_oxide_peak_worst_either_order(first, second):
    data = probe_window({"xvco.xs8.gp": first, "xvco.xf.gn": second})
    # xs8 against vctrl at 0.4 V, xf against vss
    expect = max(0.6 + first, 1.0 + second)
    assert vco.oxide_peak(data, vco.varactor_pairs()) == pytest.approx(expect, abs=2e-3)


@pytest.mark.parametrize("drop", ["v(xvco.xu2.bn)", "v(xvco.nb0)", "v(vss)", "time"])
def test_oxide_peak_missing_probe(drop):
    data = probe_window()
    del data[drop]
    with pytest.raises(ValueError):
        vco.oxide_peak(data, vco.switch_pairs())


def test_oxide_peak_not_a_number():
    data = probe_window()
    data["v(xvco.xf.gp)"][5] = np.nan
    with pytest.raises(ValueError):
        vco.oxide_peak(data, vco.varactor_pairs())


def test_probes_cover_every_switch_and_varactor():
    switches = vco.switch_pairs()
    assert {(f"xvco.nb{bit}", f"xvco.xu{bit}.{plate}") for bit in range(4) for plate in ("bp", "bn")} <= set(switches)
    assert {(f"xvco.nb{bit}", "vss") for bit in range(4)} <= set(switches)
    varactors = dict(vco.varactor_pairs())
    assert varactors["xvco.xf.gp"] == "vss" and varactors["xvco.xs8.gn"] == "vctrl"
    assert len(vco.varactor_pairs()) == 18


def oxide_rows(switch=(1.2, 1.3, 1.4, 1.5), varactor=(1.6, 1.7, 1.8, 1.9)):
    rows = band_rows()
    ends = [row for row in rows if row["code"] in vco.OXIDE_BANDS and row["vctrl"] in (0.4, 1.4)]
    for row, s, v in zip(ends, switch, varactor):
        row["oxide_switch"], row["oxide_varactor"] = s, v
    return rows


@pytest.mark.parametrize("order", [1, -1])
def test_oxide_figures_worst_either_order(order):
    values = vco.oxide_figures(oxide_rows((1.2, 1.3, 1.4, 1.5)[::order], (1.6, 1.7, 1.8, 1.9)[::order]))
    assert values["oxide_switch_v"] == pytest.approx(1.5)
    assert values["oxide_varactor_v"] == pytest.approx(1.9)


def test_oxide_figures_missing_point():
    rows = oxide_rows()
    del next(row for row in rows if row["code"] == 15 and "oxide_switch" in row)["oxide_switch"]
    with pytest.raises(ValueError):
        vco.oxide_figures(rows)


def test_oxide_points_are_band_ends():
    text = vco.sweep_control([(0, 0.4), (0, 0.9), (15, 1.4), (7, 0.4)], VDD, "p")
    assert "wrdata p_0_oxide.txt" in text and "wrdata p_2_oxide.txt" in text
    assert "p_1_oxide" not in text and "p_3_oxide" not in text


# WIRE LOADS

def test_wire_loads_from_top_level():
    lines = vco.wire_loads().splitlines()
    assert sorted(line.split()[1] for line in lines) == ["in", "ip", "outn", "outp", "qn", "qp"]
    assert "cw_outp outp vss 10f" in lines and "cw_qn qn vss 16f" in lines


def test_wire_loads_missing(tmp_path):
    path = tmp_path / "clock.spice"
    path.write_text("cw_outp outp vss 10f $ wire\ncw_ip ip vss 16f\n")
    with pytest.raises(ValueError):
        vco.wire_loads(path)


# SWEEP A RUN A CODE

def test_sweep_codes_keeps_the_codes_order_and_names_a_run_a_code(monkeypatch):
    calls = []

    def fake_sweep(sim, points, name):
        calls.append((name, points))
        return [{"code": code, "vctrl": v, "f": 3e9 + code} for code, v in points]

    monkeypatch.setattr(vco, "sweep", fake_sweep)
    rows = vco.sweep_codes(None, [9, 7, 8], [0.4, 1.4], "p", 3)
    assert [(row["code"], row["vctrl"]) for row in rows] == [(9, 0.4), (9, 1.4), (7, 0.4), (7, 1.4), (8, 0.4), (8, 1.4)]
    assert sorted(name for name, _ in calls) == ["p_code7", "p_code8", "p_code9"]
    assert all(len({code for code, _ in points}) == 1 for _, points in calls)


def test_sweep_codes_fails_when_one_run_fails(monkeypatch):
    def fake_sweep(sim, points, name):
        if points[0][0] == 8:
            raise vco.SimulationError("p_code8: exit 1")
        return [{"code": code, "vctrl": v, "f": 3e9} for code, v in points]

    monkeypatch.setattr(vco, "sweep", fake_sweep)
    with pytest.raises(vco.SimulationError):
        vco.sweep_codes(None, [7, 8, 9], [0.4, 1.4], "p", 3)


def test_sweep_codes_needs_a_code():
    with pytest.raises(ValueError):
        vco.sweep_codes(None, [], [0.4, 1.4], "p", 1)


def test_sweep_codes_in_fewer_sessions_keeps_neighbours_together(monkeypatch):
    calls = []

    def fake_sweep(sim, points, name):
        calls.append((name, sorted({code for code, _ in points})))
        return [{"code": code, "vctrl": v, "f": 3e9 + code} for code, v in points]

    monkeypatch.setattr(vco, "sweep", fake_sweep)
    rows = vco.sweep_codes(None, range(16), [0.4, 0.9, 1.4], "s", 4)
    assert [row["code"] for row in rows] == [code for code in range(16) for _ in range(3)]
    assert sorted(calls) == [("s_codes0to3", [0, 1, 2, 3]), ("s_codes12to15", [12, 13, 14, 15]),
                             ("s_codes4to7", [4, 5, 6, 7]), ("s_codes8to11", [8, 9, 10, 11])]


@pytest.mark.parametrize("jobs", [0, 4])
def test_sweep_codes_refuses_more_sessions_than_codes_or_none(jobs):
    with pytest.raises(ValueError):
        vco.sweep_codes(None, [7, 8, 9], [0.4, 1.4], "p", jobs)
