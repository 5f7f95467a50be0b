import re
from pathlib import Path

import numpy as np
import pytest

import monitor_gain

SKEWS = np.array([-20.0, -5.0, 5.0, 20.0])
CELLS = """\
.subckt bias vdd vss en vsearch ib_cp ib_vco ib_cml ib_pb
.ends bias
.subckt pfd vdd vss ref fb up upb dn dnb rst
.ends pfd
.subckt cp4 vdd vss upb1 upb2 upb3 upb4 dn1 dn2 dn3 dn4 ib en force vsearch out vz
.ends cp4
.subckt monitor vdd vss up1 up2 up3 up4 dn1 dn2 dn3 dn4 sel1 sel0 swap rst strobe sign vmon vmb clk
.ends monitor
"""
EARLIER = CELLS.replace(" vmon vmb clk\n", " vmon\n")


class FakeSim:
    def __init__(self, folder, cells=CELLS):
        self.dir = Path(folder)
        self.netlist = self.dir / "cells.spice"
        self.netlist.write_text(cells)
        self.vdd = 1.8


# GAIN FIT
def test_fit_gain_known_line():
    gain, offset = monitor_gain.fit_gain(SKEWS, 0.48 * (SKEWS + 0.6))
    assert gain == pytest.approx(0.48, rel=1e-9)
    assert offset == pytest.approx(-0.6, rel=1e-9)


def test_fit_gain_follows_a_doubled_slope_in_any_order():
    order = [2, 0, 3, 1]
    gain, offset = monitor_gain.fit_gain(SKEWS[order], 0.96 * SKEWS[order] + 0.5)
    assert gain == pytest.approx(0.96, rel=1e-9) and offset == pytest.approx(-0.5 / 0.96, rel=1e-9)


def test_fit_gain_refuses_a_swapped_sign():
    with pytest.raises(ValueError, match="f2 late"):
        monitor_gain.fit_gain(SKEWS, -0.48 * SKEWS)


@pytest.mark.parametrize("skews, diffs", [
    (SKEWS, 0.48 * SKEWS[:3]),                                # lengths differ
    (SKEWS, np.where(SKEWS > 0, np.nan, 0.48 * SKEWS)),       # NaN
    (SKEWS[1:], 0.48 * SKEWS[1:]),                            # one skew below zero
    (np.array([-5.0, -5.0, 5.0, 20.0]), np.zeros(4)),         # one skew twice on a side
    (SKEWS.reshape(2, 2), 0.48 * SKEWS.reshape(2, 2)),        # not 1-D
])
def test_fit_gain_refuses_a_garbled_input(skews, diffs):
    with pytest.raises(ValueError):
        monitor_gain.fit_gain(skews, diffs)


def test_size_error_either_side():
    assert monitor_gain.size_error(5.0, 2.4 * 1.3, 0.48) == pytest.approx(0.3)
    assert monitor_gain.size_error(-5.0, -2.4 * 0.7, 0.48) == pytest.approx(-0.3)
    assert monitor_gain.size_error(5.0, -2.4, 0.48) == pytest.approx(-2.0)


@pytest.mark.parametrize("skew, diff, gain", [(0.0, 1.0, 0.48), (5.0, 1.0, 0.0), (5.0, np.nan, 0.48)])
def test_size_error_refuses(skew, diff, gain):
    with pytest.raises(ValueError):
        monitor_gain.size_error(skew, diff, gain)


# LOG
def line(index, diff=2.1):
    return (f"monitor_result segment {index} diff_mv {diff} settled_mv 1.9 half_a_mv -4.5 half_b_mv -6.6 sign 1.79 "
            "supply_ua 60.5 reset_supply_ua 61\n")


LOG = "Circuit: monitor\n" + line(0) + line(1, -9.5)


def test_parse_results_reads_every_segment_in_order():
    results = monitor_gain.parse_results(LOG, 2)
    assert [r["diff_mv"] for r in results] == pytest.approx([2.1, -9.5])
    assert results[0]["half_b_mv"] == pytest.approx(-6.6) and results[1]["supply_ua"] == pytest.approx(60.5)


