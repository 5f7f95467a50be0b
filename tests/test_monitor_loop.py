from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

import logic
import monitor
import monitor_loop
from spicerun import with_extracted

ROOT = Path(__file__).resolve().parent.parent
MISS = "monitor_loop_miss_"

CELLS = """.subckt inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends inv
.subckt cp4 vdd vss out
xa out vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends cp4
.subckt lpf in out vss
r1 in out 1k
.ends lpf
"""
EXTRACTED = """* cp4, extracted by Magic
.subckt cp4 vdd vss out
X0 out vss vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
Cw0 out vss 1.5e-15
.ends
"""


# NETLIST
def test_extracted_cell_replaces_the_schematic():
    text = with_extracted(CELLS, "cp4", EXTRACTED)
    assert "Cw0 out vss 1.5e-15" in text and "xa out vss" not in text
    assert text.count(".subckt cp4 ") == 1
    assert ".subckt inv a y" in text and "r1 in out 1k" in text


@pytest.mark.parametrize("cells, extracted", [
    (CELLS.replace("cp4", "pump"), EXTRACTED),
    (CELLS, EXTRACTED.replace("cp4", "pump")),
    (CELLS + CELLS, EXTRACTED),
    (CELLS, EXTRACTED.replace("vdd vss out", "vdd vss vz out")),
])
def test_extracted_cell_must_match_once(cells, extracted):
    with pytest.raises(ValueError):
        with_extracted(cells, "cp4", extracted)


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="make extract"):
        monitor_loop.loop_sim("tt", tmp_path / "run", tmp_path / "none.spice")


# CASES
def test_case_codes():
    assert monitor_loop.case_codes("lsb") == {2: 17}
    assert monitor_loop.case_codes("plus") == {} and monitor_loop.case_codes("minus") == {}
    with pytest.raises(ValueError):
        monitor_loop.case_codes("zero")


def mim_sides(lines):
    return {line.split()[0]: (line.split()[1], float(line.split()[4][2:])) for line in lines if line.startswith("xinj")}


def test_injection_on_the_late_tap_inside_the_loop():
    plus = mim_sides(monitor.injection_lines(monitor.injection(5e-12, 0.0, "tt"), 2, "xloop."))
    minus = mim_sides(monitor.injection_lines(monitor.injection(-5e-12, 0.0, "tt"), 2, "xloop."))
    assert plus["xinj_master"][0] == "xloop.m2" and plus["xinj_slave"][0] == "xloop.s2"
    assert plus["xinj_slave"][1] > plus["xinj_master"][1]
    assert minus["xinj_master"][1] > minus["xinj_slave"][1]
    assert plus["xinj_slave"][1] == pytest.approx(minus["xinj_master"][1])


def test_offset_known_answer():
    results = {"plus": {"vdiff_mv": 3.0, "skew_ps": 5.0}, "minus": {"vdiff_mv": -2.0, "skew_ps": -5.0}}
    assert monitor_loop.offset_ps(results) == pytest.approx(1.0)
    mirrored = {"plus": {"vdiff_mv": 2.0, "skew_ps": 5.0}, "minus": {"vdiff_mv": -3.0, "skew_ps": -5.0}}
    assert monitor_loop.offset_ps(mirrored) == pytest.approx(-1.0)


def test_offset_takes_out_an_unequal_injection():
    results = {"plus": {"vdiff_mv": 3.0, "skew_ps": 6.0}, "minus": {"vdiff_mv": -2.0, "skew_ps": -4.0}}
    assert monitor_loop.offset_ps(results) == pytest.approx(0.0)


def test_offset_with_the_cases_swapped_fails():
    with pytest.raises(ValueError):
        monitor_loop.offset_ps({"plus": {"vdiff_mv": -2.0, "skew_ps": -5.0}, "minus": {"vdiff_mv": 3.0, "skew_ps": 5.0}})


# READING THE LOOP'S PROBES
T = 10e-9
EDGE = 40e-12
GRID = np.arange(0.0, 60e-9, 1e-12)
VDD = 1.8


def pulses(rises, width):
    points_t, points_v = [0.0], [0.0]
    for rise in rises:
        points_t += [rise - EDGE / 2, rise + EDGE / 2, rise + width - EDGE / 2, rise + width + EDGE / 2]
        points_v += [0.0, VDD, VDD, 0.0]
    return np.interp(GRID, points_t + [GRID[-1]], points_v + [0.0])


def step(at, rising=True):
    level = np.clip((GRID - at) / EDGE + 0.5, 0.0, 1.0) * VDD
    return level if rising else VDD - level


