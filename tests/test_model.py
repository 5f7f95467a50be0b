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
from model.coldlock import (NAMES, attempt_cycles, cold_lock, done_cycle, drift_floor_hz, lock_wait,  # noqa: E402
                            read_package, sequence_cycles, slowest, timeout_retry_cycles)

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


# COLD LOCK
CASES = Path(__file__).resolve().parent / "cases"
PACKAGE = CASES / "ribspur_pkg_made_up.sv"
RTL_PACKAGE = Path(__file__).resolve().parent.parent / "rtl" / "ribspur_pkg.sv"
STEPS = ("reset", "bias", "dll", "band", "pll", "retry", "trim")

# States entered in cold_tt, cold_ss and cold_ff of benches/logic.py (tests/logic/cases.py),
# cycles from the one in which rst_n rose. The harness reads the state at the edge after it
# changes, one cycle after the sequencer's own.
LOGIC_BENCH_ENTRIES = {"BAND": 254, "PLL": 666, "TRIM": 1009, "LOCKED": 1369}
# wrong_band_retry of the same bench: PLL to the band step (1.93 us), and LOCKED 201 cycles
# after the cold starts' (simulation time 15.73 us against 13.72 us)
LOGIC_BENCH_WRONG_BAND = 193
LOGIC_BENCH_RETRY = 201


def cycles_of(times):
    return {name: round(times[name] / 10e-9) for name in STEPS}


@pytest.fixture(scope="module")
def made_up_lock():
    return cold_lock(LOOP, read_package(PACKAGE), 1.2e-6, 26e6)


def test_package_counts_read():
    counts = read_package(PACKAGE)
    assert set(counts) == set(NAMES)
    assert counts["BAND_LAST_WINDOW_CYCLES"] == 150 and counts["TRIM_INTEGRATE_CYCLES"] == 18
    assert counts["PULL_IN_CYCLES"] == 30


def test_package_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_package(tmp_path / "ribspur_pkg.sv")


@pytest.mark.parametrize("name", ["DLL_CYCLES", "PULL_IN_CYCLES", "BAND_BITS"])
def test_package_missing_name_raises(tmp_path, name):
    text = "".join(line for line in PACKAGE.read_text().splitlines(keepends=True) if f" {name} " not in line)
    (tmp_path / "pkg.sv").write_text(text)
    with pytest.raises(KeyError, match=name):
        read_package(tmp_path / "pkg.sv")


@pytest.mark.parametrize("value", ["8'hff", "LOCK_WINDOWS * 2", "0", "-4", ""])
def test_package_garbled_value_raises(tmp_path, value):
    text = PACKAGE.read_text().replace("localparam int TRIM_BITS = 5;", f"localparam int TRIM_BITS = {value};")
    (tmp_path / "pkg.sv").write_text(text)
    with pytest.raises(ValueError, match="TRIM_BITS"):
        read_package(tmp_path / "pkg.sv")


def test_package_sized_and_underscored_values(tmp_path):
    text = PACKAGE.read_text().replace("DLL_CYCLES = 200;", "DLL_CYCLES = 16'd2_00;")
    (tmp_path / "pkg.sv").write_text(text)
    assert read_package(tmp_path / "pkg.sv")["DLL_CYCLES"] == 200


# SEQUENCE
def test_sequence_spelt_out_from_the_rtl_states():
    # probe: settle, count start, window, echo, done; attempt: hold, release, pull-in, count
    # start, windows, echo, done; trim step: settle, integrate, strobe, sign wait
    cycles = sequence_cycles(read_package(PACKAGE), 4, 1)
    attempt = (4 + 2) + 4 + 30 + 1 + 4 * 85 + 5 + 1
    assert cycles == {
        "reset": 2 + 1, "bias": 50, "dll": 200,
        "band": 3 * (20 + 1 + 120 + 5 + 1) + (20 + 1 + 150 + 5 + 1),
        "pll": attempt,
        "retry": (4 + 2) + 4 + 30 + 1 + 85 + 5 + 1 + 20,
        "trim": 3 * 5 * (8 + 18 + 1 + 3),
    }
    assert sequence_cycles(read_package(PACKAGE), 5)["pll"] == attempt + 85
    assert sequence_cycles(read_package(PACKAGE), 4)["retry"] == 0


