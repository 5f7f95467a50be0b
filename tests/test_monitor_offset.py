import random
import re
from pathlib import Path

import pytest

import monitor_offset
from model import coldlock
from spicerun import subckt_ports

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8


def bisect(offset_mv, span_mv=30.0, trials=14, high_when_above=True):
    """Trials of a comparator that turns high above `offset_mv`, taken as the bench's bisection takes them."""
    low, high, found = -span_mv, span_mv, []
    for _ in range(trials):
        mid = 0.5 * (low + high)
        reads_high = (mid > offset_mv) == high_when_above
        found.append((mid, reads_high))
        if reads_high:
            high = mid
        else:
            low = mid
    return found


def log_text(lines):
    return "\n".join(["Circuit: monitor", "Doing analysis at TEMP = 27.000000", *lines, "ngspice-45 done"])


# THRESHOLD
def test_threshold_finds_a_known_offset():
    middle, gap = monitor_offset.threshold(bisect(0.37))
    assert middle == pytest.approx(0.37, abs=gap)
    assert gap < 0.01


def test_threshold_finds_a_negative_offset():
    middle, gap = monitor_offset.threshold(bisect(-2.4))
    assert middle == pytest.approx(-2.4, abs=gap) and gap < 0.01


def test_threshold_does_not_depend_on_the_order_of_the_trials():
    trials = bisect(1.25)
    shuffled = trials[:]
    random.Random(3).shuffle(shuffled)
    assert monitor_offset.threshold(shuffled) == monitor_offset.threshold(trials)
    assert monitor_offset.threshold(trials[::-1]) == monitor_offset.threshold(trials)


def test_threshold_refuses_a_swapped_sign():
    with pytest.raises(ValueError, match="monotone"):
        monitor_offset.threshold([(-1.0, True), (1.0, False)])
    with pytest.raises(ValueError):
        monitor_offset.threshold(bisect(0.5, high_when_above=False))


def test_threshold_needs_both_levels():
    with pytest.raises(ValueError, match="bracket"):
        monitor_offset.threshold([(0.1, True), (0.2, True)])
    with pytest.raises(ValueError, match="bracket"):
        monitor_offset.threshold([(-0.1, False)])
    with pytest.raises(ValueError):
        monitor_offset.threshold([])


# LOG
def test_parse_trials_reads_sides_signs_and_current():
    text = log_text(["trial 1 -4.500000e-01 -1.2e+01 1.79e+00 -5.0e-05",
                     "trial 1 4.500000e-01 1.2e+01 3.0e-03 -5.1e-05",
                     "trial -1 0.0 0.31 1.8 -5.2e-05"])
    sides, current = monitor_offset.parse_trials(text, VDD)
    assert sides == {1: [(-12.0, True), (12.0, False)], -1: [(0.31, True)]}
    assert current == pytest.approx(50e-6)


def test_parse_trials_refuses_a_garbled_line():
    with pytest.raises(ValueError, match="garbled"):
        monitor_offset.parse_trials(log_text(["trial 1 0.1 nonsense 1.8 -5e-05"]), VDD)
    with pytest.raises(ValueError, match="garbled"):
        monitor_offset.parse_trials(log_text(["trial 1 0.1 0.2"]), VDD)


def test_parse_trials_refuses_a_log_without_trials():
    with pytest.raises(ValueError, match="no trial"):
        monitor_offset.parse_trials(log_text([]), VDD)


# FIGURES OF A DRAW
def test_draw_figures_average_the_two_sides():
    figures = monitor_offset.draw_figures({1: bisect(0.30), -1: bisect(0.10)}, 40e-6, VDD)
    assert figures["offset_mv"] == pytest.approx(0.20, abs=0.005)
    assert figures["side_mv"] == pytest.approx(0.20, abs=0.005)
    assert figures["power_uw"] == pytest.approx(72.0)


def test_draw_figures_keep_the_sign_of_the_side_difference():
    figures = monitor_offset.draw_figures({1: bisect(0.10), -1: bisect(0.30)}, 40e-6, VDD)
    assert figures["side_mv"] == pytest.approx(-0.20, abs=0.005)


def test_draw_figures_need_both_sides():
    with pytest.raises(ValueError, match="both latch sides"):
        monitor_offset.draw_figures({1: bisect(0.3)}, 40e-6, VDD)


# SUMMARY
def draw(offset, side=0.0):
    return {"offset_mv": offset, "side_mv": side, "gap_mv": 0.004, "power_uw": 180.0}


def test_summary_of_known_draws():
    totals = monitor_offset.summary({301: draw(0.1), 302: draw(-0.3), 303: draw(0.2)})
    assert totals["offset_mean_mv"] == pytest.approx(0.0)
    assert totals["offset_sigma_mv"] == pytest.approx(0.26457513, rel=1e-6)
    assert totals["offset_worst_mv"] == pytest.approx(-0.3)


def test_summary_worst_in_both_orders():
    assert monitor_offset.summary({1: draw(-0.3), 2: draw(0.2)})["offset_worst_mv"] == pytest.approx(-0.3)
    assert monitor_offset.summary({1: draw(0.2), 2: draw(-0.3)})["offset_worst_mv"] == pytest.approx(-0.3)
    assert monitor_offset.summary({1: draw(0.3), 2: draw(-0.2)})["offset_worst_mv"] == pytest.approx(0.3)
    assert monitor_offset.summary({1: draw(0, 0.05), 2: draw(0, -0.07)})["side_worst_mv"] == pytest.approx(-0.07)


