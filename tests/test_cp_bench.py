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
