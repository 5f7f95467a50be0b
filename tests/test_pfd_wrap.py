"""Known-answer tests for the PFD wrap bench's figures, and one short run of both starts."""
import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

BEHAVIOURAL = Path(__file__).resolve().parent.parent / "benches" / "behavioural"
_spec = importlib.util.spec_from_file_location("pfd_wrap", BEHAVIOURAL / "pfd_wrap.py")
wrap = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(wrap)

T = 10e-9
STEP = 5e-12


def pulses(t, starts, width, edge=30e-12):
    """0..1 V pulses of the given width from each start time, with linear edges."""
    x, y = [t[0]], [0.0]
    for start in starts:
        x += [start, start + edge, start + width, start + width + edge]
        y += [0.0, 1.0, 1.0, 0.0]
    x.append(t[-1])
    y.append(0.0)
    return np.interp(t, x, y)


# net pulse per interval

def test_net_pulses_known_answer():
    t = np.arange(0, 100e-9 + STEP / 2, STEP)
    starts = np.arange(10) * T
    up = pulses(t, starts + 1e-9, 2e-9)
    dn = pulses(t, starts + 5e-9, 3e-9)
    edges = np.arange(11) * T
    assert wrap.net_pulses(t, up, dn, edges) == pytest.approx([-1e-9] * 10, abs=1e-12)
    assert wrap.net_pulses(t, dn, up, edges) == pytest.approx([1e-9] * 10, abs=1e-12)
    assert wrap.net_pulses(t, up, 0 * up, edges) == pytest.approx([2e-9] * 10, abs=1e-12)


def test_net_pulses_rejects_garbled_input():
    t = np.arange(0, 100e-9, STEP)
    up = np.zeros(t.size)
    edges = np.arange(5) * T
    bad = up.copy()
    bad[7] = np.nan
    with pytest.raises(ValueError):
        wrap.net_pulses(t, bad, up, edges)
    with pytest.raises(ValueError):
        wrap.net_pulses(t, up[:-1], up, edges)
    with pytest.raises(ValueError):
        wrap.net_pulses(t[::-1], up, up, edges)
    with pytest.raises(ValueError):
        wrap.net_pulses(t, up, up, [0.0, 200e-9])
    with pytest.raises(ValueError):
        wrap.net_pulses(t, up, up, [10e-9])
    with pytest.raises(ValueError):
        wrap.net_pulses(t, up, up, [20e-9, 10e-9])


# disagreement

@pytest.mark.parametrize("widths, expected", [
    ([-2.5e-9, -2.5e-9, -2.5e-9, 7.5e-9], 1),
    ([7.5e-9, -2.5e-9, -2.5e-9, -2.5e-9], 1),
    ([2.5e-9, 2.5e-9, 2.5e-9, -7.5e-9], 1),
    ([40e-12, 40e-12, 40e-12, -110e-12], 0),   # skew alone
    ([3e-9, 3e-9, 3e-9, 3e-9], 0),             # far off, but together
    ([0.9e-9, -0.9e-9, 0.0, 0.0], 0),
])
def test_disagree(widths, expected):
    assert wrap.disagree(widths) == expected


def test_disagree_deadband_sets_the_scale():
    assert wrap.disagree([40e-12, 40e-12, 40e-12, -110e-12], deadband=30e-12) == 1


@pytest.mark.parametrize("widths, deadband", [
    ([1e-9, 1e-9, 1e-9], 1e-9),
    ([1e-9, 1e-9, np.nan, 1e-9], 1e-9),
    ([1e-9] * 4, 0.0),
    ([1e-9] * 4, -1e-9),
])
def test_disagree_rejects_bad_input(widths, deadband):
    with pytest.raises(ValueError):
        wrap.disagree(widths, deadband)


# trailing state

@pytest.mark.parametrize("flags, expected", [
    ([1, 0, 1, 1, 1], (1, 2.0)),
    ([0, 0, 1, 1, 0], (0, 4.0)),
    ([1, 1, 1, 1, 1], (1, 0.0)),
    ([0, 1, 1, 0, 0], (0, 3.0)),
])
def test_held_since(flags, expected):
    assert wrap.held_since([0.0, 1.0, 2.0, 3.0, 4.0], flags) == expected


def test_held_since_rejects_bad_input():
    with pytest.raises(ValueError):
        wrap.held_since([0.0, 1.0], [1, 0, 1])
    with pytest.raises(ValueError):
        wrap.held_since([0.0, 0.0, 1.0], [1, 0, 1])
    with pytest.raises(ValueError):
        wrap.held_since([], [])


