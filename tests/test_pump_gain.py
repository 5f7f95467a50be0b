import re
from pathlib import Path

import numpy as np
import pytest

import pump_gain

SKEWS = np.array([-20e-12, -5e-12, 0.0, 5e-12, 20e-12])
CELLS = """\
.subckt bias vdd vss en vsearch ib_cp ib_vco ib_cml ib_pb
.ends bias
.subckt pfd vdd vss ref fb up upb dn dnb rst
.ends pfd
.subckt cp4 vdd vss upb1 upb2 upb3 upb4 dn1 dn2 dn3 dn4 ib en force vsearch out
+ vz
.ends cp4
.subckt lksamp vdd vss up1 up2 up3 up4 dn1 dn2 dn3 dn4 r1 r2 r3 r4 late
.ends lksamp
.subckt monitor vdd vss up1 up2 up3 up4 dn1 dn2 dn3 dn4 sel1 sel0 swap rst strobe sign vmon vmb clk
.ends monitor
"""


class FakeSim:
    """Stands in for spicerun.Sim: each run writes what `answer` returns into the run folder."""

    def __init__(self, folder, answer=None, cells=CELLS):
        self.dir = Path(folder)
        self.netlist = self.dir / "cells.spice"
        self.netlist.write_text(cells)
        self.answer = answer
        self.vdd = 1.8
        self.decks = {}

    def path(self, name):
        return self.dir / name

    def run(self, name, title, body, top=False):
        self.decks[name] = body
        if self.answer:
            self.answer(self, body)
        return ""


# GAIN FIT
def test_fit_gain_known_line():
    gain, at_zero = pump_gain.fit_gain(SKEWS, 1e-3 * SKEWS - 2e-15)
    assert gain == pytest.approx(1e-3, rel=1e-9)
    assert at_zero == pytest.approx(-2e-15, rel=1e-9)


def test_fit_gain_follows_a_doubled_current():
    assert pump_gain.fit_gain(SKEWS, 2e-3 * SKEWS)[0] == pytest.approx(2e-3, rel=1e-9)


def test_fit_gain_reads_the_order_of_the_pairs():
    order = [3, 0, 4, 2, 1]
    gain, at_zero = pump_gain.fit_gain(SKEWS[order], 0.8e-3 * SKEWS[order] + 5e-15)
    assert gain == pytest.approx(0.8e-3, rel=1e-9) and at_zero == pytest.approx(5e-15, rel=1e-9)


def test_fit_gain_refuses_a_late_feedback_that_pumps_down():
    with pytest.raises(ValueError, match="late"):
        pump_gain.fit_gain(SKEWS, -1e-3 * SKEWS)


@pytest.mark.parametrize("skews, charges", [
    (SKEWS, 1e-3 * SKEWS[:4]),                                        # lengths differ
    (SKEWS, np.where(SKEWS == 0, np.nan, 1e-3 * SKEWS)),              # NaN
    (SKEWS[1:], 1e-3 * SKEWS[1:]),                                    # one skew below zero
    (SKEWS[SKEWS != 0], 1e-3 * SKEWS[SKEWS != 0]),                    # no zero
    (np.array([-5e-12, -5e-12, 0.0, 5e-12, 20e-12]), np.zeros(5)),    # one skew twice on a side
    (SKEWS.reshape(1, 5), 1e-3 * SKEWS.reshape(1, 5)),                # not 1-D
])
def test_fit_gain_refuses_a_garbled_input(skews, charges):
    with pytest.raises(ValueError):
        pump_gain.fit_gain(skews, charges)


def test_side_gains_either_way():
    charges = np.where(SKEWS > 0, 1.2e-3, 0.8e-3) * SKEWS
    assert pump_gain.side_gains(SKEWS, charges) == pytest.approx((0.8e-3, 1.2e-3))
    charges = np.where(SKEWS > 0, 0.8e-3, 1.2e-3) * SKEWS
    assert pump_gain.side_gains(SKEWS, charges) == pytest.approx((1.2e-3, 0.8e-3))


