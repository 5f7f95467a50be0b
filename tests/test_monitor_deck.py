import re
from pathlib import Path

import numpy as np
import pytest

import monitor
import monitor_draws

VDD = 1.8
T = 10e-9
EDGE = 40e-12
GRID = np.arange(0.0, 60e-9, 1e-12)
SPICE = Path(__file__).resolve().parent.parent / "spice"


def pulses(rises, width, t=GRID, vdd=VDD):
    """Pulses of `width` (s) from each rise (s), 40 ps ramps, on the time grid."""
    points_t, points_v = [0.0], [0.0]
    for rise in rises:
        points_t += [rise - EDGE / 2, rise + EDGE / 2, rise + width - EDGE / 2, rise + width + EDGE / 2]
        points_v += [0.0, vdd, vdd, 0.0]
    return np.interp(t, points_t + [t[-1]], points_v + [0.0])


def clock(first, delay=0.0, t=GRID):
    return pulses(np.arange(first + delay, t[-1] - T / 2, T), T / 2, t)


def step(at, rising=True, t=GRID):
    level = np.clip((t - at) / EDGE + 0.5, 0.0, 1.0) * VDD
    return level if rising else VDD - level


# INTEGRATION WINDOW
def test_window_from_rst_fall_to_strobe_rise():
    start, stop = monitor.integration_window(GRID, step(8.2e-9, False), step(48.2e-9), VDD, 4)
    assert start == pytest.approx(8.2e-9, abs=1e-13) and stop == pytest.approx(48.2e-9, abs=1e-13)


def test_window_of_the_wrong_length_fails():
    with pytest.raises(ValueError, match="periods"):
        monitor.integration_window(GRID, step(8.2e-9, False), step(48.2e-9), VDD, 8)


def test_window_without_a_strobe_fails():
    with pytest.raises(ValueError, match="strobe"):
        monitor.integration_window(GRID, step(8.2e-9, False), np.zeros_like(GRID), VDD, 4)


# SKEW FROM THE TAPS
def taps(late_k, late_j):
    """r_k, f_k, r_j, f_j with phase j a quarter period ahead of phase k."""
    return [clock(3.2e-9), clock(3.2e-9, late_k), clock(0.7e-9), clock(0.7e-9, late_j)]


def test_pair_skew_known_answer():
    skew = monitor.pair_skew(GRID, taps(3e-12, -2e-12), VDD, 5e-9, 55e-9)
    assert skew == pytest.approx(5e-12, abs=0.05e-12)


def test_pair_skew_both_orders():
    ahead = monitor.pair_skew(GRID, taps(-2e-12, 3e-12), VDD, 5e-9, 55e-9)
    assert ahead == pytest.approx(-5e-12, abs=0.05e-12)
    assert monitor.pair_skew(GRID, taps(8e-12, 0.0), VDD, 5e-9, 55e-9) == pytest.approx(8e-12, abs=0.05e-12)


def test_pair_skew_without_slave_edges_fails():
    r_k, _, r_j, f_j = taps(0.0, 0.0)
    with pytest.raises(ValueError):
        monitor.pair_skew(GRID, [r_k, np.zeros_like(GRID), r_j, f_j], VDD, 5e-9, 55e-9)


def test_pair_skew_with_a_garbled_tap_fails():
    bad = taps(0.0, 0.0)
    bad[1][100] = np.nan
    with pytest.raises(ValueError):
        monitor.pair_skew(GRID, bad, VDD, 5e-9, 55e-9)


# SLAVE SIDE'S LEAD
def test_slave_lead_known_answer():
    taps = [(clock(0.7e-9), clock(0.7e-9, -30e-12)), (clock(3.2e-9), clock(3.2e-9, -40e-12))]
    assert monitor.slave_lead(GRID, taps, VDD, 5e-9, 55e-9) == pytest.approx(-35e-12, abs=0.1e-12)


def test_slave_lead_both_signs():
    late = [(clock(0.7e-9), clock(0.7e-9, 20e-12)), (clock(3.2e-9), clock(3.2e-9, 10e-12))]
    early = [(clock(0.7e-9), clock(0.7e-9, -10e-12)), (clock(3.2e-9), clock(3.2e-9, -20e-12))]
    assert monitor.slave_lead(GRID, late, VDD, 5e-9, 55e-9) == pytest.approx(15e-12, abs=0.1e-12)
    assert monitor.slave_lead(GRID, early, VDD, 5e-9, 55e-9) == pytest.approx(-15e-12, abs=0.1e-12)


