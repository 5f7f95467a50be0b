"""Known-answer tests for the behavioural loop's preset rule, loop budget, blocks and lock figures."""
import importlib.util
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

BEHAVIOURAL = Path(__file__).resolve().parent.parent / "benches" / "behavioural"
sys.path.insert(0, str(BEHAVIOURAL))

import blocks  # noqa: E402
import lpf_budget as budget  # noqa: E402

# benches/loop.py is another module of the same name, so this one is loaded by path
_spec = importlib.util.spec_from_file_location("behavioural_loop", BEHAVIOURAL / "loop.py")
loop = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(loop)

PERIOD = 10e-9


# preset rule

def test_preset_known_answer():
    # 1 ns late, 6k, 100 pF, 1 mA, 70 MHz/V: wc R C = 7.875, k = 0.8506, 76.2 mV / k
    assert loop.preset_offset(1e-9, 1e-3, 70e6, 6e3, 100e-12) == pytest.approx(-0.08957, abs=2e-5)


def test_preset_sign_and_scale():
    late = loop.preset_offset(1e-9, 1e-3, 70e6, 6.6e3, 80e-12)
    early = loop.preset_offset(-1e-9, 1e-3, 70e6, 6.6e3, 80e-12)
    assert late < 0 < early
    assert early == pytest.approx(-late, rel=1e-12)
    assert loop.preset_offset(2e-9, 1e-3, 70e6, 6.6e3, 80e-12) == pytest.approx(2 * late, rel=1e-12)
    assert loop.preset_offset(0.0, 1e-3, 70e6, 6.6e3, 80e-12) == 0


@pytest.mark.parametrize("args", [
    (1e-9, 1e-3, 70e6, 6e3, 0.0),
    (1e-9, -1e-3, 70e6, 6e3, 100e-12),
    (float("nan"), 1e-3, 70e6, 6e3, 100e-12),
    (1e-9, 1e-3, "fast", 6e3, 100e-12),
    (1e-9, 1e-3, 70e6, 6e3, 10e-12),  # zero above wc/4: no real fast mode
])
def test_preset_rejects_bad_input(args):
    with pytest.raises(ValueError):
        loop.preset_offset(*args)


# loop budget

BARE = {"r": 6e3, "c": 100e-12, "c1": 1e-20, "r2": 1e-6, "c2": 1e-20}


def second_order(icp, kvco, r, c, n=32):
    """Crossover and margin of K (1 + s R C) / (s^2 C), K = icp kvco / n, and its closed-loop -3 dB point."""
    k = icp * kvco / n
    x = (k**2 * r**2 * c**2 + math.sqrt(k**4 * r**4 * c**4 + 4 * c**2 * k**2)) / (2 * c**2)
    wc = math.sqrt(x)
    wn = math.sqrt(k / c)
    zeta = r * c * wn / 2
    a = 1 + 2 * zeta**2
    w3 = wn * math.sqrt(a + math.sqrt(a**2 + 1))
    return wc / (2 * math.pi), math.degrees(math.atan(wc * r * c)), w3 / (2 * math.pi)


def test_budget_second_order_known_answer():
    fc, margin, f3db, peak = budget.figures(1e-3, 70e6, BARE, delay=0)
    fc0, margin0, f3db0 = second_order(1e-3, 70e6, 6e3, 100e-12)
    assert fc == pytest.approx(fc0, rel=1e-4)
    assert margin == pytest.approx(margin0, abs=0.01)
    assert f3db == pytest.approx(f3db0, rel=2e-3)
    assert 0 < peak < 1


def test_budget_delay_costs_phase_only():
    fc0, margin0, _, _ = budget.figures(1e-3, 70e6, BARE, delay=0)
    fc1, margin1, _, _ = budget.figures(1e-3, 70e6, BARE, delay=11e-9)
    assert fc1 == pytest.approx(fc0, rel=1e-6)
    assert margin0 - margin1 == pytest.approx(360 * fc0 * 11e-9, abs=0.01)


def test_budget_gain_moves_crossover_up():
    low = budget.figures(1e-3, 60e6, budget.PARTS)
    high = budget.figures(1e-3, 80e6, budget.PARTS)
    assert high[0] > low[0] and high[2] > low[2]


@pytest.mark.parametrize("change", [{"r": -6e3}, {"c": 0.0}, {"c2": float("inf")}])
def test_budget_rejects_bad_parts(change):
    with pytest.raises(ValueError):
        budget.figures(1e-3, 70e6, {**BARE, **change})


def test_budget_missing_part_fails():
    parts = dict(BARE)
    del parts["c1"]
    with pytest.raises(KeyError):
        budget.figures(1e-3, 70e6, parts)


# blocks

def test_cap_side_known_answer():
    # 1.27 pF at 2 fF/um^2 is 635 um^2, a 25.2 um square less the 0.15 um edge
    assert blocks.cap_side(1.27e-12) == pytest.approx(25.05, abs=0.005)
    assert "w=25.05 l=25.05" in blocks.lpf()


