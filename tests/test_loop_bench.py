"""Known-answer tests for the PFD release rule of benches/loop.py."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

_path = Path(__file__).resolve().parent.parent / "benches" / "loop.py"
_spec = importlib.util.spec_from_file_location("loop_bench", _path)
loop = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(loop)

T = 10e-9


def test_release_half_way_in_the_gap():
    r = np.array([20.0, 22.5, 25.0, 27.5]) * 1e-9
    # feedback 1.08 ns behind: the gap from the previous f_k to r_k is 8.92 ns
    releases = loop.release_times(r, r + 1.08e-9, T)
    assert np.allclose(releases, r - 4.46e-9, rtol=0, atol=1e-15)


@pytest.mark.parametrize("error", [3e-9, -3e-9, 4.9e-9, -4.9e-9, 0.0])
def test_release_a_quarter_period_from_both_edges(error):
    r = np.array([20.0, 22.5]) * 1e-9
    f = r + error
    releases = loop.release_times(r, f, T)
    for edge in (r, f, r - T, f - T):
        assert np.all(np.abs(releases - edge) >= (T - abs(error)) / 2 - 1e-15)
    assert np.all(releases < np.minimum(r, f))
    assert np.all(releases > np.maximum(r, f) - T)


def test_release_unequal_errors_in_both_orders():
    r = np.array([20.0, 22.5]) * 1e-9
    a = loop.release_times(r, r + np.array([1e-9, -2e-9]), T)
    b = loop.release_times(r, r + np.array([-2e-9, 1e-9]), T)
    assert np.allclose(a, r + np.array([-4.5e-9, -6e-9]), rtol=0, atol=1e-15)
    assert np.allclose(b, r + np.array([-6e-9, -4.5e-9]), rtol=0, atol=1e-15)


@pytest.mark.parametrize("r, f", [
    ([20e-9], [26e-9]),
    ([20e-9], [14e-9]),
    ([20e-9, 22.5e-9], [21e-9]),
    ([], []),
])
def test_release_refuses(r, f):
    with pytest.raises(ValueError):
        loop.release_times(r, f, T)
