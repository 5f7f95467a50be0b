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