def test_slave_lead_without_taps_or_slave_edges_fails():
    with pytest.raises(ValueError):
        monitor.slave_lead(GRID, [], VDD, 5e-9, 55e-9)
    with pytest.raises(ValueError):
        monitor.slave_lead(GRID, [(clock(0.7e-9), np.zeros_like(GRID))], VDD, 5e-9, 55e-9)


def test_pulse_skew_known_answer():
    rises_k, rises_j = np.arange(3.2e-9, 50e-9, T), np.arange(0.7e-9, 50e-9, T)
    up_k, dn_k = pulses(rises_k, 345e-12), pulses(rises_k, 340e-12)
    up_j, dn_j = pulses(rises_j, 340e-12), pulses(rises_j, 342e-12)
    skew = monitor.pulse_skew(GRID, [up_k, dn_k, up_j, dn_j], VDD, 0.2e-9, 50.2e-9)
    assert skew == pytest.approx(7e-12, abs=0.05e-12)
    swapped = monitor.pulse_skew(GRID, [up_j, dn_j, up_k, dn_k], VDD, 0.2e-9, 50.2e-9)
    assert swapped == pytest.approx(-7e-12, abs=0.05e-12)


# MONITOR READING
def test_reading_at_the_strobe():
    vmon = 0.5 + 1e-3 * GRID / 1e-9 * 0.1    # 0.1 mV a ns
    vmb = np.full_like(GRID, 0.5)
    strobe = step(40e-9)
    difference, size = monitor.monitor_reading(GRID, vmon, vmb, strobe, VDD, gain=0.5e-3 / 1e-12)
    at = 40e-9 - EDGE / 2 + 0.1 * EDGE
    assert difference == pytest.approx(0.1e-3 * at / 1e-9, rel=1e-4)
    assert size == pytest.approx(difference / 0.5e9, rel=1e-9)
    flipped, _ = monitor.monitor_reading(GRID, vmb, vmon, strobe, VDD, gain=0.5e-3 / 1e-12)
    assert flipped == pytest.approx(-difference, rel=1e-9)


def test_settled_difference_before_the_strobe():
    vmon = np.where(GRID < 30e-9, 0.50, 0.53)
    vmb = np.full_like(GRID, 0.49)
    strobe = step(30.2e-9)
    settled = monitor.settled_difference(GRID, vmon, vmb, strobe, VDD)
    assert settled == pytest.approx(0.01, abs=1e-6)
    assert monitor.settled_difference(GRID, vmb, vmon, strobe, VDD) == pytest.approx(-0.01, abs=1e-6)
    with pytest.raises(ValueError):
        monitor.settled_difference(GRID, vmon, vmb, np.zeros_like(GRID), VDD)
    with pytest.raises(ValueError):
        monitor.settled_difference(GRID, vmon[:-5], vmb, strobe, VDD)


def test_reading_without_a_strobe_fails():
    with pytest.raises(ValueError, match="strobe"):
        monitor.monitor_reading(GRID, np.ones_like(GRID), np.ones_like(GRID), np.zeros_like(GRID), VDD)


def test_reading_with_a_short_vmb_fails():
    with pytest.raises(ValueError):
        monitor.monitor_reading(GRID, np.ones_like(GRID), np.ones(10), step(40e-9), VDD)


def test_sign_levels():
    assert monitor.sign_level(GRID, step(20e-9), VDD, 50e-9) == 1
    assert monitor.sign_level(GRID, step(20e-9), VDD, 10e-9) == 0
    with pytest.raises(ValueError, match="logic level"):
        monitor.sign_level(GRID, np.full_like(GRID, 0.9), VDD, 50e-9)


# JUDGEMENT
def test_judge_both_signs():
    assert monitor.judge(5e-12, 1, 4.5e-12) == (True, pytest.approx(-0.1), True)
    assert monitor.judge(-5e-12, 0, -6e-12) == (True, pytest.approx(0.2), True)
    assert monitor.judge(5e-12, 0, -5e-12)[0] is False
    assert monitor.judge(-5e-12, 1, 5e-12)[0] is False