# CHARGE OVER WINDOWS
def test_window_charges_of_a_known_current():
    # 1 mA, then 2 mA from a 0.1 ns ramp at 10 ns
    t = np.array([0.0, 9.95e-9, 10.05e-9, 30e-9])
    current = np.array([1e-3, 1e-3, 2e-3, 2e-3])
    windows = [(0.0, 0.0, 9.9e-9), (5e-12, 10.1e-9, 20.1e-9), (-5e-12, 5e-9, 15e-9)]
    charges = pump_gain.window_charges(t, current, windows)
    assert [skew for skew, _ in charges] == [0.0, 5e-12, -5e-12]
    assert [q for _, q in charges] == pytest.approx([9.9e-12, 20e-12, 15e-12], rel=1e-9)


def test_window_charges_of_a_ramp_between_samples():
    t = np.array([0.0, 3e-9, 7e-9, 10e-9])
    charges = pump_gain.window_charges(t, 1e5 * t, [(0.0, 1e-9, 9e-9)])
    assert charges[0][1] == pytest.approx(0.5 * 1e5 * (9e-9 ** 2 - 1e-9 ** 2), rel=1e-9)


@pytest.mark.parametrize("t, current, windows", [
    (np.linspace(0, 10e-9, 11), np.ones(11), [(0.0, 5e-9, 15e-9)]),                 # past the run
    (np.linspace(0, 10e-9, 11), np.ones(10), [(0.0, 0.0, 5e-9)]),                   # lengths differ
    (np.linspace(0, 10e-9, 11)[::-1], np.ones(11), [(0.0, 0.0, 5e-9)]),             # time falls
    (np.linspace(0, 10e-9, 11), np.full(11, np.nan), [(0.0, 0.0, 5e-9)]),           # NaN
    (np.linspace(0, 10e-9, 11), np.ones(11), [(0.0, 5e-9, 5e-9)]),                  # empty window
])
def test_window_charges_refuse(t, current, windows):
    with pytest.raises(ValueError):
        pump_gain.window_charges(t, current, windows)


