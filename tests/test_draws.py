import argparse
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import draws  # noqa: E402


def test_run_keeps_each_seed_with_its_result():
    results, failed = draws.run([303, 301, 302], lambda seed: seed * 2, 2, (ValueError,))
    assert results == {303: 606, 301: 602, 302: 604}
    assert failed == []


def test_run_names_the_seeds_that_failed():
    def one(seed):
        if seed == 302:
            raise ValueError("no crossing")
        return seed

    results, failed = draws.run([301, 302, 303], one, 1, (ValueError,))
    assert sorted(results) == [301, 303]
    assert failed == ["seed 302: no crossing"]


def test_run_stops_on_an_error_not_listed():
    def one(seed):
        raise KeyError("vmon")

    with pytest.raises(KeyError):
        draws.run([301], one, 1, (ValueError,))


def test_run_without_seeds_fails():
    with pytest.raises(ValueError):
        draws.run([], lambda seed: seed, 1, (ValueError,))


def test_summarize_passes_finite_figures(capsys):
    assert draws.summarize("x", lambda r: {"mean": 1.5, "count": 2}, {1: 0}) == {"mean": 1.5, "count": 2}
    assert capsys.readouterr().err == ""


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_summarize_fails_on_a_figure_not_finite(value, capsys):
    assert draws.summarize("pump draws", lambda r: {"mean": 1.0, "sigma": value}, {1: 0}) is None
    assert "pump draws failed" in capsys.readouterr().err


def test_summarize_fails_when_the_summary_does(capsys):
    def summary(results):
        raise ValueError("need at least two draws")

    assert draws.summarize("div draws", summary, {1: 0}) is None
    assert "need at least two draws" in capsys.readouterr().err


def test_publish_writes_the_corner_file(tmp_path, capsys):
    draws.publish(tmp_path / "run", "ss", "a = 1\n")
    assert (tmp_path / "run" / "ss.txt").read_text() == "a = 1\n"
    assert capsys.readouterr().out == "a = 1\n"


def test_seed_arguments():
    parser = argparse.ArgumentParser()
    draws.seed_arguments(parser, range(301, 331), "out", corner="tt", jobs=3)
    args = parser.parse_args([])
    assert (args.corner, args.first, args.count, args.jobs, args.out) == ("tt", 301, 30, 3, "out")
    with pytest.raises(SystemExit):
        parser.parse_args(["--corner", "nokit"])


def test_summarize_fails_when_a_seed_failed(capsys):
    assert draws.summarize("pump draws", lambda r: {"mean": 1.0}, {1: 0}, ["seed 2: no crossing"]) is None
    assert "seed 2: no crossing" in capsys.readouterr().err