# sampled late

def tap_edges(cycles):
    """Rising edges of r1..r4: r_k at n T + k T/4 + 2 ns."""
    n = np.arange(cycles)
    return [n * T + k * T / 4 + 2e-9 for k in range(1, 5)]


def idle_pfds(t):
    return [np.zeros(t.size) for _ in range(4)], [np.zeros(t.size) for _ in range(4)]


def test_sampled():
    t = np.arange(0, 50e-9, STEP)
    up = pulses(t, [1e-9, 21e-9], 3e-9)
    dn = pulses(t, [31e-9], 3e-9)
    assert wrap.sampled(t, up, dn, [2e-9, 12e-9, 22e-9, 32e-9, 42e-9]).tolist() == [1, 0, 1, 1, 0]
    with pytest.raises(ValueError):
        wrap.sampled(t, up, dn, [60e-9])
    with pytest.raises(ValueError):
        wrap.sampled(t, up, dn[:-1], [2e-9])


@pytest.mark.parametrize("k", [1, 2, 3, 4])
def test_late_samples_each_pfd_on_the_next_tap(k):
    # a pulse from r_k that outlasts T/4 spans the next tap, one that ends sooner does not
    t = np.arange(0, 10 * T, STEP)
    taps = tap_edges(10)
    captures = taps[1][2:8]
    for width, expected in ((3e-9, 1), (2e-9, 0)):
        ups, dns = idle_pfds(t)
        ups[k - 1] = pulses(t, [taps[k - 1][4]], width)
        assert wrap.late_count(t, ups, dns, taps, captures) == expected
        ups, dns = dns, ups
        assert wrap.late_count(t, ups, dns, taps, captures) == expected


def test_late_reaches_the_r2_edge_after_the_compare():
    t = np.arange(0, 10 * T, STEP)
    taps = tap_edges(10)
    r1, r2, r4 = taps[0], taps[1], taps[3]
    ups, dns = idle_pfds(t)
    ups[3] = pulses(t, [r4[2]], 3e-9)   # PFD 4 in cycle 2, sampled on r1 of cycle 3
    ups[0] = pulses(t, [r1[5]], 3e-9)   # PFD 1 in cycle 5, sampled on r2 of cycle 5
    assert wrap.late_count(t, ups, dns, taps, r2[1:9]) == 2
    assert wrap.late_count(t, ups, dns, taps, [r2[3]]) == 1
    assert wrap.late_count(t, ups, dns, taps, [r2[6]]) == 1
    assert wrap.late_count(t, ups, dns, taps, [r2[2]]) == 0
    assert wrap.late_count(t, ups, dns, taps, [r2[5]]) == 0


def test_late_count_rejects_bad_input():
    t = np.arange(0, 10 * T, STEP)
    taps = tap_edges(10)
    ups, dns = idle_pfds(t)
    with pytest.raises(ValueError):
        wrap.late_count(t, ups[:3], dns[:3], taps[:3], taps[1][2:5])
    with pytest.raises(ValueError):
        wrap.late_count(t, ups, dns, taps, [taps[1][0]])   # no sample on r1 before it
    with pytest.raises(ValueError):
        wrap.late_count(t, ups, dns, taps, taps[1][5:2:-1])
    with pytest.raises(ValueError):
        wrap.late_count(t, ups, dns, [taps[0], taps[1], taps[2][::-1], taps[3]], taps[1][2:5])
    bad = [u.copy() for u in ups]
    bad[2][100] = np.nan
    with pytest.raises(ValueError):
        wrap.late_count(t, bad, dns, taps, taps[1][2:5])


# figures from waveforms

def waveforms(lag, up_first, cycles=40):
    """Four PFDs, fb tap k lagging ref tap k by lag[k]; PFDs in up_first take ref first and
    pulse up from ref to fb a cycle later (one cycle away), the others pulse from the earlier edge."""
    t = np.arange(0, (cycles + 2) * T, STEP)
    n = np.arange(cycles)
    data = {"time": t, "v(vctrl)": np.full(t.size, 0.9)}
    for k in range(1, 5):
        rises = n * T + k * T / 4 + 2e-9
        falls = rises + lag[k - 1]
        data[f"v(vr{k})"] = pulses(t, rises, T / 2)
        data[f"v(vf{k})"] = pulses(t, falls, T / 2)
        if k in up_first:
            up, dn = pulses(t, rises, T + lag[k - 1]), np.zeros(t.size)
        elif lag[k - 1] >= 0:
            up, dn = pulses(t, rises, lag[k - 1]), np.zeros(t.size)
        else:
            up, dn = np.zeros(t.size), pulses(t, falls, -lag[k - 1])
        data[f"v(vup{k})"], data[f"v(vdn{k})"] = up, dn
    return data