def test_lines_skew_on_the_last_slave_stage_only():
    text = blocks.lines(-150e-12)
    assert re.findall(r"^a\w+ \S+ \S+ skewed$", text, re.MULTILINE) == ["asl4 f3 f4 skewed"]
    assert "rise_delay=2.35e-09 fall_delay=2.35e-09" in text
    plain = blocks.lines()
    assert "skewed" not in plain
    assert re.findall(r"^arm(\d) (\S+) r\1 stage$", plain, re.MULTILINE) == [
        ("1", "refd"), ("2", "r1"), ("3", "r2"), ("4", "r3")]


def test_pfds_clears_and_preset():
    text = blocks.pfds(["hold1", "hold2", "hold3", "hold4"], preset=(4,))
    assert re.findall(r"^aclr(\d) \[both\1 (\S+)\] clr\1 orgate$", text, re.MULTILINE) == [
        ("1", "hold1"), ("2", "hold2"), ("3", "hold3"), ("4", "hold4")]
    assert re.findall(r"^aup(\d) .* (\w+)$", text, re.MULTILINE) == [
        ("1", "dff"), ("2", "dff"), ("3", "dff"), ("4", "pending")]
    assert "ic=1" in text
    plain = blocks.pfds()
    assert "orgate" not in plain and "pending" not in plain
    assert len(re.findall(r"^arst\d \[up\d dn\d\] rst\d resetgate$", plain, re.MULTILINE)) == 4
    with pytest.raises(ValueError):
        blocks.pfds(["hold1", "hold2", "hold3"])


def test_pump_branches():
    text = blocks.pump(1e-3)
    current = re.search(r"^bcp 0 in i=(\S+)\*\((.*)\)$", text, re.MULTILINE)
    assert float(current.group(1)) == pytest.approx(250e-6)
    assert current.group(2) == " + ".join(f"v(vup{k}) - v(vdn{k})" for k in range(1, 5))


# lock figures from waveforms

def square(t, rises, width=PERIOD / 2, edge=30e-12):
    """0..1 V pulses of the given width starting at each rise time, with linear edges."""
    x, y = [t[0]], [0.0]
    for r in rises:
        x += [r - edge / 2, r + edge / 2, r + width - edge / 2, r + width + edge / 2]
        y += [0.0, 1.0, 1.0, 0.0]
    x.append(t[-1])
    y.append(0.0)
    return np.interp(t, x, y)


def waveforms(decay_cycles=(5, 5, 5, 5), start=1e-9):
    """Ref and fb in step; PFD k's fb tap lags its ref tap by start * exp(-n / decay) at cycle n."""
    t = np.arange(0, 1e-6 + 1e-12, 10e-12)
    cycles = np.arange(100)
    data = {"time": t, "v(vctrl)": np.full(t.size, 0.9),
            "v(refa)": 0.9 + 0.9 * np.sin(2 * np.pi * t / PERIOD),
            "v(fba)": 0.9 + 0.9 * np.sin(2 * np.pi * t / PERIOD)}
    for k, decay in enumerate(decay_cycles, 1):
        rises = cycles * PERIOD + k * PERIOD / 4 + 1e-9
        data[f"v(vr{k})"] = square(t, rises)
        data[f"v(vf{k})"] = square(t, rises + start * np.exp(-cycles / decay))
    return data


def settled_at(decay, k):
    """Time of PFD k's ref tap at the first cycle whose lag is within 50 ps, in waveforms()."""
    n = math.ceil(decay * math.log(1e-9 / 50e-12) + 1e-12)
    return n * PERIOD + k * PERIOD / 4 + 1e-9


def test_figures_known_decay():
    lock, settle, first, _ = loop.figures(waveforms(), 1e-6)
    assert lock["locked"] == 1
    assert lock["ref_count"] == lock["fb_count"] == 20
    assert settle == pytest.approx(settled_at(5, 4), abs=1e-12)
    assert first == pytest.approx([1e-9] * 4, abs=1e-12)


@pytest.mark.parametrize("slow", [2, 3])
def test_figures_settle_takes_the_slowest_pfd(slow):
    decays = [5, 5, 5, 5]
    decays[slow - 1] = 10
    _, settle, _, _ = loop.figures(waveforms(tuple(decays)), 1e-6)
    assert settle == pytest.approx(settled_at(10, slow), abs=1e-12)


def test_figures_fb_leading_gives_negative_error():
    _, _, first, _ = loop.figures(waveforms(start=-1e-9), 1e-6)
    assert first == pytest.approx([-1e-9] * 4, abs=1e-12)


def test_figures_never_settled_is_not_locked():
    lock, settle, _, _ = loop.figures(waveforms(decay_cycles=(1e6,) * 4), 1e-6)
    assert lock["locked"] == 0 and settle == math.inf


def test_figures_missing_or_garbled_input_fails():
    data = waveforms()
    del data["v(vf3)"]
    with pytest.raises(KeyError):
        loop.figures(data, 1e-6)
    data = waveforms()
    data["v(vctrl)"][100] = np.nan
    with pytest.raises(ValueError):
        loop.figures(data, 1e-6)


def test_distinct_drops_repeated_times():
    data = {"time": np.array([0.0, 1.0, 1.0, 2.0]), "v(x)": np.array([0.0, 1.0, 2.0, 3.0])}
    out = loop.distinct(data)
    assert out["time"].tolist() == [0.0, 1.0, 2.0]
    assert out["v(x)"].tolist() == [0.0, 2.0, 3.0]