def test_summary_needs_two_draws():
    with pytest.raises(ValueError):
        monitor_offset.summary({301: draw(0.1)})


# SCHEDULE
def test_schedule_follows_the_logic():
    times = monitor_offset.schedule(coldlock.read_package())
    reset = (coldlock.SIGN_WAIT_CYCLES + coldlock.read_package()["TRIM_SETTLE_CYCLES"]) * 10e-9
    assert times["release"] - times["pre_end"] == pytest.approx(reset)
    assert times["strobe"] - times["release"] == pytest.approx(coldlock.read_package()["TRIM_INTEGRATE_CYCLES"] * 10e-9)
    assert times["swap"] - times["release"] == pytest.approx(0.5 * (times["strobe"] - times["release"]))
    assert times["release"] < times["preset"] < times["swap"] < times["sample"] < times["strobe"] < times["read"]


def test_schedule_reads_other_counts():
    counts = coldlock.read_package(CASES / "ribspur_pkg_made_up.sv")
    times = monitor_offset.schedule(counts, reset_cycles=4)
    assert times["release"] - times["pre_end"] == pytest.approx(40e-9)
    assert times["strobe"] - times["release"] == pytest.approx(180e-9)


def test_schedule_refuses_an_odd_integration():
    with pytest.raises(ValueError, match="even"):
        monitor_offset.schedule({"TRIM_SETTLE_CYCLES": 4, "TRIM_INTEGRATE_CYCLES": 15})
    with pytest.raises(KeyError):
        monitor_offset.schedule({"TRIM_SETTLE_CYCLES": 4})


def test_step_points_toggle_from_the_first_level():
    points = monitor_offset.step_points(True, [5e-9, 35e-9])
    assert [value for _, value in points] == ["{vdd}", "{vdd}", "0", "0", "{vdd}"]
    with pytest.raises(ValueError, match="order"):
        monitor_offset.step_points(False, [35e-9, 5e-9])


# DECK AGAINST THE CELLS
def deck_text(monitor=monitor_offset.MONITOR):
    return monitor_offset.deck_body(monitor_offset.schedule(coldlock.read_package()), VDD, monitor)


def earlier_cell(tmp_path, ports):
    text = monitor_offset.MONITOR.read_text()
    path = tmp_path / "monitor.spice"
    path.write_text(text.replace(text.splitlines()[0], ".subckt monitor " + ports, 1))
    return path


def test_deck_wires_every_port_of_the_committed_monitor():
    deck = deck_text()
    ports = subckt_ports(monitor_offset.MONITOR, "monitor")
    line = next(line for line in deck.splitlines() if line.startswith("xmon "))
    nets = dict(zip(ports, line.split()[1:-1]))
    assert len(line.split()) == len(ports) + 2 and line.split()[-1] == "monitor"
    assert nets["clk"] == "ref" and nets["vmb"] == "vmb" and nets["vmon"] == "vmon"
    assert "find v(vmb) at=" in deck and "xmon.vmb" not in deck


def test_deck_clocks_the_monitor_at_100_mhz_through_a_source():
    deck = deck_text()
    source = re.search(r"^vref refs 0 pulse\(0 \{vdd\} (\S+) (\S+) (\S+) (\S+) (\S+)\)$", deck, re.M)
    first, rise, fall, width, period = (float(value) for value in source.groups())
    assert period == pytest.approx(10e-9) and rise == fall == pytest.approx(40e-12)
    assert width + rise == pytest.approx(5e-9)
    assert re.search(r"^rref refs ref 200$", deck, re.M) and re.search(r"^cw_ref ref vss 60f$", deck, re.M)
    times = monitor_offset.schedule(coldlock.read_package())
    for name in ("release", "swap", "strobe"):
        assert (first - times[name]) % period == pytest.approx(1.5e-9, abs=1e-15)


def test_deck_takes_its_tolerance():
    assert re.search(r"^\.option reltol=1e-05$", deck_text(), re.M)
    deck = monitor_offset.deck_body(monitor_offset.schedule(coldlock.read_package()), VDD, reltol=1e-4)
    assert re.search(r"^\.option reltol=0\.0001$", deck, re.M) and deck.count("reltol") == 1


def test_deck_loads_sign_with_the_synchroniser():
    deck = deck_text()
    assert re.search(r"^xsync ref sign vss vss logic logic sync1 sky130_fd_sc_hd__dfxtp_1$", deck, re.M)
    assert ".subckt sky130_fd_sc_hd__dfxtp_1 " in deck and "cw_sign sign vss 30f" in deck
    assert re.search(r"^vlogic logic 0 \{vdd\}$", deck, re.M) and "avg i(vdd) " in deck


def test_deck_of_the_earlier_monitor_reads_vmb_inside(tmp_path):
    deck = deck_text(earlier_cell(tmp_path, "vdd vss up1 up2 up3 up4 dn1 dn2 dn3 dn4 sel1 sel0 swap rst strobe "
                                            "sign vmon"))
    assert "xmon vdd vss up1 up2 up3 up4 dn1 dn2 dn3 dn4 sel1 sel0 swap rst strobe sign vmon monitor" in deck
    assert "find v(xmon.vmb) at=" in deck


def test_deck_with_an_unknown_port_fails(tmp_path):
    with pytest.raises(ValueError, match="trim"):
        deck_text(earlier_cell(tmp_path, "vdd vss up1 up2 up3 up4 dn1 dn2 dn3 dn4 sel1 sel0 swap rst strobe "
                                         "sign vmon vmb clk trim"))