def test_judge_catches_a_doubled_size():
    right, error, within = monitor.judge(5e-12, 1, 10e-12)
    assert right and error == pytest.approx(1.0) and not within


def test_judge_without_skew_fails():
    with pytest.raises(ValueError):
        monitor.judge(0.0, 1, 1e-12)
    with pytest.raises(ValueError):
        monitor.judge(5e-12, 2, 5e-12)


# SEQUENCE AND INJECTION
def test_trim_events_follow_the_package():
    events = monitor.trim_events(warmup=0)
    assert events == {"rst_fall": 4, "swap_rise": 12, "strobe_rise": 20, "strobe_fall": 21, "integrate": 16}


def test_trim_events_take_the_deck_warm_up():
    assert monitor.trim_events()["rst_fall"] == 4 + monitor.WARMUP_CYCLES


def test_trim_events_hold_reset_for_the_warm_up():
    events = monitor.trim_events(warmup=70)
    assert events == {"rst_fall": 74, "swap_rise": 82, "strobe_rise": 90, "strobe_fall": 91, "integrate": 16}


@pytest.mark.parametrize("warmup", [-1, 2.5])
def test_trim_events_refuse_a_garbled_warm_up(warmup):
    with pytest.raises(ValueError):
        monitor.trim_events(warmup=warmup)


def test_trim_events_of_a_missing_package_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        monitor.trim_events(tmp_path / "none.sv")


def test_injection_loads_the_late_tap():
    plus = monitor.injection(5e-12, 0.0, "tt")
    minus = monitor.injection(-5e-12, 0.0, "tt")
    assert plus["slave"] > plus["master"] == monitor.BASE_LOAD
    assert minus["master"] > minus["slave"] == monitor.BASE_LOAD
    assert plus["slave"] - plus["master"] == pytest.approx(5e-12 / monitor.SKEW_PER_FARAD["tt"])
    assert monitor.injection(5e-12, 7e-12, "tt")["master"] > monitor.BASE_LOAD


def test_trimmed_code_both_ways():
    assert monitor_draws.trimmed_code(31e-12, 15e-12) == 18
    assert monitor_draws.trimmed_code(-31e-12, 15e-12) == 14
    assert monitor_draws.trimmed_code(400e-12, 15e-12) == 31
    assert monitor_draws.trimmed_code(-400e-12, 15e-12) == 0
    with pytest.raises(ValueError):
        monitor_draws.trimmed_code(1e-12, 0.0)


def test_draw_summary_both_orders():
    def case(skew, size, sign):
        verdict = {"size_error_pct": 100 * (size - skew) / skew, "right_sign": int((sign == 1) == (skew > 0)),
                   "size_within": int(abs(size - skew) <= 0.3 * abs(skew))}
        return {"skew_ps": skew, "pulse_skew_ps": skew, "size_ps": size, **verdict,
                **{name.replace("_pct", "") + "_pulses" + ("_pct" if name.endswith("_pct") else ""): value
                   for name, value in verdict.items()}}
    draws = {301: {"plus": case(5.0, 5.5, 1), "minus": case(-5.0, -4.0, 0), "lsb_gain_mv_per_ps": 0.5},
             302: {"plus": case(4.8, -1.0, 0), "minus": case(-5.2, -5.2, 0), "lsb_gain_mv_per_ps": 0.3}}
    figures = monitor_draws.summary(draws)
    assert figures["plus_right_sign_pct"] == 50 and figures["minus_right_sign_pct"] == 100
    assert figures["both_right_sign_pct"] == 50
    assert figures["plus_size_error_worst_pct"] == pytest.approx(100 * (-1.0 - 4.8) / 4.8)
    assert figures["lsb_gain_mean_mv_per_ps"] == pytest.approx(0.4)
    reordered = monitor_draws.summary({301: draws[302], 302: draws[301]})
    assert reordered["plus_size_error_worst_pct"] == figures["plus_size_error_worst_pct"]
    with pytest.raises(ValueError):
        monitor_draws.summary({301: draws[301]})


# SIZE AGAINST ONE TRIM LSB
def test_lsb_gain_known_answer():
    assert monitor.lsb_gain({"vdiff_mv": 7.5}) == pytest.approx(0.5e-3 / 1e-12)
    assert monitor.lsb_gain({"vdiff_mv": 7.5}, step=7.5e-12) == pytest.approx(1e-3 / 1e-12)