def loop_record(late_2=3e-12, sign_high=True):
    """A record of the loop bench's probes: f2 late by late_2, PFD 2 pulsing up that much longer."""
    rises_2, rises_1 = np.arange(3.2e-9, 58e-9, T), np.arange(0.7e-9, 58e-9, T)
    data = {"time": GRID, "v(mon_rst)": step(8.2e-9, False), "v(mon_strobe)": step(48.2e-9),
            "v(r2)": pulses(rises_2, T / 2), "v(f2)": pulses(rises_2 + late_2, T / 2),
            "v(r1)": pulses(rises_1, T / 2), "v(f1)": pulses(rises_1, T / 2),
            "v(xloop.up2)": pulses(rises_2, 340e-12 + late_2), "v(xloop.dn2)": pulses(rises_2 + late_2, 340e-12),
            "v(xloop.up1)": pulses(rises_1, 340e-12), "v(xloop.dn1)": pulses(rises_1, 340e-12),
            "v(vmon)": 0.5 + 0.2e-3 * GRID / 1e-9, "v(xloop.mon_vmb)": np.full_like(GRID, 0.5),
            "v(mon_sign)": step(49e-9) if sign_high else np.zeros_like(GRID)}
    return data


def test_loop_probes_read_by_name():
    result = monitor.read_case(loop_record(), VDD, "v(xloop.mon_vmb)", 2, 4, sign="v(mon_sign)", pfd="xloop.")
    assert result["skew_ps"] == pytest.approx(3.0, abs=0.05)
    assert result["pulse_skew_ps"] == pytest.approx(3.0, abs=0.05)
    assert result["sign"] == 1 and result["right_sign"] == 1
    assert result["vdiff_mv"] > 0
    low = monitor.read_case(loop_record(sign_high=False), VDD, "v(xloop.mon_vmb)", 2, 4, sign="v(mon_sign)",
                            pfd="xloop.")
    assert low["sign"] == 0 and low["right_sign"] == 0


def test_loop_probes_missing_one_fail():
    data = loop_record()
    del data["v(xloop.dn1)"]
    with pytest.raises(ValueError, match="dn1"):
        monitor.read_case(data, VDD, "v(xloop.mon_vmb)", 2, 4, sign="v(mon_sign)", pfd="xloop.")


# LISTED MISSES
def test_listed_misses_under_their_own_prefix(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text(f"logic_miss_two_timeouts   false lock\n{MISS}sign_minus_tt   wrong sign\n")
    assert logic.listed_misses(pending, MISS) == {"sign_minus_tt": "wrong sign"}
    assert logic.listed_misses(pending) == {"two_timeouts": "false lock"}


# THE LOOP AT TT, SS AND FF, cp4 extracted from its layout
CHECKS = [(check, case, corner) for corner in monitor_loop.CORNERS for case in ("plus", "minus")
          for check in ("sign", "size")]


def listed(check, case, corner):
    name = f"{check}_{case}_{corner}"
    reason = logic.listed_misses(ROOT / "signoff" / "pending", MISS).get(name)
    marks = [pytest.mark.xfail(reason=reason, strict=True)] if reason else []
    return pytest.param(check, case, corner, id=name, marks=marks)


@pytest.fixture(scope="session")
def loop_runs():
    folder = ROOT / "build" / "work" / "monitor_loop"
    with ThreadPoolExecutor(max_workers=len(monitor_loop.CORNERS)) as pool:
        futures = {corner: pool.submit(monitor_loop.run_corner, corner, folder / corner)
                   for corner in monitor_loop.CORNERS}
        return {corner: future.result() for corner, future in futures.items()}


def test_listed_misses_name_checks():
    names = {f"{check}_{case}_{corner}" for check, case, corner in CHECKS}
    unknown = set(logic.listed_misses(ROOT / "signoff" / "pending", MISS)) - names
    assert not unknown, f"signoff/pending lists misses of no such check: {sorted(unknown)}"


@pytest.mark.parametrize("check, case, corner", [listed(*one) for one in CHECKS])
def test_monitor_in_the_loop(loop_runs, check, case, corner):
    result = loop_runs[corner][case]
    if check == "sign":
        assert result["right_sign"], (f"sign {result['sign']} for {result['skew_ps']:.2f} ps at {corner}, "
                                      f"static error {result['static_error_ps']:.1f} ps")
    else:
        assert result["size_within"], (f"size {result['size_ps']:.2f} ps for {result['skew_ps']:.2f} ps at {corner} "
                                       f"({result['size_error_pct']:.0f} %), one LSB reads "
                                       f"{loop_runs[corner]['lsb_gain_mv_per_ps']:.3f} mV/ps")