# SCHEDULE AND SOURCES
def test_schedule_windows_sit_on_cycles_of_their_skew():
    cycles, windows = pump_gain.schedule((-5e-12, 20e-12), warmup=3, settle=1, measure=2)
    assert cycles == [0.0, 0.0, 0.0, -5e-12, -5e-12, -5e-12, 20e-12, 20e-12, 20e-12]
    assert [skew for skew, _, _ in windows] == [-5e-12, -5e-12, 20e-12, 20e-12]
    for skew, start, end in windows:
        assert end - start == pytest.approx(pump_gain.PERIOD)
        assert cycles[int(start // pump_gain.PERIOD)] == skew


def test_default_order_cancels_a_linear_drift():
    skews = np.array(pump_gain.SKEWS)
    assert np.sum(skews * np.arange(skews.size)) == pytest.approx(0, abs=1e-24)
    # a drift of 1 fC a measured skew leaves the slope alone
    cycles, windows = pump_gain.schedule()
    drift = np.array([start for _, start, _ in windows]) / pump_gain.PERIOD * 1e-15
    gain, _ = pump_gain.fit_gain(skews, 1e-3 * skews + drift)
    assert gain == pytest.approx(1e-3, rel=1e-9)


def pwl_times(deck, name):
    line = next(line for line in deck.splitlines() if line.startswith(f"v{name} "))
    values = [float(x) for x in re.search(r"pwl\((.*)\)", line).group(1).split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    rises = times[1:][(levels[1:] > 0.9) & (levels[:-1] < 0.9)]
    return rises - pump_gain.EDGE


def test_slave_taps_lag_by_the_skew_of_their_cycle(tmp_path):
    cycles = [0.0, 20e-12, -5e-12] + [0.0] * 20 + [2.5e-12, -1.25e-12]
    deck = pump_gain.gain_deck(FakeSim(tmp_path), 0.95, cycles, 250.6e-9, "out.txt")
    for k in range(1, 5):
        first = pump_gain.FIRST_EDGE + (k - 1) * pump_gain.PERIOD / 4
        r, f = pwl_times(deck, f"r{k}"), pwl_times(deck, f"f{k}")
        assert r == pytest.approx(first + pump_gain.PERIOD * np.arange(len(cycles)), abs=1e-15)
        assert f - r == pytest.approx(cycles, abs=1e-15)
    assert f"rf1 f1s f1 {pump_gain.SOURCE_OHMS}" in deck


# DECK
def test_instance_by_port_names_gives_a_new_port_its_own_node(tmp_path):
    sim = FakeSim(tmp_path)
    line = pump_gain.instance("cp", "cp4", sim.netlist, {"out": "out", "ib": "ibcp"})
    words = line.split()
    assert words[0] == "xcp" and words[-1] == "cp4" and len(words) == 2 + 16
    assert words[1 + 10] == "ibcp" and words[1 + 14] == "out" and words[1 + 15] == "cp_vz"


def test_instance_refuses_a_port_the_cell_lacks(tmp_path):
    with pytest.raises(ValueError, match="iout"):
        pump_gain.instance("cp", "cp4", FakeSim(tmp_path).netlist, {"iout": "out"})


def test_deck_holds_out_at_the_lock_point_and_loads_every_pfd_output(tmp_path):
    deck = pump_gain.gain_deck(FakeSim(tmp_path), 0.9531, [0.0], 10.6e-9, "out.txt")
    assert "vout out 0 dc 0.953100" in deck
    assert "xcp vdd vss upb1 upb2 upb3 upb4 dn1 dn2 dn3 dn4 ibcp vdd vss vsearch out cp_vz cp4" in deck
    assert "xbias vdd vss vdd vsearch ibcp" in deck and "iib" not in deck
    assert "xlk vdd vss up1 up2 up3 up4 dn1 dn2 dn3 dn4 r1 r2 r3 r4 lk_late lksamp" in deck
    assert "xmon vdd vss up1 up2 up3 up4 dn1 dn2 dn3 dn4 vss vss vss vdd vss mon_sign mon_vmon mon_vmb vss monitor" in deck
    for net in ("r1", "f4", "upb2", "dn3", "up4"):
        assert re.search(rf"^cw_{net} {net} vss \d+f$", deck, re.MULTILINE), net


def test_deck_without_a_bias_block_fails(tmp_path):
    cells = CELLS.replace(".subckt bias ", ".subckt bias_old ")
    with pytest.raises(RuntimeError, match="bias"):
        pump_gain.gain_deck(FakeSim(tmp_path, cells=cells), 0.95, [0.0], 10.6e-9, "out.txt")


def test_wire_loads_missing_net_fails(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text("cw_r1 r1 vss 12f\n")
    with pytest.raises(ValueError, match="r2"):
        pump_gain.wire_loads(top, ("r1", "r2"))


# WHOLE MEASUREMENT
def answer_with(gain, offset):
    """Writes a current that puts gain * skew + offset into each cycle, as its deck's taps set it."""
    def answer(sim, body):
        cycles, _ = pump_gain.schedule()
        t = np.linspace(0, len(cycles) * pump_gain.PERIOD + pump_gain.WINDOW_START + 0.1e-9, 20001)
        index = np.clip(((t - pump_gain.WINDOW_START) // pump_gain.PERIOD).astype(int), 0, len(cycles) - 1)
        current = (gain * np.array(cycles)[index] + offset) / pump_gain.PERIOD
        with open(sim.path("pump_gain.txt"), "w") as handle:
            handle.write("time i(vout)\n")
            np.savetxt(handle, np.column_stack([t, current]))
    return answer


def test_measure_gain_of_a_known_pump(tmp_path):
    result = pump_gain.measure_gain(FakeSim(tmp_path, answer_with(0.9e-3, -4e-15)), 0.95)
    assert result["gain"] == pytest.approx(0.9e-3, rel=1e-2)
    assert result["offset"] == pytest.approx(-4e-15, rel=1e-2)
    assert len(result["charges"]) == len(pump_gain.SKEWS)


def test_measure_gain_runs_eight_cycles_of_warm_up_and_two_a_skew(tmp_path):
    sim = FakeSim(tmp_path, answer_with(0.9e-3, -4e-15))
    pump_gain.measure_gain(sim, 0.95)
    stop = float(re.search(r"^tran 2p (\S+) 0 ", sim.decks["pump_gain"], re.MULTILINE).group(1))
    assert stop == pytest.approx(180.6e-9, abs=1e-15)
    _, windows = pump_gain.schedule()
    assert windows[0][1] == pytest.approx(9 * pump_gain.PERIOD + pump_gain.WINDOW_START)


def test_measure_gain_without_output_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        pump_gain.measure_gain(FakeSim(tmp_path), 0.95)


def test_measure_gain_of_a_short_run_fails(tmp_path):
    def short(sim, body):
        sim.path("pump_gain.txt").write_text("time i(vout)\n0 0\n1e-9 0\n")

    with pytest.raises(ValueError, match="outside the run"):
        pump_gain.measure_gain(FakeSim(tmp_path, short), 0.95)