@pytest.mark.parametrize("vdiff", [0.0, -7.5, float("nan")])
def test_lsb_read_without_gain_fails(vdiff):
    with pytest.raises(ValueError):
        monitor.lsb_gain({"vdiff_mv": vdiff})


def test_sized_at_the_lsb_gain():
    case = {"vdiff_mv": 2.0, "skew_ps": 5.0, "pulse_skew_ps": 4.0, "sign": 1, "size_ps": 4.17, "size_error_pct": -16.7}
    result = monitor.sized(case, 0.4e-3 / 1e-12)
    assert result["size_ps"] == pytest.approx(5.0)
    assert result["size_error_pct"] == pytest.approx(0.0, abs=1e-9) and result["size_within"] == 1
    assert result["size_error_pulses_pct"] == pytest.approx(25.0) and result["size_within_pulses"] == 1
    assert result["size_design_gain_ps"] == 4.17
    assert monitor.sized(case, 0.2e-3 / 1e-12)["size_within"] == 0
    assert monitor.sized(case, 0.8e-3 / 1e-12)["size_within"] == 0


def test_size_by_lsb_sizes_plus_and_minus():
    def case(vdiff, skew, sign):
        return {"vdiff_mv": vdiff, "skew_ps": skew, "pulse_skew_ps": skew, "sign": sign, "size_ps": 0.0,
                "size_error_pct": 0.0}
    results = monitor.size_by_lsb({"plus": case(2.5, 5.0, 1), "minus": case(-2.0, -5.0, 0),
                                   "lsb": case(7.5, 15.0, 1), "fb_delay_ps": 36.0})
    assert results["lsb_gain_mv_per_ps"] == pytest.approx(0.5)
    assert results["plus"]["size_ps"] == pytest.approx(5.0) and results["minus"]["size_ps"] == pytest.approx(-4.0)
    assert results["fb_delay_ps"] == 36.0
    with pytest.raises(ValueError):
        monitor.size_by_lsb({"plus": case(2.5, 5.0, 1), "minus": case(-2.0, -5.0, 0), "lsb": case(-7.5, 15.0, 1)})


def test_sized_minus_case_keeps_its_sign():
    case = {"vdiff_mv": -2.0, "skew_ps": -5.0, "pulse_skew_ps": -5.0, "sign": 0, "size_ps": -4.0, "size_error_pct": -20.0}
    assert monitor.sized(case, 0.4e-3 / 1e-12)["size_ps"] == pytest.approx(-5.0)


class DeckSim:
    def __init__(self, netlist):
        self.netlist = netlist
        self.vdd = VDD
        self.corner = "tt"


def cells(monitor_line=None):
    text = "".join(path.read_text() + "\n" for path in sorted(SPICE.glob("*.spice"))
                   if path.stem not in ("ribspur_loop", "ribspur_clock", "ribspur_top"))
    if monitor_line:
        text = re.sub(r"^\.subckt monitor .*$", monitor_line, text, flags=re.MULTILINE)
    return text