def test_figures_false_equilibrium():
    result = wrap.figures(waveforms([-2.5e-9, -2.5e-9, -2.5e-9, -2.5e-9], {4}), cycles=20)
    assert result["static_error"] == pytest.approx(-2.5e-9, abs=5e-12)
    assert result["pfd_disagree"] == 1
    assert result["pulses"] == pytest.approx([-2.5e-9, -2.5e-9, -2.5e-9, 7.5e-9], abs=5e-12)
    assert result["held"] == 1
    # PFD 4's up pulse spans r1 of the next cycle, where its sampler looks
    assert result["late_cycles"] == 20


def test_figures_odd_pfd_first():
    result = wrap.figures(waveforms([-2.5e-9, -2.5e-9, -2.5e-9, -2.5e-9], {1}), cycles=20)
    assert result["pfd_disagree"] == 1
    assert result["pulses"] == pytest.approx([7.5e-9, -2.5e-9, -2.5e-9, -2.5e-9], abs=5e-12)
    # PFD 1's up pulse spans the r2 edge a quarter period after r1
    assert result["late_cycles"] == 20


@pytest.mark.parametrize("k", [2, 3])
def test_figures_any_pfd_a_cycle_away_sets_late(k):
    result = wrap.figures(waveforms([-2.5e-9] * 4, {k}), cycles=20)
    assert result["pfd_disagree"] == 1
    assert result["pulses"][k - 1] == pytest.approx(7.5e-9, abs=5e-12)
    assert result["late_cycles"] == 20


def test_figures_agreeing_lock():
    result = wrap.figures(waveforms([40e-12, 40e-12, 40e-12, -110e-12], set()), cycles=20)
    assert result["static_error"] == pytest.approx(2.5e-12, abs=2e-12)
    assert result["pfd_disagree"] == 0
    assert result["pulses"] == pytest.approx([40e-12, 40e-12, 40e-12, -110e-12], abs=2e-12)
    assert result["held"] == 0 and result["late_cycles"] == 0


def test_figures_missing_or_garbled_input_fails():
    data = waveforms([0.0] * 4, set())
    del data["v(vdn2)"]
    with pytest.raises(KeyError):
        wrap.figures(data)
    data = waveforms([0.0] * 4, set())
    data["v(vup3)"][50] = np.nan
    with pytest.raises(ValueError):
        wrap.figures(data)
    with pytest.raises(ValueError):
        wrap.figures(waveforms([0.0] * 4, set(), cycles=10), cycles=20)


# deck

def test_deck_release_order_and_bad_input():
    args = dict(kvco=70e6, icp=1e-3, vlock=0.9, slow=0.002, phase=-165e-12, skew=-150e-12,
                stop=1e-7, step=5e-12, name="x")
    fix = wrap.deck("fix", release_taps=2, **args)
    clocks = re.findall(r"^arel\d (\S+) (r\d) ", fix, re.MULTILINE)
    assert clocks == [("one", "r3"), ("go1", "r4"), ("go2", "r1"), ("go3", "r2")]
    case = wrap.deck("case", release_taps=2, **args)
    assert "arel" not in case and "hold" not in case
    with pytest.raises(ValueError):
        wrap.deck("both", release_taps=2, **args)
    with pytest.raises(ValueError):
        wrap.deck("fix", release_taps=4, **args)


# short run of both starts, one after the other

def test_short_run(tmp_path, capsys):
    assert wrap.main(["--stop", "0.3e-6", "--jobs", "1", "--run-dir", str(tmp_path),
                      "--plot", str(tmp_path / "wrap.png")]) == 0
    printed = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.MULTILINE))
    assert int(printed["case_pfd_disagree"]) == 1
    assert -2.9 < float(printed["case_static_error_ns"]) < -2.2
    assert float(printed["case_pulse_ns_4"]) > 6.5
    assert int(printed["case_late_cycles"]) == 20
    assert int(printed["fix_pfd_disagree"]) == 0
    assert abs(float(printed["fix_static_error_ns"])) < 0.3
    assert int(printed["fix_late_cycles"]) == 0
