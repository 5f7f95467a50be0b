import numpy as np
import pytest

import spicerun


def write(tmp_path, text):
    path = tmp_path / "out.txt"
    path.write_text(text)
    return path


def test_read_wrdata_columns(tmp_path):
    path = write(tmp_path, " time v(a) v(b)\n 0 1 2\n 1e-9 3 4\n")
    data = spicerun.read_wrdata(path)
    assert list(data) == ["time", "v(a)", "v(b)"]
    assert np.allclose(data["v(b)"], [2, 4])
    assert np.allclose(data["time"], [0, 1e-9])


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        spicerun.read_wrdata(tmp_path / "none.txt")


def test_read_wrdata_garbled(tmp_path):
    with pytest.raises(ValueError):
        spicerun.read_wrdata(write(tmp_path, " time v(a) v(b)\n 0 1\n 1e-9 3\n"))
    with pytest.raises(ValueError):
        spicerun.read_wrdata(write(tmp_path, " time v(a)\n"))


@pytest.mark.parametrize("line", ["Error: no such vector v(x)", "doAnalyses: TRAN:  Timestep too small",
                                  "Error on line 12", "could not find a valid modelname"])
def test_errors_found(line):
    assert spicerun.is_error(line)


@pytest.mark.parametrize("line", ["Note: Dynamic gmin stepping completed", "Total iterations = 12",
                                  " Reference value :  1.0e-9"])
def test_plain_lines_pass(line):
    assert not spicerun.is_error(line)


def _fake_sim(tmp_path, monkeypatch):
    """A Sim whose ngspice run only writes the log text set on the returned function."""
    sim = spicerun.Sim.__new__(spicerun.Sim)
    sim.dir = tmp_path
    sim.header = tmp_path / "h.spice"
    sim.netlist = tmp_path / "n.spice"

    def fake_run(args, cwd, stdout, stderr):
        stdout.write(fake_run.log)
        return "proc"

    monkeypatch.setattr(spicerun.subprocess, "Popen", fake_run)
    monkeypatch.setattr(spicerun, "wait_cpu", lambda proc, timeout=None: (0, 0.0))
    return sim, fake_run


def test_range_error_only_forgiven_before_recovered_op(tmp_path, monkeypatch):
    sim, fake_run = _fake_sim(tmp_path, monkeypatch)
    fake_run.log = "Error: 49136.9 out of range for cosh\nNote: Dynamic gmin stepping completed\ndone\n"
    sim.run("a", "title", "r1 a 0 1")
    fake_run.log = "Note: Dynamic gmin stepping completed\nError: 49136.9 out of range for cosh\n"
    with pytest.raises(spicerun.SimulationError):
        sim.run("b", "title", "r1 a 0 1")
    fake_run.log = "Error: 49136.9 out of range for cosh\n"
    with pytest.raises(spicerun.SimulationError):
        sim.run("c", "title", "r1 a 0 1")


def test_singular_matrix_only_forgiven_before_recovered_op(tmp_path, monkeypatch):
    sim, fake_run = _fake_sim(tmp_path, monkeypatch)
    warning = "Warning: singular matrix:  check nodes x.vgp and x.vgn\n"
    fake_run.log = warning + "Note: Dynamic gmin stepping completed\ndone\n"
    sim.run("a", "title", "r1 a 0 1")
    fake_run.log = "Note: Dynamic gmin stepping completed\n" + warning
    with pytest.raises(spicerun.SimulationError):
        sim.run("b", "title", "r1 a 0 1")
    fake_run.log = warning
    with pytest.raises(spicerun.SimulationError):
        sim.run("c", "title", "r1 a 0 1")


RANGE = "Error: 1.90745e+160, 2 out of range for ^\n    in line b.xmon.xrl1b.x0.brbody\n\n"
STEPPING = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"


def test_each_analysis_forgiven_by_its_own_stepping(tmp_path, monkeypatch):
    sim, fake_run = _fake_sim(tmp_path, monkeypatch)
    trial = "No. of Data Rows : 4591\ntrial 1 0 -0.2955 3.7e-07 -0.000122\nReset re-loads circuit\n"
    fake_run.log = (RANGE + STEPPING + "Circuit: deck\n" + RANGE + STEPPING + trial) * 3
    sim.run("a", "title", "r1 a 0 1")
    assert spicerun.failures(fake_run.log) == []


def test_later_message_without_its_own_stepping_fails(tmp_path, monkeypatch):
    sim, fake_run = _fake_sim(tmp_path, monkeypatch)
    trial = "trial 1 0 -0.2955 3.7e-07 -0.000122\n"
    fake_run.log = RANGE + STEPPING + trial + RANGE + trial + RANGE + STEPPING + trial
    with pytest.raises(spicerun.SimulationError, match="out of range"):
        sim.run("a", "title", "r1 a 0 1")
    assert spicerun.failures(fake_run.log) == ["Error: 1.90745e+160, 2 out of range for ^"]
    fake_run.log = RANGE + STEPPING + trial + "Error: no such vector v(x)\n" + RANGE + STEPPING
    assert spicerun.failures(fake_run.log) == ["Error: no such vector v(x)"]


@pytest.mark.parametrize("line, forgiven", [
    ("Error: 9.93277e+170, 2 out of range for ^", True),
    ("Error: 49136.9 out of range for cosh", True),
    ("Error: 1e+300 out of range for exp", True),
    ("Error: 3 out of range for log", False),
    ("Error: no such vector v(x)", False),
])
def test_operating_point_range_messages(line, forgiven):
    assert bool(spicerun.OP_RANGE.search(line)) == forgiven


