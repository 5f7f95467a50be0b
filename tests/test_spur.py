import numpy as np
import pytest

import spur

T = 10e-9


def record(amplitude, cycles=16, ripple=20e-3, drift=0.0, step=20e-12):
    """vctrl-like samples on an uneven grid: a 100 MHz tone under a pulsed 400 MHz ripple and a drift."""
    t = np.cumsum(np.where(np.arange(int(cycles * T / step) + 200) % 3, step, 0.6 * step))
    phase = (t % (T / 4)) / (T / 4)
    pulsed = ripple * (np.exp(-phase / 0.1) - 0.1 * (1 - np.exp(-10)))
    v = 0.9 + amplitude * np.cos(2 * np.pi * t / T + 0.7) + pulsed + drift * (t / t[-1]) ** 2
    return t, v


@pytest.mark.parametrize("amplitude", [0.5e-3, 15.7e-3])
def test_tone_under_ripple_reads_within_half_a_db(amplitude):
    t, v = record(amplitude)
    parts = spur.components(t, v, 2e-9, 14, T)
    assert 20 * np.log10(parts["v100"] / amplitude) == pytest.approx(0.0, abs=0.5)


def test_a_tone_twice_as_large_reads_6_db_more():
    small = spur.components(*record(0.5e-3), 2e-9, 14, T)["v100"]
    large = spur.components(*record(1e-3), 2e-9, 14, T)["v100"]
    assert 20 * np.log10(large / small) == pytest.approx(6.02, abs=0.3)


def test_the_ripple_reads_at_400_mhz_not_100():
    t = np.linspace(0, 200e-9, 20001)
    v = 0.9 + 2e-3 * np.sin(2 * np.pi * 4 * t / T) + 0.3e-3 * np.sin(2 * np.pi * t / T)
    parts = spur.components(t, v, 10e-9, 16, T)
    assert parts["v400"] == pytest.approx(2e-3, rel=1e-3)
    assert parts["v100"] == pytest.approx(0.3e-3, rel=1e-3)


def test_drift_alone_reads_no_tone():
    t, v = record(0.0, ripple=0.0, drift=20e-3)
    assert spur.components(t, v, 2e-9, 14, T)["v100"] < 1e-6


def test_spur_of_the_plan_example():
    # 15.7 mV at 70 MHz/V is -45 dBc; ten times less is 20 dB lower
    assert spur.spur_dbc(70e6, 15.7e-3, 100e6) == pytest.approx(-45.17, abs=0.05)
    assert spur.spur_dbc(70e6, 1.57e-3, 100e6) == pytest.approx(-65.17, abs=0.05)


@pytest.mark.parametrize("cycles", [3, 2.5, 0])
def test_short_record_fails(cycles):
    t, v = record(1e-3)
    with pytest.raises(ValueError):
        spur.components(t, v, 2e-9, cycles, T)


def test_record_that_ends_early_fails():
    t, v = record(1e-3, cycles=8)
    with pytest.raises(ValueError):
        spur.components(t, v, 2e-9, 10, T)


@pytest.mark.parametrize("garble", ["nan", "backwards", "coarse", "length"])
def test_garbled_record_fails(garble):
    t, v = record(1e-3)
    if garble == "nan":
        v[500] = np.nan
    elif garble == "backwards":
        t[500], t[501] = t[501], t[500]
    elif garble == "coarse":
        t, v = t[::100], v[::100]
    else:
        v = v[:-1]
    with pytest.raises(ValueError):
        spur.components(t, v, 2e-9, 14, T)


@pytest.mark.parametrize("kvco, v100", [(0.0, 1e-3), (-70e6, 1e-3), (70e6, 0.0), (70e6, np.nan)])
def test_spur_refuses_no_gain_or_no_tone(kvco, v100):
    with pytest.raises(ValueError):
        spur.spur_dbc(kvco, v100, 100e6)