def test_sequence_matches_the_logic_bench_states():
    counts = read_package(RTL_PACKAGE)
    cycles = sequence_cycles(counts, counts["LOCK_WINDOWS"])
    entries = {"BAND": cycles["reset"] + cycles["bias"] + cycles["dll"]}
    entries["PLL"] = entries["BAND"] + cycles["band"]
    entries["TRIM"] = entries["PLL"] + cycles["pll"]
    entries["LOCKED"] = entries["TRIM"] + cycles["trim"]
    assert {name: cycle + 1 for name, cycle in entries.items()} == LOGIC_BENCH_ENTRIES


def test_retry_matches_the_logic_bench():
    counts = read_package(RTL_PACKAGE)
    assert attempt_cycles(counts, 2) == LOGIC_BENCH_WRONG_BAND
    assert sequence_cycles(counts, 4, 2)["retry"] == LOGIC_BENCH_RETRY


def test_timeout_retry():
    # P_HOLD of RELEASE_CYCLES + 2, the timeout from release_pfd, P_RETRY
    assert timeout_retry_cycles(read_package(PACKAGE)) == (4 + 2) + 600 + 20
    assert timeout_retry_cycles(read_package(RTL_PACKAGE)) == (2 + 2) + 500 + 8


def test_logic_bench_starts_lock_in_four_windows():
    # the plant's loop (model/plant.py) on each bench table, from the band the search keeps
    from model import plant
    counts = read_package(RTL_PACKAGE)
    for corner in ("tt", "ss", "ff"):
        table = plant.VcoTable(CASES / f"vco_{corner}.csv")
        band = max(b for b in range(16) if table.frequency(b, plant.VSEARCH) < plant.F_TARGET)
        offset = table.frequency(band, plant.VSEARCH) - plant.F_TARGET
        params = LoopParams(kvco=table.slope(7, plant.VSEARCH), n=plant.N, fref=plant.F_REF,
                            delay=plant.PERIOD_PS * 1e-12, **plant.FILTER)
        for phase in (-5e-9, -2.5e-9, 0.0, 2.5e-9, 5e-9):
            wait = lock_wait(params, counts, phase, offset)
            assert wait["windows"] == counts["LOCK_WINDOWS"], (corner, phase, wait)


def one_more(tmp_path, name):
    value = read_package(PACKAGE)[name]
    (tmp_path / "pkg.sv").write_text(PACKAGE.read_text().replace(f"{name} = {value};", f"{name} = {value + 1};"))
    return read_package(tmp_path / "pkg.sv")


@pytest.mark.parametrize("name, grows", [
    ("BAND_SETTLE_CYCLES", {"band": 4, "retry": 1}),
    ("BAND_WINDOW_CYCLES", {"band": 3}),
    ("BAND_LAST_WINDOW_CYCLES", {"band": 1}),
    ("PULL_IN_CYCLES", {"pll": 1, "retry": 1}),
    ("TRIM_SETTLE_CYCLES", {"trim": 15}),
    ("TRIM_INTEGRATE_CYCLES", {"trim": 15}),
    ("RELEASE_CYCLES", {"pll": 2, "retry": 2}),
    ("BIAS_CYCLES", {"bias": 1}),
])
def test_one_more_cycle_in_the_package(tmp_path, name, grows):
    before = sequence_cycles(read_package(PACKAGE), 4, 1)
    after = sequence_cycles(one_more(tmp_path, name), 4, 1)
    assert {step: after[step] - before[step] for step in STEPS} == {step: grows.get(step, 0) for step in STEPS}


