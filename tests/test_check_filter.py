import pytest

import check_filter
from spicerun import SimulationError

# lpf at tt as the model bench fitted it in its tt run on commit f0b2640, which read 3.713 MHz
TT = {"r": 6589.7, "c": 79.997e-12, "c1": 0.35370e-12, "r2": 2488.8, "c2": 0.70400e-12}


def test_typical_filter_reads_the_model_bench_bandwidth():
    assert check_filter.bandwidth(TT) / 1e6 == pytest.approx(3.713, rel=0.005)


def test_typical_filter_passes():
    assert check_filter.verdict(TT, check_filter.bandwidth(TT)) is None


def test_halved_series_resistor_fails():
    halved = dict(TT, r=TT["r"] / 2)
    bw = check_filter.bandwidth(halved)
    assert bw < 2.5e6
    assert "outside 3 to 5 MHz" in check_filter.verdict(halved, bw)


@pytest.mark.parametrize("bw, passes", [(2.99e6, False), (3.01e6, True), (4.99e6, True), (5.01e6, False)])
def test_limits_on_both_sides(bw, passes):
    assert (check_filter.verdict(TT, bw) is None) == passes


def test_missing_filter_value_fails():
    values = dict(TT)
    del values["c"]
    with pytest.raises(TypeError):
        check_filter.bandwidth(values)


def test_failed_simulation_exits_nonzero(monkeypatch, capsys):
    def fail(sim):
        raise SimulationError("lpf_ac.sp: exit 1")

    monkeypatch.setattr(check_filter, "Sim", lambda bench, corner: None)
    monkeypatch.setattr(check_filter.fit, "filter_values", fail)
    assert check_filter.main([]) == 1
    assert "filter check failed" in capsys.readouterr().err


def test_fault_message_on_a_halved_filter(monkeypatch, capsys):
    monkeypatch.setattr(check_filter, "Sim", lambda bench, corner: None)
    monkeypatch.setattr(check_filter.fit, "filter_values", lambda sim: dict(TT, r=TT["r"] / 2))
    assert check_filter.main([]) == 1
    assert "outside 3 to 5 MHz" in capsys.readouterr().err