@pytest.mark.parametrize("log", [
    "Circuit: monitor\n",                                               # no result
    LOG + line(2),                                                      # one too many
    "Circuit\n" + line(1) + line(0),                                    # out of order
    LOG.replace(" sign 1.79", "", 1),                                   # a field missing
    LOG.replace("diff_mv 2.1", "diff_mv nan"),                          # not a number
    LOG.replace("diff_mv 2.1", "diff_mv 2.1x"),                         # garbled
])
def test_parse_results_refuses(log):
    with pytest.raises(ValueError):
        monitor_gain.parse_results(log, 2)


# SCHEDULE AND DECK
def test_schedule_on_r3_edges():
    (release, swap, strobe), = monitor_gain.schedule(1, 1)
    assert (release, swap, strobe) == pytest.approx((16e-9, 96e-9, 176e-9))
    times = monitor_gain.schedule(2, 40, 2)
    assert times[0][0] == pytest.approx(406e-9)
    assert times[1][0] == pytest.approx(times[0][2] + 30e-9)
    assert times[1][2] - times[1][0] == pytest.approx(160e-9)


@pytest.mark.parametrize("segments, cycles, between", [(1, 0, 2), (1, 2.5, 2), (0, 40, 2), (2, 40, 0)])
def test_schedule_refuses(segments, cycles, between):
    with pytest.raises(ValueError):
        monitor_gain.schedule(segments, cycles, between)


def test_cycle_skews_change_after_each_strobe():
    times = monitor_gain.schedule(2, 1, 2)
    per_cycle = monitor_gain.cycle_skews([-5e-12, 20e-12], times, 40)
    strobe = times[0][2]
    for cycle, skew in enumerate(per_cycle):
        edge = monitor_gain.FIRST_EDGE + monitor_gain.PERIOD / 4 + cycle * monitor_gain.PERIOD
        assert skew == (-5e-12 if edge < strobe else 20e-12)


def rises(deck, name):
    text = re.search(rf"^v{name} {name}s 0 pwl\((.*)\)$", deck, re.M).group(1).split()
    times, levels = np.array(text[0::2], dtype=float), text[1::2]
    return np.array([times[i] for i in range(1, len(times)) if levels[i] != "0" and levels[i - 1] == "0"]) - \
        monitor_gain.EDGE


def test_deck_moves_only_f2_and_clocks_the_monitor_from_ref(tmp_path):
    deck = monitor_gain.gain_deck(FakeSim(tmp_path), [5e-12, -20e-12], 1)
    times = monitor_gain.schedule(2, 1)
    f2, r2 = rises(deck, "f2"), rises(deck, "r2")
    assert np.unique(np.round((f2 - r2) * 1e12, 6)).tolist() == [-20.0, 5.0]
    assert np.all((f2 - r2)[r2 < times[0][2]] == pytest.approx(5e-12))
    for k in (1, 3, 4):
        assert rises(deck, f"f{k}") == pytest.approx(rises(deck, f"r{k}"), abs=1e-15)
    ref = float(re.search(r"^vref refs 0 pulse\(0 \{vdd\} (\S+)", deck, re.M).group(1))
    assert ref == pytest.approx(rises(deck, "r4")[0] - monitor_gain.CLOCK_LEAD)
    assert ("xmon vdd_mon vss up1 up2 up3 up4 dn1 dn2 dn3 dn4 sel1 sel0 swap rst strobe sign vmon vmb ref monitor"
            in deck)
    assert deck.count("find v(vmb) at=") == 6 and "rf2 f2s f2 200" in deck
    assert "echo monitor_result segment 1 " in deck


def changes(deck, name, rising):
    """Times at which a control's PWL leaves its old level."""
    text = re.search(rf"^v{name} {name}s 0 pwl\((.*)\)$", deck, re.M).group(1).split()
    times, low = np.array(text[0::2], dtype=float), [level == "0" for level in text[1::2]]
    return np.array([times[i - 1] for i in range(1, len(times)) if low[i - 1] == rising and low[i] != rising])


