import importlib.util
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.coldlock import (NAMES, Bands, Route, attempt_cycles, cold_lock, done_cycle, drift_floor_hz,  # noqa: E402
                            follow, lock_wait, path_cycles, read_package, search_cycles, sequence_cycles, slowest,
                            timeout_retry_cycles, wait, worst_path, wrap)
from model.loop import LoopParams  # noqa: E402

LOOP = LoopParams(icp=1e-3, r=6.6e3, c=80e-12, c1=0.35e-12, r2=2.5e3, c2=0.7e-12, kvco=70e6,
                  c_pump=0.56e-12, c_vco=0.59e-12)


def fit_module():
    spec = importlib.util.spec_from_file_location("fit_bench", ROOT / "benches" / "fit.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# COLD LOCK
CASES = Path(__file__).resolve().parent / "cases"
PACKAGE = CASES / "ribspur_pkg_made_up.sv"
RTL_PACKAGE = Path(__file__).resolve().parent.parent / "rtl" / "ribspur_pkg.sv"
STEPS = ("reset", "bias", "dll", "band", "pll", "retry", "trim")

# States entered in cold_tt, cold_ss and cold_ff of benches/logic.py (tests/logic/cases.py),
# cycles from the one in which rst_n rose. The harness reads the state at the edge after it
# changes, one cycle after the sequencer's own.
LOGIC_BENCH_ENTRIES = {"BAND": 154, "PLL": 566, "TRIM": 909, "LOCKED": 1269}
# wrong_band_retry of the same bench: PLL to the band step (1.93 us), and the retry's cycles
# with P_RETRY waiting FORCE_SETTLE_CYCLES
LOGIC_BENCH_WRONG_BAND = 193
LOGIC_BENCH_RETRY = 243


def cycles_of(times):
    return {name: round(times[name] / 10e-9) for name in STEPS}


@pytest.fixture(scope="module")
def made_up_lock():
    return cold_lock(LOOP, read_package(PACKAGE), 1.2e-6, 26e6)


def named(times, name):
    found = [path for path in times["paths"] if path.name == name]
    assert len(found) == 1, name
    return found[0]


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
    attempt = (4 + 2) + 4 + 30 + 1 + 4 * 85 + 6 + 1
    assert cycles == {
        "reset": 2 + 1, "bias": 50, "dll": 200,
        "band": 3 * (20 + 1 + 120 + 6 + 1) + (20 + 1 + 150 + 6 + 1),
        "pll": attempt,
        "retry": (4 + 2) + 4 + 30 + 1 + 85 + 6 + 1 + 60,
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
    # the model takes the later echo of every count, so it may lead by one cycle a count
    model = {name: cycle + 1 for name, cycle in entries.items()}
    counted = {"BAND": 0, "PLL": 4, "TRIM": 5, "LOCKED": 5}
    for name, measured in LOGIC_BENCH_ENTRIES.items():
        assert measured <= model[name] <= measured + counted[name], name


def test_retry_matches_the_logic_bench():
    counts = read_package(RTL_PACKAGE)
    assert LOGIC_BENCH_WRONG_BAND <= attempt_cycles(counts, 2) <= LOGIC_BENCH_WRONG_BAND + 1
    assert LOGIC_BENCH_RETRY <= sequence_cycles(counts, 4, 2)["retry"] <= LOGIC_BENCH_RETRY + 1


def test_timeout_retry():
    # P_HOLD of RELEASE_CYCLES + 2, the timeout from release_pfd, P_RETRY of FORCE_SETTLE_CYCLES
    assert timeout_retry_cycles(read_package(PACKAGE)) == (4 + 2) + 600 + 60
    assert timeout_retry_cycles(read_package(RTL_PACKAGE)) == (2 + 2) + 342 + 50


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
    ("BAND_SETTLE_CYCLES", {"band": 4}),
    ("FORCE_SETTLE_CYCLES", {"retry": 1}),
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
    # four probes of one more settling cycle each, five with band 0's; P_RETRY waits for the force
    times = cold_lock(LOOP, one_more(tmp_path, "BAND_SETTLE_CYCLES"), 1.2e-6, 26e6)
    for name, grows in (("right band", 4), ("right band, band 0 probed", 5),
                        ("0 pairing re-releases, 1 timeout steps, band 0 probed", 5),
                        ("1 pairing re-releases, 1 timeout steps, band 0 probed", 5)):
        assert named(times, name).cycles == named(made_up_lock, name).cycles + grows, name


def test_one_more_force_cycle_in_cold_lock(tmp_path, made_up_lock):
    # each band step's P_RETRY waits one cycle more; a path without a step does not
    times = cold_lock(LOOP, one_more(tmp_path, "FORCE_SETTLE_CYCLES"), 1.2e-6, 26e6)
    for name, grows in (("right band", 0), ("right band, band 0 probed", 0),
                        ("0 pairing re-releases, 1 drift steps, band 0 probed", 1),
                        ("1 pairing re-releases, 1 timeout steps, band 0 probed", 1)):
        assert named(times, name).cycles == named(made_up_lock, name).cycles + grows, name


def test_force_unsettled_at_the_first_probe_raises():
    counts = dict(read_package(RTL_PACKAGE), FORCE_SETTLE_CYCLES=101)
    with pytest.raises(RuntimeError, match="FORCE_SETTLE_CYCLES"):
        cold_lock(LOOP, counts, 0.6e-6, 20e6)


def test_cold_lock_adds_the_logic_steps(made_up_lock):
    times = made_up_lock
    counts = read_package(PACKAGE)
    assert times["lock_windows"] == 4 and times["lock_cycles"] == done_cycle(counts, 4)
    assert named(times, "right band").cycles == sum(sequence_cycles(counts, 4).values())
    assert times["cycles"] == max(path.cycles for path in times["paths"])
    assert times["total"] == pytest.approx(times["cycles"] * 10e-9)
    assert times["starts"] == 45 and times["false_drift_starts"] == 0 and times["pairing_starts"] == 0
    # made-up package: a pairing re-release and a timeout are the longest the counts allow
    assert times["path"].name == "1 pairing re-releases, 1 timeout steps, band 0 probed"
    assert times["wrong_followed"] == 0


def test_drift_floor():
    # 2 quarter cycles over 150 cycles of the RTL's two 75-cycle windows at 3.2 GHz
    assert drift_floor_hz(LOOP, read_package(RTL_PACKAGE)) == pytest.approx(2 * 3.2e9 / (4 * 150))
    assert drift_floor_hz(LOOP, read_package(PACKAGE)) == pytest.approx(2 * 3.2e9 / (4 * 85))


# LOCK WAIT
def test_lock_wait_from_lock_is_four_windows():
    counts = read_package(PACKAGE)
    wait = lock_wait(LOOP, counts, 0.0, 0.0)
    assert wait == {"lock": 30 + 1 + 4 * 85 + 6 + 1, "windows": 4, "settle": 0, "drift": None, "pairing": None}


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


# PATHS
def test_each_path_spelt_out_from_the_rtl_counts():
    # reset 2 + 1, bias, DLL, three probes of settle + start + 64 + echo + done and the last of
    # 160, band 0's probe of 160 again, attempts of hold 4, release 2, pull-in 30, start 1,
    # windows of 75, echo 6, done 1, P_RETRY 50, and fifteen trim steps of 4 + 16 + 1 + 3
    counts = read_package(RTL_PACKAGE)
    fixed = 3 + 50 + 100
    search = 3 * (8 + 1 + 64 + 6 + 1) + (8 + 1 + 160 + 6 + 1)
    probe = 8 + 1 + 160 + 6 + 1
    lock = 4 + 2 + 30 + 1 + 4 * 75 + 6 + 1
    trim = 15 * (4 + 16 + 1 + 3)
    assert search_cycles(counts) == search and search_cycles(counts, True) == search + probe
    assert sum(c for _, c in path_cycles(counts, [], lock - 6)) == fixed + search + lock + trim == 1273
    with_probe = fixed + search + probe + lock + trim
    assert sum(c for _, c in path_cycles(counts, [], lock - 6, True)) == with_probe == 1449
    timeout = (2 + 2) + 342 + 50
    drift = 4 + 2 + 30 + 1 + 2 * 75 + 6 + 1 + 50
    pairing = 4 + 2 + 30 + 1 + 75 + 6 + 1
    late = 4 + 2 + 30 + 1 + 4 * 75 + 6 + 1 + 50
    for attempts, added in (([("timeout", None)], timeout), ([("drift", 2)], drift), ([("pairing", 1)], pairing),
                            ([("late", 4)], late), ([("pairing", 1), ("timeout", None)], pairing + timeout)):
        steps = path_cycles(counts, attempts, lock - 6, True)
        assert sum(c for _, c in steps) == with_probe + added, attempts
    assert with_probe + pairing + timeout == 1964


def test_path_cycles_refuses_an_unknown_end():
    with pytest.raises(ValueError, match="unknown"):
        path_cycles(read_package(RTL_PACKAGE), [("stall", 2)], 337)


def test_worst_path_in_both_orders():
    short, long, equal = Route("a", [("x", 5)]), Route("b", [("x", 3), ("y", 4)]), Route("c", [("x", 7)])
    assert worst_path([short, long]) is long and worst_path([long, short]) is long
    assert worst_path([long, equal]) is long and worst_path([equal, long]) is equal
    assert long.text() == "x 3, y 4" and long.cycles == 7
    with pytest.raises(ValueError):
        worst_path([])


@pytest.mark.parametrize("error, wrapped", [(0.0, 0.0), (3e-9, 3e-9), (6e-9, -4e-9), (-7e-9, 3e-9),
                                            (12e-9, 2e-9), (-5e-9, -5e-9)])
def test_wrap_takes_the_nearer_edge(error, wrapped):
    assert wrap(error, 10e-9) == pytest.approx(wrapped, abs=1e-18)


# VCO BANDS
def linear_bands(codes=(6, 7, 8), kvco=70e6, step=20e6, at=3.2e9):
    """Straight bands through 0.4 and 1.4 V, band 7 at `at` at 0.9 V."""
    v = np.array([0.4, 1.4])
    return Bands(codes, [(v, at + (code - 7) * step + kvco * (v - 0.9)) for code in codes])


def test_bands_are_straight_beyond_their_points():
    bands = linear_bands()
    assert bands.frequency(7, 0.9) == pytest.approx(3.2e9)
    assert bands.frequency(8, 0.9) == pytest.approx(3.22e9)
    assert bands.frequency(6, 0.1) == pytest.approx(3.18e9 - 0.8 * 70e6)
    assert bands.frequency(6, 1.7) == pytest.approx(3.18e9 + 0.8 * 70e6)


@pytest.mark.parametrize("codes, curves", [
    ((6, 7), [([0.4, 1.4], [3.1e9, 3.2e9])] * 2),
    ((6, 8, 9), [([0.4, 1.4], [3.1e9 + k * 2e7, 3.2e9 + k * 2e7]) for k in range(3)]),
    ((6, 7, 8), [([0.4, 1.4], [3.2e9, 3.1e9])] * 3),
    ((6, 7, 8), [([0.4, 1.4], [3.1e9, float("nan")])] * 3),
    ((6, 7, 8), [([0.4], [3.1e9])] * 3),
    ((6, 7, 8), [([0.4, 1.4], [3.1e9 - k * 2e7, 3.2e9 - k * 2e7]) for k in range(3)]),
])
def test_garbled_bands_raise(codes, curves):
    with pytest.raises(ValueError):
        Bands(codes, curves)


# WRONG BANDS
def band_vco(bands, code, target, v_ref=0.9):
    return lambda deviation: bands.frequency(code, v_ref + deviation) - target


SWING = (0.1, 1.7)


def test_wrong_band_drifting_fast_is_caught_at_the_first_judgement():
    # band 7 bottoms out 40 MHz above the target at 0.1 V: 3.75 quarter cycles a window
    bands, counts = linear_bands(), read_package(RTL_PACKAGE)
    target = bands.frequency(7, SWING[0]) - 40e6
    end = wait(LOOP, counts, 0.0, 0.65 - 0.9, band_vco(bands, 7, target), (SWING[0] - 0.9, SWING[1] - 0.9))
    assert end.kind == "drift" and end.window == 2 and end.recent > 0
    assert end.vctrl == pytest.approx(SWING[0] - 0.9, abs=1e-5)


def test_wrong_band_drifting_slowly_is_not_drift():
    # 2 MHz past the bottom: 0.19 quarter cycle a window, far under the drift check's floor
    bands, counts = linear_bands(), read_package(RTL_PACKAGE)
    target = bands.frequency(7, SWING[0]) - 2e6
    end = wait(LOOP, counts, 0.0, 0.65 - 0.9, band_vco(bands, 7, target), (SWING[0] - 0.9, SWING[1] - 0.9))
    assert end.kind != "drift"
    assert 2e6 < drift_floor_hz(LOOP, counts)


def test_right_band_on_its_curve_locks_in_four_windows():
    bands, counts = linear_bands(), read_package(RTL_PACKAGE)
    end = wait(LOOP, counts, 2e-9, 0.65 - 0.9, band_vco(bands, 7, 3.2e9), (SWING[0] - 0.9, SWING[1] - 0.9))
    assert end.kind == "lock" and end.window == 4 and end.settle < end.cycle


@pytest.mark.parametrize("sign, lands", [(1, 6), (-1, 8)])
def test_follow_steps_a_wrong_band_toward_the_target(sign, lands):
    # half a band step past band 7's reach at either end: one step toward the target
    bands, counts = linear_bands(), read_package(RTL_PACKAGE)
    end_v = SWING[0] if sign > 0 else SWING[1]
    target = bands.frequency(7, end_v) - sign * 10e6
    ways = follow(LOOP, counts, bands, 7, target, 0.0, 0.65, 0.65, 0.9, SWING, 50e-12)
    assert len(ways) == 3
    for attempts, end, code in ways:
        assert code == lands and attempts[0][0] in ("drift", "late", "timeout")
    if sign < 0:
        assert all(end.kind == "lock" and len(attempts) == 1 for attempts, end, _ in ways)
    else:
        # 29 MHz below vsearch in band 6: from one phase the pull-in trips the drift check
        # again, and with no retry left that way ends in PLL_FAIL and bounds no path
        assert sorted(end.kind for _, end, _ in ways) == ["drift", "lock", "lock"]


def test_cold_lock_with_wrong_bands_stays_within_the_rtl_bound():
    counts = read_package(RTL_PACKAGE)
    times = cold_lock(LOOP, counts, 0.6e-6, 20e6, linear_bands(), 0.65, SWING, 0.9)
    assert times["wrong_followed"] > 0
    assert times["cycles"] == max(path.cycles for path in times["paths"])
    assert times["path"].name == "1 pairing re-releases, 1 timeout steps, band 0 probed"
    assert times["cycles"] == 1964 < 2000


def test_cold_lock_with_bands_needs_the_swing():
    with pytest.raises(ValueError, match="swing"):
        cold_lock(LOOP, read_package(RTL_PACKAGE), 0.6e-6, 20e6, linear_bands(), 0.65, None, 0.9)


# SWING FROM THE PUMP CURVE
def test_swing_ends_where_the_current_falls_to_half():
    fit = fit_module()
    v = np.linspace(0.0, 1.8, 19)
    up = np.where(v > 1.5, 1e-3 * (1.8 - v) / 0.3, 1e-3)
    dn = np.where(v < 0.2, 1e-3 * v / 0.2, 1e-3)
    assert fit.swing_ends(v, up, dn, 1e-3) == pytest.approx((0.1, 1.65))


@pytest.mark.parametrize("change", ["flat", "short", "icp"])
def test_swing_ends_refuse_a_curve_without_them(change):
    fit = fit_module()
    v = np.linspace(0.0, 1.8, 19)
    up = np.where(v > 1.5, 1e-3 * (1.8 - v) / 0.3, 1e-3)
    dn = np.where(v < 0.2, 1e-3 * v / 0.2, 1e-3)
    if change == "flat":
        up = np.full_like(v, 1e-3)
    if change == "short":
        v, up, dn = v[:1], up[:1], dn[:1]
    with pytest.raises(ValueError, match="swing"):
        fit.swing_ends(v, up, dn, 0.0 if change == "icp" else 1e-3)


def test_wrong_band_inputs_need_a_pump_curve():
    fit = fit_module()
    blocks = {"vco_bands": ((6, 7, 8), [([0.4, 1.4], [3.1e9 + k * 2e7, 3.2e9 + k * 2e7]) for k in range(3)]),
              "vsearch": 0.65, "vctrl": 0.9}
    assert fit.wrong_band_inputs({}, LOOP) == {}
    with pytest.raises(ValueError, match="pump curve"):
        fit.wrong_band_inputs(blocks, LOOP)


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


# THE PLANT'S FORCED FILTER
def test_plant_force_slews_then_settles():
    from model import plant
    slew, tau = plant.FORCE_SLEW, plant.FORCE_TAU
    linear = slew * tau
    # 1 V off: slewing to slew * tau, then one time constant more
    dt = (1.0 - linear) / slew + tau
    assert plant.forced(1.0, dt) == pytest.approx(linear * np.exp(-1), rel=1e-9)
    assert plant.forced(-1.0, dt) == pytest.approx(-linear * np.exp(-1), rel=1e-9)
    # inside the linear range it is exponential from the start, and it never overshoots
    assert plant.forced(0.05, 2 * tau) == pytest.approx(0.05 * np.exp(-2), rel=1e-9)
    assert plant.forced(1.0, 10 * tau) > 0


def test_plant_force_needs_the_bias():
    from model import plant
    p = plant.Plant(plant.VcoTable(CASES / "vco_tt.csv"), plant.Options(filter_start_v=0.0))
    outputs = {"div_rstb": 0, "en": 0, "pump_en": 0, "force_vc": 1, "band": 8}
    for _ in range(100):
        p.advance_loop(outputs)
    assert p.forced_error() == pytest.approx(plant.VSEARCH, abs=1e-9)
    outputs["en"] = 1
    cycles = 0
    while p.forced_error() > plant.FORCE_LIMIT:
        p.advance_loop(outputs)
        cycles += 1
    # 0.65 V: slewing to slew * tau, then the exponential down to 5 mV
    linear = plant.FORCE_SLEW * plant.FORCE_TAU
    expected = ((plant.VSEARCH - linear) / plant.FORCE_SLEW
                + plant.FORCE_TAU * np.log(linear / plant.FORCE_LIMIT)) / 10e-9
    assert cycles == int(np.ceil(expected))