def test_one_more_probe_cycle_in_cold_lock(tmp_path, made_up_lock):
    # four probes of one more settling cycle each, and the retry's settling at vsearch
    times = cold_lock(LOOP, one_more(tmp_path, "BAND_SETTLE_CYCLES"), 1.2e-6, 26e6)
    assert times["lock_windows"] == made_up_lock["lock_windows"]
    before, after = cycles_of(made_up_lock), cycles_of(times)
    grows = dict.fromkeys(STEPS, 0)
    grows.update(band=4, retry=1)
    assert {step: after[step] - before[step] for step in STEPS} == grows
    assert times["cycles"] == made_up_lock["cycles"] + 5


def test_cold_lock_adds_the_logic_steps(made_up_lock):
    times = made_up_lock
    counts = read_package(PACKAGE)
    assert times["lock_windows"] == 4 and times["lock_cycles"] == done_cycle(counts, 4)
    assert cycles_of(times) == sequence_cycles(counts, 4, 1)
    assert times["cycles"] == sum(sequence_cycles(counts, 4, 1).values())
    assert times["total"] == pytest.approx(times["cycles"] * 10e-9)
    assert times["starts"] == 45 and times["false_drift_starts"] == 0 and times["pairing_starts"] == 0


def test_drift_floor():
    # 2 quarter cycles over 150 cycles of the RTL's two 75-cycle windows at 3.2 GHz
    assert drift_floor_hz(LOOP, read_package(RTL_PACKAGE)) == pytest.approx(2 * 3.2e9 / (4 * 150))
    assert drift_floor_hz(LOOP, read_package(PACKAGE)) == pytest.approx(2 * 3.2e9 / (4 * 85))


# LOCK WAIT
def test_lock_wait_from_lock_is_four_windows():
    counts = read_package(PACKAGE)
    wait = lock_wait(LOOP, counts, 0.0, 0.0)
    assert wait == {"lock": 30 + 1 + 4 * 85 + 5 + 1, "windows": 4, "settle": 0, "drift": None, "pairing": None}


def test_lock_wait_pull_in_is_not_drift():
    # fb 3 ns late pulls in by more than two quarter cycles, all before the first window opens
    wait = lock_wait(LOOP, read_package(PACKAGE), 3e-9, 0.0)
    assert wait["windows"] == 4 and wait["drift"] is None
    assert 20 < wait["settle"] < 4 * 85


def test_lock_wait_slow_vco_settles_later():
    counts = read_package(PACKAGE)
    assert lock_wait(LOOP, counts, 0.0, -30e6)["settle"] > lock_wait(LOOP, counts, 0.0, -5e6)["settle"]


@pytest.mark.parametrize("offset", [40e6, -40e6])
def test_lock_wait_drift_from_the_second_judgement(offset):
    # a pump too weak to follow leaves the VCO 40 MHz off: 3.75 quarter cycles a 75-cycle
    # window, judged over two windows in the RTL and over one in the made-up package
    weak = replace(LOOP, icp=1e-9)
    wait = lock_wait(weak, read_package(RTL_PACKAGE), 0.0, offset)
    assert wait["drift"] == 2 and wait["lock"] is None and wait["pairing"] is None
    assert lock_wait(weak, read_package(PACKAGE), 0.0, offset)["drift"] == 1


@pytest.mark.parametrize("phase", [4e-9, -8e-9])
def test_lock_wait_late_holding_is_a_pairing_fault(phase):
    wait = lock_wait(replace(LOOP, icp=1e-9), read_package(RTL_PACKAGE), phase, 0.0)
    assert wait["pairing"] == 1 and wait["lock"] is None and wait["drift"] is None