def test_deck_connects_the_monitor_by_name(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(cells(".subckt monitor vdd vss up1 up2 up3 up4 dn1 dn2 dn3 dn4 sel1 sel0 swap rst strobe "
                             "sign vmon vmb clk"))
    body, vmb = monitor.deck(DeckSim(netlist), {}, monitor.injection(5e-12, 0.0, "tt"), 0, 50e-9, "out.txt")
    assert vmb == "v(vmb)"
    line = next(line for line in body.splitlines() if line.startswith("xmon "))
    assert line.split()[-3:] == ["vmb", "ref", "monitor"]


def test_deck_moves_fb_only(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(cells())
    loads = monitor.injection(5e-12, 0.0, "tt")
    body, _ = monitor.deck(DeckSim(netlist), {}, loads, 0, 50e-9, "out.txt", fb_delay=35e-12)
    first = {line.split()[0]: float(line.split()[5]) for line in body.splitlines() if line.startswith(("vref ", "vfb "))}
    assert first["vfb"] - first["vref"] == pytest.approx(35e-12, abs=1e-15)
    with pytest.raises(ValueError, match="fb delay"):
        monitor.deck(DeckSim(netlist), {}, loads, 0, 50e-9, "out.txt", fb_delay=1e-9)


def test_deck_with_an_unknown_monitor_port_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(cells(".subckt monitor vdd vss up1 up2 up3 up4 dn1 dn2 dn3 dn4 sel1 sel0 swap rst strobe "
                             "sign vmon trim"))
    with pytest.raises(ValueError, match="trim"):
        monitor.deck(DeckSim(netlist), {}, monitor.injection(5e-12, 0.0, "tt"), 0, 50e-9, "out.txt")


# WARM-UP
def control_changes(body, pin):
    """Times (s) at which a monitor control's PWL source starts each change."""
    values = re.search(rf"^v{pin}_d {pin}_src 0 pwl\((.*)\)$", body, re.M).group(1).split()
    return [float(when) for when in values[2::4]]


def test_deck_holds_reset_for_the_warm_up_it_is_given(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(cells())
    loads = monitor.injection(5e-12, 0.0, "tt")
    bodies = {warmup: monitor.deck(DeckSim(netlist), {}, loads, 0, 50e-9, "out.txt", warmup=warmup)[0]
              for warmup in (0, 70, None)}
    for pin in ("mon_rst", "mon_swap", "mon_strobe"):
        early, late = control_changes(bodies[0], pin), control_changes(bodies[70], pin)
        assert np.subtract(late, early) == pytest.approx([70 * T] * len(early), abs=1e-15)
    assert bodies[None] == monitor.deck(DeckSim(netlist), {}, loads, 0, 50e-9, "out.txt",
                                        warmup=monitor.WARMUP_CYCLES)[0]


def test_strobe_time_takes_the_warm_up():
    assert monitor.strobe_time(warmup=70) - monitor.strobe_time(warmup=0) == pytest.approx(70 * T, abs=1e-15)
    assert monitor.strobe_time() == monitor.strobe_time(warmup=monitor.WARMUP_CYCLES)
    assert monitor.strobe_time(monitor.trim_events(warmup=3), warmup=70) == monitor.strobe_time(warmup=3)


class DeckBuilt(Exception):
    pass


class RunSim(DeckSim):
    def __init__(self, folder):
        super().__init__(folder / "cells.spice")
        self.dir = folder

    def path(self, name):
        return self.dir / name


def test_runs_build_their_deck_with_the_warm_up(tmp_path, monkeypatch):
    seen = []

    def built(*args, **keywords):
        seen.append((args[4], keywords.get("warmup")))
        raise DeckBuilt

    monkeypatch.setattr(monitor, "deck", built)
    sim = RunSim(tmp_path)
    with pytest.raises(DeckBuilt):
        monitor.read_taps(sim, "taps", {}, warmup=70)
    with pytest.raises(DeckBuilt):
        monitor.run_case(sim, "plus", {}, monitor.injection(5e-12, 0.0, "tt"), 1, warmup=70)
    with pytest.raises(DeckBuilt):
        monitor.calibrate(sim, "taps", {}, warmup=0)
    assert [warmup for _, warmup in seen] == [70, 70, 0]
    assert seen[1][0] == pytest.approx(monitor.strobe_time(warmup=70) + monitor.SIGN_WAIT)


def test_run_pair_passes_the_warm_up_to_every_run(tmp_path, monkeypatch):
    seen = []

    def taps(sim, name, codes, k=monitor.PAIR, warmup=None):
        seen.append((name, warmup))
        return 0.0, 0.0, -30e-12

    def case(sim, name, codes, loads, expected_sign, fb_delay=0.0, warmup=None):
        seen.append((name, warmup))
        return {"fb_delay": fb_delay}

    monkeypatch.setattr(monitor, "read_taps", taps)
    monkeypatch.setattr(monitor, "run_case", case)
    results = monitor.run_pair(RunSim(tmp_path), jobs=1, warmup=70)
    assert sorted(seen) == [("monitor_lsb", 70), ("monitor_minus", 70), ("monitor_plus", 70), ("monitor_taps", 70)]
    assert results["plus"]["fb_delay"] == pytest.approx(30e-12)
    seen.clear()
    monitor.run_pair(RunSim(tmp_path), jobs=1)
    assert {warmup for _, warmup in seen} == {None}
