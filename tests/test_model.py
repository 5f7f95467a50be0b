import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.loop import (LoopParams, Modes, ZLoop, bandwidth_hz, best_offset, closed_loop_response,  # noqa: E402
                        filter_response, impedance, linear_errors, peaking_db, plant, propagate, settle_cycles,
                        step_response)

# tt figures, the loads on the filter's ends as the lpf budget gives them at tt
LOOP = LoopParams(icp=1e-3, r=6.6e3, c=80e-12, c1=0.35e-12, r2=2.5e3, c2=0.7e-12, kvco=70e6,
                  c_pump=1.27e-12, c_vco=0.63e-12)

# R + C alone, poles and delay far above the loop, sampled at 10 GHz: the classic type-II loop
SECOND_ORDER = LoopParams(icp=1e-3, r=6.6e3, c=80e-12, c1=1e-15, r2=1.0, c2=1e-15, kvco=70e6,
                          fref=10e9, delay=0.0, c_pump=0.0, c_vco=0.0)


def second_order(params):
    """Natural frequency, damping, -3 dB frequency and peaking of 1 + 1/(s R C) over N s / (Icp Kvco R)."""
    wn = math.sqrt(params.icp * params.kvco / (params.n * params.c))
    zeta = params.icp * params.kvco * params.r / params.n / (2 * wn)
    a = 1 + 2 * zeta ** 2
    f3db = wn * math.sqrt(a + math.sqrt(a ** 2 + 1)) / (2 * math.pi)
    x = (math.sqrt(1 + 8 * zeta ** 2) - 1) / (4 * zeta ** 2)
    peak = 10 * math.log10((1 + 4 * zeta ** 2 * x) / ((1 - x) ** 2 + 4 * zeta ** 2 * x))
    return wn, zeta, f3db, peak


def charge(loop):
    p = loop.params
    v_in, v_c, v_out, _ = loop.state
    return (p.c1 + p.c_pump) * v_in + p.c * v_c + (p.c2 + p.c_vco) * v_out


# CLOSED FORM
def test_second_order_bandwidth_and_peaking():
    _, zeta, f3db, peak = second_order(SECOND_ORDER)
    assert 0.5 < zeta < 1.5
    assert bandwidth_hz(SECOND_ORDER) == pytest.approx(f3db, rel=0.003)
    assert peaking_db(SECOND_ORDER) == pytest.approx(peak, abs=0.01)


def test_bandwidth_follows_icp_r_kvco():
    # zeta ~ 1 here: the closed form moves by 1.6x when Icp doubles, and so must the model
    doubled = replace(SECOND_ORDER, icp=2e-3)
    assert bandwidth_hz(doubled) == pytest.approx(second_order(doubled)[2], rel=0.003)
    assert bandwidth_hz(doubled) / bandwidth_hz(SECOND_ORDER) == pytest.approx(
        second_order(doubled)[2] / second_order(SECOND_ORDER)[2], rel=0.003)


def test_jitter_transfer_is_unity_at_low_frequency_and_falls_above():
    h = closed_loop_response(LOOP, [1e3, 100e6 / 2 * 0.99])
    assert abs(h[0]) == pytest.approx(1, abs=1e-4)
    assert abs(np.angle(h[0])) < 1e-3
    assert abs(h[1]) < 0.05


def test_figures_at_tt_values():
    assert 3e6 < bandwidth_hz(LOOP) < 5e6
    assert 0.5 < peaking_db(LOOP) < 2


def test_delay_raises_peaking():
    assert peaking_db(replace(LOOP, delay=30e-9)) > peaking_db(LOOP) + 0.2


# DISCRETE FILTER
def test_discrete_filter_matches_impedance_at_low_frequency():
    freqs = np.array([1e3, 1e4, 1e5])
    ratio = filter_response(LOOP, freqs) / impedance(LOOP, freqs)
    assert np.allclose(np.abs(ratio), 1, atol=0.003)
    assert np.all(np.abs(np.angle(ratio)) < 2 * np.pi * freqs * 1.5 * LOOP.period)


def test_discrete_capacitor_is_an_accumulator():
    # with both resistors near zero the network is one capacitor, sampled once a period:
    # T/(C (z - 1)) against 1/(j w C), a half-period lag and w T/(2 sin(w T/2)) in size
    lumped = replace(LOOP, r=1e-3, r2=1e-3)
    freqs = np.array([1e5, 1e6, 10e6])
    ratio = filter_response(lumped, freqs) / impedance(lumped, freqs)
    half = np.pi * freqs * LOOP.period
    assert np.allclose(np.abs(ratio), half / np.sin(half), rtol=1e-4)
    assert np.allclose(np.angle(ratio), -half, atol=1e-4)


def test_impedance_is_r_plus_c_between_the_poles():
    # |Z| at 100 kHz: R in series with C and the shunt caps, C dominating
    z = impedance(LOOP, 1e5)
    c_total = LOOP.c + LOOP.c1 + LOOP.c_pump + LOOP.c2 + LOOP.c_vco
    assert abs(z) == pytest.approx(abs(LOOP.r * LOOP.c / c_total + 1 / (2j * math.pi * 1e5 * c_total)), rel=0.01)