def test_slowest_start_in_both_orders():
    tried = [(0.0, 0.0), (5e-9, -30e6), (-5e-9, 0.0)]
    waits = [{"lock": 340}, {"lock": 425}, {"lock": 340}]
    assert slowest(tried, waits) == ((5e-9, -30e6), {"lock": 425})
    assert slowest(tried[::-1], waits[::-1]) == ((5e-9, -30e6), {"lock": 425})
    waits[0] = {"lock": None}
    assert slowest(tried, waits)[0] == (0.0, 0.0)
    assert slowest(tried[::-1], waits[::-1])[0] == (0.0, 0.0)
    with pytest.raises(ValueError):
        slowest(tried, waits[:2])


# REFUSALS
def test_dll_slower_than_its_window_raises():
    counts = read_package(PACKAGE)
    with pytest.raises(RuntimeError, match="DLL"):
        cold_lock(LOOP, counts, 2.01e-6, 26e6)


def test_pll_timeout_on_the_lock_judgement_raises():
    # the timeout edge is the RTL's band step, even if the window it ends is the fourth good one
    counts = read_package(PACKAGE)
    edge = counts["RELEASE_CYCLES"] + done_cycle(counts, 4)
    with pytest.raises(RuntimeError, match="LOCK_WINDOWS"):
        cold_lock(LOOP, dict(counts, PLL_TIMEOUT_CYCLES=edge), 1e-6, 26e6)
    assert lock_wait(LOOP, dict(counts, PLL_TIMEOUT_CYCLES=edge + 1), 0.0, 0.0)["windows"] == 4
    assert lock_wait(LOOP, dict(counts, PLL_TIMEOUT_CYCLES=edge), 0.0, 0.0)["lock"] is None


def test_drift_shorter_than_a_window_raises():
    counts = dict(read_package(PACKAGE), DRIFT_CYCLES=84)
    with pytest.raises(RuntimeError, match="DRIFT_CYCLES"):
        cold_lock(LOOP, counts, 1e-6, 26e6)


def test_no_retry_allowed_raises():
    counts = dict(read_package(PACKAGE), BAND_RETRIES=0)
    with pytest.raises(RuntimeError, match="BAND_RETRIES"):
        cold_lock(LOOP, counts, 1e-6, 26e6)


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


# THE LOGIC BENCH'S PLANT AT THE ENDS OF THE PUMP'S SWING
def _plant_at(end, error_s, margin=0.0):
    from model import plant
    p = plant.Plant(plant.VcoTable(CASES / "vco_tt.csv"))
    p.released = [True] * 4
    p.mean_error = error_s
    p.sync_loop(plant.SWING[end] - p.v0 + margin)
    return plant, p


def _advance(plant, p):
    vctrl = p.v0 + p.loop.vctrl
    drift = (p.table.frequency(7, vctrl) - plant.F_TARGET) * 10e-9 / (plant.N * plant.F_REF)
    before = p.mean_error
    p.advance_loop({"div_rstb": 1, "en": 1, "pump_en": 1, "force_vc": 0, "band": 7})
    return p.mean_error - before, -drift


@pytest.mark.parametrize("end, error", [(0, -1e-9), (1, 1e-9)])
def test_plant_pump_stops_at_the_end_it_pushes_into(end, error):
    # the clamp puts vctrl on the end through the filter's modes; the pump must stop there,
    # so the error moves by the VCO's own offset alone
    plant, p = _plant_at(end, error)
    moved, drift = _advance(plant, p)
    assert moved == pytest.approx(drift, rel=1e-6, abs=1e-16)


@pytest.mark.parametrize("end, error, margin", [(0, 1e-9, 0.0), (1, -1e-9, 0.0), (0, -1e-9, 1e-3), (1, 1e-9, -1e-3)])
def test_plant_pump_runs_away_from_the_end_and_inside_it(end, error, margin):
    # pushing back from an end, or 1 mV inside it, the pump still acts
    plant, p = _plant_at(end, error, margin)
    moved, drift = _advance(plant, p)
    assert abs(moved - drift) > 1e-12
