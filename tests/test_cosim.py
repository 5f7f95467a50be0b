"""The RTL's PFD release through d_cosim, on ideal test taps (a bench test, not the IP)."""
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import rtl_release  # noqa: E402
from model.coldlock import PACKAGE  # noqa: E402
from spicerun import read_wrdata  # noqa: E402

T = 10e-9
VDD = 1.8
FIRST_REF = 2e-9
TAP_DELAY = 0.3e-9
STOP = 130e-9

needs_tools = pytest.mark.skipif(shutil.which("ngspice") is None or shutil.which("iverilog") is None,
                                 reason="ngspice or iverilog not installed")


def _pulse(name, node, delay):
    return f"v_{name} {node} 0 pulse(0 {VDD} {delay % T:.6e} 20p 20p {T / 2 - 20e-12:.6e} {T:.6e})"


def _deck(lateness, late_from, judge_from):
    """Reference from FIRST_REF, master taps k quarter periods and TAP_DELAY on, feedback
    `lateness` behind the reference and its slave taps k quarter periods behind it."""
    nodes = {name: name for name in rtl_release.INPUTS}
    lines = [f".param vdd={VDD}",
             _pulse("ref", "ref", FIRST_REF),
             _pulse("fb", "fb", FIRST_REF + lateness),
             *[_pulse(f"r{k}", f"r{k}", FIRST_REF + k * T / 4 + TAP_DELAY) for k in range(1, 5)],
             *[_pulse(f"f{k}", f"f{k}", FIRST_REF + lateness + k * T / 4 + TAP_DELAY) for k in range(1, 5)],
             f"v_late late 0 pwl(0 0 {late_from:.6e} 0 {late_from + 50e-12:.6e} {VDD})",
             *rtl_release.release_lines(nodes, judge_from),
             *[f"c_pfd_rst{k} pfd_rst{k} 0 5f" for k in range(1, 5)],
             "c_pump_en pump_en 0 5f",
             f".tran 1p {STOP:.4e} 0 20p",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=9", "run",
             f"wrdata release.txt {' '.join(rtl_release.PROBES)} " + " ".join(f"v(r{k})" for k in range(1, 5)),
             "quit", ".endc", ".end"]
    return "* release test\n" + "\n".join(lines) + "\n"