# ONE CYCLE
def test_one_cycle_adds_icp_times_error_of_charge():
    loop = ZLoop(replace(LOOP, kvco=1.0))
    loop.reset(0.4e-9, 0.0)
    loop.cycle(True)
    assert charge(loop) == pytest.approx(1e-3 * 0.4e-9, rel=1e-6)

    loop.reset(-0.4e-9, 0.0)
    loop.cycle(True)
    assert charge(loop) == pytest.approx(-1e-3 * 0.4e-9, rel=1e-6)


def test_late_feedback_raises_vctrl_and_closes():
    loop = ZLoop(LOOP)
    loop.reset(1e-9, 0.0)
    after = loop.cycle(True)
    assert loop.vctrl > 0
    assert 0 < after < 1e-9


def test_pump_off_vco_moves_feedback():
    loop = ZLoop(LOOP)
    loop.reset(0.0, 0.0)
    # a VCO 1 MHz fast brings fb T 1 MHz / (N fref) earlier each period
    assert loop.cycle(False, 1e6) == pytest.approx(-1e6 / (32 * 100e6) * 10e-9, rel=1e-9)
    loop.reset(0.0, 0.1)
    assert loop.cycle(False) == pytest.approx(-70e6 * 0.1 / (32 * 100e6) * 10e-9, rel=1e-9)
    assert loop.vctrl == pytest.approx(0.1, rel=1e-9)


def test_charges_land_at_the_line_taps():
    # a line of 12 ns puts PFD 4's charge 2 ns into the next period, so after one cycle only
    # three quarters of the charge is in and the last quarter follows
    loop = ZLoop(replace(LOOP, kvco=1.0, delay=12e-9))
    loop.reset(0.4e-9, 0.0)
    loop.cycle(True)
    assert charge(loop) == pytest.approx(0.75 * 1e-3 * 0.4e-9, rel=1e-6)
    loop.cycle(False)
    assert charge(loop) == pytest.approx(1e-3 * 0.4e-9, rel=1e-6)


# PHASE STEP
def test_step_settles_to_zero_in_both_directions():
    for error in (1e-9, -0.6e-9):
        errors = step_response(LOOP, error, 0.0, 400)
        assert errors[0] == pytest.approx(error)
        assert abs(errors[-1]) < 0.01 * abs(error)
        assert np.sign(errors[1] - errors[0]) == -np.sign(error)


def test_step_settles_with_a_short_line():
    errors = step_response(replace(LOOP, delay=9.84e-9), 1e-9, 0.0, 400)
    assert abs(errors[-1]) < 10e-12


def test_preset_of_c_removes_the_slow_tail():
    plain = step_response(LOOP, 1e-9, 0.0, 200)
    preset = step_response(LOOP, 1e-9, 0.1, 200)
    assert settle_cycles(preset, 20e-12) < 0.5 * settle_cycles(plain, 20e-12)


def test_best_offset_follows_the_error_sign():
    up, fast_up = best_offset(LOOP, 1e-9)
    down, fast_down = best_offset(LOOP, -1e-9)
    assert up > 0 > down
    assert up == pytest.approx(-down, rel=0.1)
    assert fast_up < 0.5 * settle_cycles(step_response(LOOP, 1e-9, 0.0, 100), 50e-12)
    assert best_offset(LOOP, 0.0) == (0.0, 0)


def test_small_step_matches_the_linear_loop():
    # a reference 10 ps early is the feedback 10 ps late; the pulses and the linear loop agree
    # within 0.5 % of the step at every compare
    linear = linear_errors(LOOP, 10e-12, 60)
    assert linear[0] == 10e-12
    assert np.max(np.abs(step_response(LOOP, 10e-12, 0.0, 60) - linear)) < 0.005 * 10e-12


def test_settle_cycles_picks_the_last_excursion_in_both_orders():
    assert settle_cycles([0.9, 0.0, 0.0, 0.8, 0.0, 0.0], 0.5) == 4
    assert settle_cycles([0.0, 0.8, 0.0, 0.0, 0.9, 0.0], 0.5) == 5
    assert settle_cycles(np.zeros(6), 0.5) == 0
    assert settle_cycles([0.0, 0.7], 0.5) == 2


# BAD PARAMETERS
@pytest.mark.parametrize("change", [
    {"icp": 0.0}, {"r": -6.6e3}, {"c": float("nan")}, {"c1": 0.0}, {"r2": float("inf")},
    {"kvco": -70e6}, {"n": 0}, {"n": 32.5}, {"fref": 0.0}, {"delay": -1e-9}, {"c_pump": -1e-12},
    {"kvco": "70e6"},
])
def test_bad_parameters_raise(change):
    fields = {"icp": 1e-3, "r": 6.6e3, "c": 80e-12, "c1": 0.35e-12, "r2": 2.5e3, "c2": 0.7e-12, "kvco": 70e6}
    fields.update(change)
    with pytest.raises(ValueError):
        LoopParams(**fields)


