import os
import shutil
from pathlib import Path

import pytest

import cpu_report

CASE = Path(__file__).resolve().parent / "cases" / "cpu_run"
START = 1_800_000_000.0
# seconds from each command record to its log's last write
WALL = {"spec/div/tt_sample_1": 60, "spec/div/ss_sample_1": 75, "spec/loop/tt": 720, "spec/logic/tt": 90,
        "faults/logic_release_offset/run/spec/logic/tt": 120}
FAULT_WALL = {"faults/lpf_series_r_halved/command": 3, "faults/logic_release_offset/run": 400,
              "faults/clean-0a1b2c3d": 2}


def tree(tmp_path):
    """The fixture copied with its times set, since a clone does not keep them."""
    root = tmp_path / "ribspur"
    shutil.copytree(CASE, root)
    for folder, seconds in WALL.items():
        os.utime(root / folder / "command.log.cmd", (START, START))
        os.utime(root / folder / "command.log", (START + seconds, START + seconds))
    for stem, seconds in FAULT_WALL.items():
        os.utime(root / f"{stem}.log.cmd", (START, START))
        os.utime(root / f"{stem}.log", (START + seconds, START + seconds))
    return root


def test_known_answer(tmp_path):
    table = cpu_report.report(tree(tmp_path))
    assert table["div"] == {"runs": 2, "cpu": pytest.approx(72.0), "wall": pytest.approx(135.0), "walled": 0}
    # steps 120 + 0.5, the settling deck's elapsed 600 and the locked deck's CPU 240 (not its elapsed 300)
    assert table["loop"]["cpu"] == pytest.approx(960.5)
    assert table["logic"] == {"runs": 1, "cpu": pytest.approx(90.0), "wall": pytest.approx(90.0), "walled": 1}
    # a fault with bench runs counts those, not its wrapper's 400 s
    assert table["fault logic_release_offset"]["cpu"] == pytest.approx(120.0)
    # a command fault and its run on a clean copy, by their wall time
    assert table["fault lpf_series_r_halved"] == {"runs": 1, "cpu": pytest.approx(3.0), "wall": pytest.approx(3.0),
                                                  "walled": 1}
    assert table["fault checks on a clean copy"]["cpu"] == pytest.approx(2.0)


def test_text_totals(tmp_path):
    out = cpu_report.text(cpu_report.report(tree(tmp_path)))
    assert "| div | 2 | 1.2 | 2.2 | 0 |" in out
    assert "| logic | 1 | 1.5 | 1.5 | 1 |" in out
    # 72 + 960.5 + 90 + 120 + 3 + 2 s
    assert out.splitlines()[-1].startswith("| all | 7 | 20.8 |")


@pytest.mark.parametrize("lines", [["Total CPU time (seconds) = 240.0", "Total elapsed time (seconds) = 300.0"],
                                   ["Total elapsed time (seconds) = 300.0", "Total CPU time (seconds) = 240.0"]])
def test_cpu_line_taken_before_elapsed_in_either_order(tmp_path, lines):
    (tmp_path / "deck.log").write_text("\n".join(lines) + "\n")
    assert cpu_report.logged_cpu(tmp_path) == pytest.approx(240.0)


def test_folder_without_records_reads_none(tmp_path):
    (tmp_path / "deck.log").write_text("ngspice-45 done\n")
    assert cpu_report.logged_cpu(tmp_path) is None


@pytest.mark.parametrize("line", ["Total elapsed time (seconds) = abc", "Total elapsed time (seconds) = -3",
                                  "Total elapsed time = 12", "div: x s ngspice CPU, 3.0 s wall"])
def test_garbled_time_fails(tmp_path, line):
    (tmp_path / "deck.log").write_text(line + "\n")
    with pytest.raises(ValueError):
        cpu_report.logged_cpu(tmp_path)


def test_missing_log_fails(tmp_path, capsys):
    root = tree(tmp_path)
    (root / "spec" / "logic" / "tt" / "command.log").unlink()
    with pytest.raises(ValueError, match="did not finish"):
        cpu_report.report(root)
    assert cpu_report.main([str(root)]) == 1
    assert "cpu report failed" in capsys.readouterr().err


@pytest.mark.parametrize("make", ["nothing", "empty", "bare fault"])
def test_missing_runs_fail(tmp_path, make):
    root = tmp_path / "ribspur"
    if make != "nothing":
        (root / "spec").mkdir(parents=True)
    if make == "bare fault":
        (root / "faults" / "lpf").mkdir(parents=True)
    with pytest.raises(ValueError):
        cpu_report.report(root)