def _run(folder, lateness, late_from=1.0, judge_from=85.5e-9):
    rtl_release.compile_release(folder)
    (folder / "release.sp").write_text(_deck(lateness, late_from, judge_from))
    proc = subprocess.run(["ngspice", "-b", "release.sp"], cwd=folder, capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout[-2000:] + proc.stderr[-2000:]
    return read_wrdata(folder / "release.txt")


def _rising(data, probe):
    t, v = data["time"], data[probe]
    above = v > VDD / 2
    return t[1:][~above[:-1] & above[1:]]


@needs_tools
@pytest.mark.parametrize("lateness, offset", [(1.25e-9, 2), (3.75e-9, 3), (6.25e-9, 1), (8.75e-9, 2)])
def test_each_pfd_leaves_reset_offset_quarters_after_its_tap(tmp_path, lateness, offset):
    data = _run(tmp_path, lateness)
    releases = rtl_release.read_releases(data, VDD)
    assert rtl_release.release_state(data, VDD) == (offset, 0)
    for k, release in enumerate(releases, start=1):
        r = _rising(data, f"v(r{k})")
        gap = release - r[r < release][-1]
        assert gap == pytest.approx(offset * T / 4, abs=60e-12), f"PFD {k}"
    # the hold count, then the chain: the first compare comes at the edge planned from the package
    r_edges = [_rising(data, f"v(r{k})") for k in range(1, 5)]
    ref_edges = _rising(data, "v(r1)") - T / 4 - TAP_DELAY
    planned = FIRST_REF + rtl_release.compare_edge() * T
    assert rtl_release.first_compare(releases, ref_edges, r_edges) == pytest.approx(planned, abs=0.1e-9)


@needs_tools
def test_late_held_high_shows_in_the_output(tmp_path):
    data = _run(tmp_path, 1.25e-9, late_from=95.5e-9)
    assert rtl_release.release_state(data, VDD) == (2, 1)
    seen = _rising(data, "v(late_seen)")
    # late flop at the edge after late rises, late_seen one edge on
    assert seen[0] == pytest.approx(FIRST_REF + 11 * T, abs=0.1e-9)


@needs_tools
def test_late_before_the_judged_window_is_not_seen(tmp_path):
    data = _run(tmp_path, 1.25e-9, late_from=95.5e-9, judge_from=1.0)
    assert rtl_release.release_state(data, VDD) == (2, 0)


@needs_tools
@pytest.mark.parametrize("lateness", [1.25e-9, 6.25e-9])
def test_pump_enabled_at_release_pfds_edge_and_off_before(tmp_path, lateness):
    data = _run(tmp_path, lateness)
    # seq raises pump_en with release_pfd, at the reference edge before the first compare
    edge = FIRST_REF + (rtl_release.compare_edge() - 1) * T
    pump_on = rtl_release.read_pump_on(data, VDD)
    assert pump_on == pytest.approx(edge, abs=60e-12)
    assert _rising(data, "v(release_pfd)")[0] == pytest.approx(pump_on, abs=60e-12)
    before = data["time"] < edge - 0.1e-9
    assert np.max(data["v(pump_en)"][before]) < 0.05 * VDD
    assert np.min(data["v(pump_en)"][data["time"] > edge + 0.5e-9]) > 0.95 * VDD
    assert pump_on < rtl_release.read_releases(data, VDD).min()


def test_missing_source_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(rtl_release, "WRAPPER", tmp_path / "absent.sv")
    with pytest.raises(FileNotFoundError):
        rtl_release.compile_release(tmp_path)


@needs_tools
def test_compile_error_fails(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module loop_release(input logic [12:0] in, output logic [7:0] out)\n")
    monkeypatch.setattr(rtl_release, "WRAPPER", broken)
    with pytest.raises(RuntimeError):
        rtl_release.compile_release(tmp_path)


def test_missing_iverilog_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(rtl_release.shutil, "which", lambda name: None)
    with pytest.raises(RuntimeError):
        rtl_release.compile_release(tmp_path)


def test_hold_count_from_the_package(tmp_path):
    package = tmp_path / "pkg.sv"
    text = PACKAGE.read_text()
    package.write_text(re.sub(r"RELEASE_CYCLES\s*=\s*\d+", "RELEASE_CYCLES = 5", text))
    assert rtl_release.hold_cycles(package) == 7
    package.write_text(re.sub(r"localparam int RELEASE_CYCLES[^;]*;", "", text))
    with pytest.raises(KeyError):
        rtl_release.hold_cycles(package)


def _resets(times_by_pfd, t_end=60e-9):
    t = np.linspace(0, t_end, 6001)
    data = {"time": t}
    for k in range(1, 5):
        data[f"v(pfd_rst{k})"] = np.where(t < times_by_pfd[k - 1], VDD, 0.0)
    return data


def test_releases_read_from_the_reset_waveforms():
    times = [20.05e-9, 22.55e-9, 25.05e-9, 27.55e-9]
    assert rtl_release.read_releases(_resets(times), VDD) == pytest.approx(times, abs=15e-12)


def test_a_reset_that_never_falls_fails():
    with pytest.raises(RuntimeError):
        rtl_release.read_releases(_resets([20e-9, 22e-9, 25e-9, 1.0]), VDD)


def test_a_reset_low_from_the_start_fails():
    data = _resets([20e-9, 22e-9, 25e-9, 27e-9])
    data["v(pfd_rst2)"] = np.zeros_like(data["time"])
    with pytest.raises(ValueError):
        rtl_release.read_releases(data, VDD)


def test_a_missing_reset_probe_fails():
    data = _resets([20e-9, 22e-9, 25e-9, 27e-9])
    del data["v(pfd_rst3)"]
    with pytest.raises(KeyError):
        rtl_release.read_releases(data, VDD)


def test_release_state_refuses_a_level_between():
    data = {"v(offset1)": np.array([VDD]), "v(offset0)": np.array([0.0]), "v(late_seen)": np.array([0.9])}
    with pytest.raises(ValueError):
        rtl_release.release_state(data, VDD)


def _pump(on, t_end=60e-9, start=0.0):
    t = np.linspace(0, t_end, 6001)
    return {"time": t, "v(pump_en)": np.where(t < on, start, VDD)}


def test_pump_on_read_from_the_waveform():
    assert rtl_release.read_pump_on(_pump(21.5e-9), VDD) == pytest.approx(21.5e-9, abs=15e-12)
    assert rtl_release.read_pump_on(_pump(41.5e-9), VDD) == pytest.approx(41.5e-9, abs=15e-12)


def test_a_pump_never_enabled_fails():
    with pytest.raises(RuntimeError):
        rtl_release.read_pump_on(_pump(1.0), VDD)


def test_a_pump_on_from_the_start_fails():
    with pytest.raises(ValueError):
        rtl_release.read_pump_on(_pump(20e-9, start=VDD), VDD)


def test_a_garbled_or_missing_pump_en_fails():
    data = _pump(20e-9)
    data["v(pump_en)"][100] = np.nan
    with pytest.raises(ValueError):
        rtl_release.read_pump_on(data, VDD)
    with pytest.raises(KeyError):
        rtl_release.read_pump_on({"time": data["time"]}, VDD)


def _taps(first_ref=2e-9, delay=0.3e-9, count=8):
    ref = first_ref + T * np.arange(count)
    return ref, [ref + k * T / 4 + delay for k in range(1, 5)]


def test_first_compare_is_the_first_whole_cycle():
    ref, taps = _taps()
    # PFD 4 released after r4 of edge 4 first compares at edge 5, and before it at edge 4
    releases = [ref[3] + 6e-9, ref[3] + 8e-9, ref[3] + 9e-9, ref[3] + 21e-9]
    assert rtl_release.first_compare(releases, ref, taps) == pytest.approx(ref[5])
    releases = [ref[3] + 6e-9, ref[3] + 8e-9, ref[3] + 9e-9, ref[3] + 13.5e-9]
    assert rtl_release.first_compare(releases, ref, taps) == pytest.approx(ref[4])


def test_first_compare_needs_a_tap_edge_after_each_release():
    ref, taps = _taps(count=4)
    with pytest.raises(RuntimeError):
        rtl_release.first_compare([1e-9, 2e-9, 3e-9, 1.0], ref, taps)
