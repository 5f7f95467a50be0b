import pytest

import monitor
import monitor_gain
from spicerun import ROOT

SKEWS = (-20e-12, 20e-12)
# The pump reference starts within 3 % in 70 ns at tt. 12 cycles of reset read both segments
# within 0.02 mV of the bench's 20; 8 read the first 1.1 mV high.
RESET_CYCLES = 12
BETWEEN_CYCLES = 1
# 10 ps steps read both segments within 0.01 mV of the bench's 5 ps, in half the time.
MAX_STEP = 10e-12


def cases(results):
    """The two segments as the monitor deck's plus and minus cases, skew in ps and vmon - vmb in mV."""
    if sorted(results) != sorted(SKEWS):
        raise ValueError(f"need the segments {SKEWS}, got {sorted(results)}")
    return {name: {"skew_ps": skew * 1e12, "vdiff_mv": results[skew]["diff_mv"], "sign": results[skew]["sign"]}
            for name, skew in (("minus", min(SKEWS)), ("plus", max(SKEWS)))}


# THE GAIN BENCH AT TT
@pytest.fixture(scope="module")
def typical():
    sim = monitor_gain.prepare("tt", None, ROOT / "build" / "work" / "monitor_gain_check" / "tt")
    deck = monitor_gain.gain_deck(sim, SKEWS, RESET_CYCLES, BETWEEN_CYCLES, max_step=MAX_STEP)
    log = sim.run("monitor_gain", "monitor gain, f2 at -20 and +20 ps", deck)
    return sim, cases(dict(zip(SKEWS, monitor_gain.parse_results(log, len(SKEWS)))))


def test_monitor_gain(typical):
    _, results = typical
    gain = monitor.measured_gain(results) / monitor.GAIN_V_PER_S
    assert abs(gain - 1) <= monitor.SIZE_TOLERANCE, (
        f"monitor gain {monitor.measured_gain(results) * 1e-9:.3f} mV/ps, {gain:.2f} of the design's "
        f"{monitor.GAIN_V_PER_S * 1e-9:.2f}")


@pytest.mark.parametrize("case", ["plus", "minus"])
def test_monitor_sign(typical, case):
    sim, results = typical
    level = results[case]["sign"] / sim.vdd
    assert level < 0.1 or level > 0.9, f"monitor sign at {level:.2f} of VDD is no logic level"
    assert (level > 0.9) == (case == "plus"), f"monitor sign wrong for {results[case]['skew_ps']:+.0f} ps"


# SEGMENTS AS CASES
def test_cases_known_answer():
    results = {-20e-12: {"diff_mv": -9.6, "sign": 0.0}, 20e-12: {"diff_mv": 9.6, "sign": 1.8}}
    named = cases(results)
    assert named["plus"]["skew_ps"] == pytest.approx(20.0) and named["minus"]["vdiff_mv"] == -9.6
    assert monitor.measured_gain(named) * 1e-9 == pytest.approx(0.48)


def test_cases_swapped_and_doubled():
    swapped = cases({-20e-12: {"diff_mv": 9.6, "sign": 1.8}, 20e-12: {"diff_mv": -9.6, "sign": 0.0}})
    assert monitor.measured_gain(swapped) * 1e-9 == pytest.approx(-0.48)
    doubled = cases({20e-12: {"diff_mv": 19.2, "sign": 1.8}, -20e-12: {"diff_mv": -19.2, "sign": 0.0}})
    assert monitor.measured_gain(doubled) * 1e-9 == pytest.approx(0.96)


def test_cases_without_both_segments_fail():
    with pytest.raises(ValueError):
        cases({20e-12: {"diff_mv": 9.6, "sign": 1.8}})
    with pytest.raises(ValueError):
        cases({-5e-12: {"diff_mv": -2.4, "sign": 0.0}, 20e-12: {"diff_mv": 9.6, "sign": 1.8}})