def test_unstable_loop_raises():
    with pytest.raises(ValueError, match="unstable"):
        bandwidth_hz(replace(LOOP, icp=0.2))


def test_bad_cycle_count_raises():
    with pytest.raises(ValueError):
        step_response(LOOP, 1e-9, 0.0, 0)


def test_modal_step_matches_the_matrix_exponential():
    for params in (LOOP, replace(SECOND_ORDER, c1=1e-13, c2=1e-13)):
        a, b = plant(params)
        modes = Modes(params)
        start = np.array([0.3, -0.1, 0.2, 1e-9])
        for dt, current, f_error in ((2.5e-9, 2.5e-4, 0.0), (0.3e-9, -1e-3, 2e6), (1e-14, 1e-3, 0.0)):
            f, g = propagate(a, b, dt)
            expected = f @ start + g @ np.array([current, f_error])
            w, y = modes.step(modes.to_modes(start[:3]), start[3], dt, current, f_error)
            assert np.allclose(modes.to_voltages(w), expected[:3], rtol=1e-9, atol=1e-12)
            assert y == pytest.approx(expected[3], rel=1e-9, abs=1e-19)


def test_set_filter_places_the_three_nodes():
    loop = ZLoop(LOOP)
    loop.reset(1e-9, 0.0)
    loop.set_filter(0.05, -0.02, 0.03)
    assert loop.state == pytest.approx([0.05, -0.02, 0.03, 1e-9], abs=1e-12)
    with pytest.raises(ValueError):
        loop.set_filter(float("nan"), 0.0, 0.0)


# PUMP CURVE
def _curve(up, dn, v_lock=0.9, kvco=1.0):
    v = (0.0, 0.9, 1.8)
    return replace(LOOP, kvco=kvco, pump_v=v, pump_up=up, pump_dn=dn, v_lock=v_lock)


def test_flat_pump_curve_at_icp_changes_nothing():
    flat = step_response(_curve((1e-3,) * 3, (1e-3,) * 3, kvco=LOOP.kvco), 1e-9, 0.05, 100)
    plain = step_response(LOOP, 1e-9, 0.05, 100)
    assert flat == pytest.approx(plain, rel=1e-9, abs=1e-18)


def test_pump_curve_takes_up_for_late_and_dn_for_early_feedback():
    # up at half of dn: a late feedback pumps half the charge, an early one the whole
    loop = ZLoop(_curve((0.5e-3,) * 3, (1e-3,) * 3))
    loop.reset(0.4e-9, 0.0)
    loop.cycle(True)
    assert charge(loop) == pytest.approx(0.5e-3 * 0.4e-9, rel=1e-6)
    loop.reset(-0.4e-9, 0.0)
    loop.cycle(True)
    assert charge(loop) == pytest.approx(-1e-3 * 0.4e-9, rel=1e-6)


def test_pump_curve_follows_the_pump_node():
    # up falls from 2 mA at 0 V to 0 at 1.8 V; the node from lock at 0.9 V reads 1 mA, from
    # 1.35 V reads 0.5 mA
    curve = _curve((2e-3, 1e-3, 0.0), (1e-3,) * 3)
    assert curve.pump_currents(0.0) == pytest.approx((1e-3, 1e-3))
    assert curve.pump_currents(0.45) == pytest.approx((0.5e-3, 1e-3))
    assert curve.pump_currents(-0.45) == pytest.approx((1.5e-3, 1e-3))
    low = ZLoop(curve)
    low.reset(0.2e-9, 0.0)
    low.set_filter(0.45, 0.45, 0.45)
    before = charge(low)
    low.cycle(True)
    assert charge(low) - before == pytest.approx(0.5e-3 * 0.2e-9, rel=0.02)


@pytest.mark.parametrize("fields", [
    {"pump_v": (0.0, 1.8), "pump_up": (1e-3,), "pump_dn": (1e-3, 1e-3)},
    {"pump_v": (0.0,), "pump_up": (1e-3,), "pump_dn": (1e-3,)},
    {"pump_v": (1.8, 0.0), "pump_up": (1e-3, 1e-3), "pump_dn": (1e-3, 1e-3)},
    {"pump_v": (0.0, 1.8), "pump_up": (1e-3, -1e-6), "pump_dn": (1e-3, 1e-3)},
    {"pump_v": (0.0, 1.8), "pump_up": (1e-3, float("nan")), "pump_dn": (1e-3, 1e-3)},
])
def test_pump_curve_refuses_a_garbled_curve(fields):
    with pytest.raises(ValueError):
        replace(LOOP, **fields)


def test_pump_curve_pushes_no_further_past_a_rail():
    # below the low end dn is off and up keeps its end value; above the high end the other way
    curve = _curve((2e-3, 1e-3, 0.1e-3), (0.1e-3, 1e-3, 2e-3))
    assert curve.pump_currents(-1.0) == pytest.approx((2e-3, 0.0))
    assert curve.pump_currents(1.0) == pytest.approx((0.0, 2e-3))