# SPICE NUMBERS
@pytest.mark.parametrize("text, value", [
    ("30f", 30e-15), ("1.5meg", 1.5e6), ("2k", 2e3), ("1e-12", 1e-12), ("0.2", 0.2), ("10fF", 10e-15),
    ("3M", 3e-3), (".5u", 0.5e-6), ("-4n", -4e-9),
])
def test_spice_value_reads_each_scale(text, value):
    assert spicerun.spice_value(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "f30", "30 f", "1e+", "abc", "{vdd}"])
def test_spice_value_refuses_a_garbled_number(text):
    with pytest.raises(ValueError):
        spicerun.spice_value(text)


def test_instance_line_follows_the_port_order(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt blk a b\n+ c vss\n.ends blk\n")
    nets = {"vss": "0", "c": "n3", "a": "n1", "b": "n2"}
    assert spicerun.instance_line("x1", path, "blk", nets) == "x1 n1 n2 n3 0 blk"


@pytest.mark.parametrize("nets", [{"a": "n1", "b": "n2"}, {"a": "n1", "b": "n2", "c": "n3", "vss": "0", "d": "n4"}])
def test_instance_line_refuses_a_missing_or_unknown_port(tmp_path, nets):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt blk a b c vss\n.ends blk\n")
    with pytest.raises(ValueError, match="blk"):
        spicerun.instance_line("x1", path, "blk", nets)


# A RUN FOLDER AND HEADER OF ITS OWN
@pytest.fixture
def signoff_run(tmp_path, monkeypatch):
    """Sign-off's header, cells and run folder, so that no Sim writes into the project's build folder."""
    paths = {name: tmp_path / "signoff" / name for name in ("header.spice", "cells.spice", "run")}
    paths["run"].mkdir(parents=True)
    paths["header.spice"].write_text("* sign-off header\n")
    paths["cells.spice"].write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(paths["header.spice"]))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(paths["cells.spice"]))
    monkeypatch.setenv("SIGNOFF_DIR", str(paths["run"]))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    return paths


def header_lines(sim, start):
    return [line for line in sim.header.read_text().splitlines() if line.startswith(start)]


def test_own_sim_takes_its_folder_and_header(tmp_path, signoff_run):
    folder = tmp_path / "draws" / "ss" / "seed305"
    sim = spicerun.own_sim("monitor_offset", "ss", folder, seed=305)
    assert sim.dir == folder.resolve() and folder.is_dir()
    assert sim.header == folder.resolve() / "header.spice"
    assert header_lines(sim, ".option seed") == [".option seed=305"]
    assert header_lines(sim, ".param vdd") == [".param vdd=1.71"] and sim.vdd == 1.71
    assert sim.seed == 305 and sim.corner == "ss"
    assert sim.netlist == signoff_run["cells.spice"].resolve()
    assert signoff_run["header.spice"].read_text() == "* sign-off header\n"


def test_own_sim_at_a_supply_of_its_own(tmp_path, signoff_run):
    sim = spicerun.own_sim("monitor_gain", "tt", tmp_path / "low", vdd=1.71)
    assert header_lines(sim, ".param vdd") == [".param vdd=1.71"] and sim.vdd == 1.71
    assert header_lines(sim, ".param MC_MM_SWITCH") == [".param MC_MM_SWITCH=0"] and sim.seed is None


def test_own_sim_reads_the_supply_of_its_header(tmp_path, signoff_run, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    sim = spicerun.own_sim("monitor_startup", "ff", tmp_path / "ff")
    assert sim.vdd == 1.89 and header_lines(sim, ".param vdd") == [".param vdd=1.89"]


def test_own_sim_refuses_a_garbled_supply(tmp_path, signoff_run):
    with pytest.raises(ValueError):
        spicerun.own_sim("monitor_gain", "tt", tmp_path / "bad", vdd="1.8V")


# CPU OF THE RUNS
BURN = "import time\nend = time.process_time() + 0.4\nwhile time.process_time() < end: pass\n"


def test_wait_cpu_reads_the_childs_own_cpu():
    import subprocess
    import sys
    proc = subprocess.Popen([sys.executable, "-c", BURN + "raise SystemExit(3)"])
    code, cpu = spicerun.wait_cpu(proc)
    assert code == 3
    assert 0.35 < cpu < 2.0


def test_wait_cpu_kills_a_run_past_its_time():
    import subprocess
    proc = subprocess.Popen(["sleep", "20"])
    with pytest.raises(subprocess.TimeoutExpired):
        spicerun.wait_cpu(proc, timeout=0.3)
    assert proc.returncode == -9


def test_runs_count_toward_their_own_step_in_any_thread():
    from concurrent.futures import ThreadPoolExecutor
    first, second = object(), object()

    def step(seconds):
        spicerun.count_cpu(seconds)
        with ThreadPoolExecutor(max_workers=2) as pool:
            jobs = [spicerun.submit(pool, spicerun.count_cpu, seconds) for _ in range(2)]
            [job.result() for job in jobs]

    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(spicerun.in_step, first, step, 1.0), pool.submit(spicerun.in_step, second, step, 0.25)]
        [job.result() for job in jobs]
    spicerun.count_cpu(100.0)  # outside any step: counted nowhere
    assert spicerun.take_tally(first) == pytest.approx(3.0)
    assert spicerun.take_tally(second) == pytest.approx(0.75)
    assert spicerun.take_tally(first) == 0.0