@pytest.mark.parametrize("delay", [0.0, 0.3e-9, 0.45e-9])
def test_deck_moves_the_controls_behind_r3(tmp_path, delay):
    deck = monitor_gain.gain_deck(FakeSim(tmp_path), [5e-12, -20e-12], 1, control_delay=delay)
    r3 = rises(deck, "r3")
    for (release, swap, strobe), rst_fall, swap_rise, strobe_rise in zip(
            monitor_gain.schedule(2, 1), changes(deck, "rst", False), changes(deck, "swap", True),
            changes(deck, "stb", True)):
        for edge, control in ((release, rst_fall), (swap, swap_rise), (strobe, strobe_rise)):
            assert np.min(np.abs(r3 - edge)) < 1e-15
            assert control - edge == pytest.approx(delay, abs=1e-15)


@pytest.mark.parametrize("delay", [-0.1e-9, 2.5e-9, np.nan])
def test_deck_refuses_a_control_delay_off_the_quarter(tmp_path, delay):
    with pytest.raises(ValueError):
        monitor_gain.gain_deck(FakeSim(tmp_path), [5e-12], 1, control_delay=delay)


def test_deck_of_the_earlier_monitor_reads_vmb_inside(tmp_path):
    deck = monitor_gain.gain_deck(FakeSim(tmp_path, EARLIER), [-5e-12], 1)
    assert "xmon vdd_mon vss up1 up2 up3 up4 dn1 dn2 dn3 dn4 sel1 sel0 swap rst strobe sign vmon monitor" in deck
    assert "find v(xmon.vmb) at=" in deck


def test_deck_without_a_monitor_fails(tmp_path):
    with pytest.raises(ValueError):
        monitor_gain.gain_deck(FakeSim(tmp_path, CELLS.replace(".subckt monitor", ".subckt monitor_old")), [0.0], 1)


# A LEAD COMMON TO EVERY PFD
@pytest.mark.parametrize("lead", [10e-12, -4e-12])
def test_deck_lead_moves_every_fb_tap_and_keeps_the_skew(tmp_path, lead):
    deck = monitor_gain.gain_deck(FakeSim(tmp_path), [5e-12, -20e-12], 1, lead=lead)
    plain = monitor_gain.gain_deck(FakeSim(tmp_path), [5e-12, -20e-12], 1)
    for k in (1, 3, 4):
        assert rises(deck, f"f{k}") - rises(deck, f"r{k}") == pytest.approx(lead, abs=1e-15)
    assert rises(deck, "f2") - rises(plain, "f2") == pytest.approx(lead, abs=1e-15)
    for k in range(1, 5):
        assert rises(deck, f"r{k}") == pytest.approx(rises(plain, f"r{k}"), abs=1e-15)


@pytest.mark.parametrize("lead", [np.nan, 1.25e-9, -2e-9])
def test_deck_refuses_a_lead_off_the_eighth(tmp_path, lead):
    with pytest.raises(ValueError):
        monitor_gain.gain_deck(FakeSim(tmp_path), [5e-12], 1, lead=lead)


# cp4 FROM ITS LAYOUT
def cp4_header():
    cells = (monitor_gain.ROOT / "spice" / "cp4.spice").read_text()
    return re.search(r"^\.subckt cp4 .*$", cells, re.M).group(0)


def test_prepare_takes_cp4_from_the_extraction(tmp_path):
    extracted = tmp_path / "cp4.spice"
    extracted.write_text(f"* cp4, extracted by Magic\n{cp4_header()}\nCw0 out vss 1.5e-15\n.ends\n")
    sim = monitor_gain.prepare("tt", None, tmp_path / "run", extracted=extracted)
    text = sim.netlist.read_text()
    assert "Cw0 out vss 1.5e-15" in text and text.count(".subckt cp4 ") == 1
    plain = monitor_gain.prepare("tt", None, tmp_path / "plain").netlist.read_text()
    assert "Cw0 out vss" not in plain and plain.count(".subckt cp4 ") == 1


def test_prepare_without_the_extraction_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="make extract"):
        monitor_gain.prepare("tt", None, tmp_path / "run", extracted=tmp_path / "none.spice")


def test_prepare_refuses_an_extraction_of_other_ports(tmp_path):
    extracted = tmp_path / "cp4.spice"
    extracted.write_text(f"{cp4_header()} extra\nCw0 out vss 1.5e-15\n.ends\n")
    with pytest.raises(ValueError, match="ports"):
        monitor_gain.prepare("tt", None, tmp_path / "run", extracted=extracted)
