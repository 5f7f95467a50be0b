"""Known-answer tests for the summary of the divider bench's own-seed draws."""
import math

import pytest

import div_draws


def draws(quads, delays=None):
    result = {}
    for index, quad in enumerate(quads):
        figures = {"quad_error_deg": quad, "div_quad_error_deg": quad / 2}
        if delays is not None:
            for lane, delay in zip(div_draws.LANES, delays[index]):
                figures[f"lane_delay_{lane}_ps"] = delay
        result[101 + index] = figures
    return result


# PARSING

def test_parse_figure_lines():
    assert div_draws.parse_figures("quad_error_deg = 1.25\nfb_mhz = 100\n\n") == {"quad_error_deg": 1.25, "fb_mhz": 100.0}


@pytest.mark.parametrize("text", ["", "fb_mhz = 100\n", "quad_error_deg = nan\n", "quad_error_deg = x\n",
                                  "Error: singular matrix\nquad_error_deg = 1\n", "quad error = 1\n"])
def test_parse_rejects(text):
    with pytest.raises(ValueError):
        div_draws.parse_figures(text)


# SUMMARY

def test_mean_sigma_worst():
    summary = div_draws.summarize(draws([1.0, 2.0, 3.0]))
    assert summary["quad_error_deg_mean"] == pytest.approx(2.0)
    assert summary["quad_error_deg_sigma"] == pytest.approx(1.0)
    assert summary["quad_error_deg_mean_3sigma"] == pytest.approx(5.0)
    assert summary["div_quad_error_deg_mean"] == pytest.approx(1.0)
    assert summary["draws"] == 3


@pytest.mark.parametrize("quads, seed", [([0.5, 2.5, 1.0], 102), ([2.5, 0.5, 1.0], 101), ([0.5, 1.0, 2.5], 103)])
def test_worst_in_any_order(quads, seed):
    summary = div_draws.summarize(draws(quads))
    assert summary["quad_error_deg_worst"] == 2.5
    assert summary["quad_error_deg_worst_seed"] == seed


def test_lane_delay_sigma_is_rms_over_lanes():
    # lane i spreads by 2 ps over the draws, the others by 0, 0 and 2 ps: rms sqrt(2) ps
    summary = div_draws.summarize(draws([1.0, 1.0], [[130, 150, 150, 150], [132, 150, 150, 152]]))
    assert summary["lane_delay_i_sigma_ps"] == pytest.approx(math.sqrt(2))
    assert summary["lane_delay_q_sigma_ps"] == pytest.approx(0.0)
    assert summary["lane_delay_sigma_ps"] == pytest.approx(1.0)
    assert summary["lane_delay_i_mean_ps"] == pytest.approx(131.0)


def test_lane_skew_leaves_out_what_moves_all_lanes():
    # the second draw is 10 ps later on every lane: no skew, but a 7 ps delay sigma
    summary = div_draws.summarize(draws([1.0, 1.0], [[130] * 4, [140] * 4]))
    assert summary["lane_skew_sigma_ps"] == pytest.approx(0.0)
    assert summary["lane_delay_sigma_ps"] == pytest.approx(10 / math.sqrt(2))


@pytest.mark.parametrize("late", [0, 3])
def test_lane_skew_of_one_late_lane(late):
    # one lane 4 ps late in each draw: deviations 3, -1, -1, -1, so 12 over 3 degrees of freedom
    delays = [130.0] * 4
    delays[late] += 4.0
    summary = div_draws.summarize(draws([1.0, 1.0], [delays, delays]))
    assert summary["lane_skew_sigma_ps"] == pytest.approx(2.0)


def test_summary_rejects_too_few_or_partial_draws():
    with pytest.raises(ValueError):
        div_draws.summarize(draws([1.0]))
    partial = draws([1.0, 2.0], [[130] * 4, [130] * 4])
    del partial[102]["lane_delay_q_ps"]
    with pytest.raises(ValueError):
        div_draws.summarize(partial)
    missing = draws([1.0, 2.0])
    del missing[101]["div_quad_error_deg"]
    with pytest.raises(ValueError):
        div_draws.summarize(missing)


def test_report_lists_every_draw():
    data = draws([1.0, 2.0])
    text = div_draws.report("ss", data, div_draws.summarize(data))
    assert "quad_error_deg_worst = 2" in text
    assert "seeds = 101 to 102" in text
    assert "\n101 " in text and "\n102 " in text


def test_failed_run_fails_the_draws(monkeypatch, tmp_path, capsys):
    def fail(corner, seed):
        raise RuntimeError("div bench failed")

    monkeypatch.setattr(div_draws, "run_one", fail)
    monkeypatch.setattr(div_draws, "Sim", lambda bench, corner: None)
    assert div_draws.main(["--count", "2", "--out", str(tmp_path)]) == 1
    assert not (tmp_path / "tt.txt").exists()
    assert "seed 101" in capsys.readouterr().err
