"""The charge a cycle against skew, on waveforms with a known pump gain."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop_charge  # noqa: E402

VDD = 1.8
PERIOD = 10e-9
CAPS = dict(c=80e-12, c1=0.35e-12, c2=0.7e-12, c_pump=0.55e-12, c_vco=0.6e-12)


def clock(t, edges, width=2e-9):
    v = np.zeros_like(t)
    for e in edges:
        v += VDD * np.clip((t - e) / 40e-12, 0, 1) * np.clip((e + width - t) / 40e-12, 0, 1)
    return v


def run(icp=1e-3, skews=(200e-12, 120e-12, 60e-12, -30e-12, -10e-12, 20e-12), offset=0.0):
    """Waveforms of len(skews) whole cycles: every PFD sees skews[n], the filter charges icp a s."""
    t = np.arange(0, (len(skews) + 1) * PERIOD + 3e-9, 5e-12)
    ref = 1e-9 + PERIOD * np.arange(len(skews) + 1)
    data = {"time": t, "v(ref)": clock(t, ref)}
    for k in range(1, 5):
        taps = ref + (k - 1) * PERIOD / 4 + 0.3e-9
        data[f"v(r{k})"] = clock(t, taps)
        data[f"v(f{k})"] = clock(t, taps + np.append(skews, 0.0))
    # all charge lands on vz at the cycle's last event; the other nodes sit still
    q = np.zeros_like(t)
    for n, s in enumerate(skews):
        q += np.where(t >= ref[n] + 0.9 * PERIOD, 4 * icp * s + offset, 0.0)
    data["v(xloop.vz)"] = 0.9 + q / CAPS["c"]
    data["v(xloop.cp_out)"] = np.full_like(t, 0.9)
    data["v(vctrl)"] = np.full_like(t, 0.9)
    return data


def test_known_gain_and_offset():
    rows = loop_charge.cycle_charges(run(icp=1e-3, offset=-3e-15), VDD, **CAPS)
    assert rows.shape[0] == 6
    gain, offset = loop_charge.gain(rows)
    assert gain == pytest.approx(4e-3, rel=1e-3)        # four PFDs of 1 mA each here
    assert offset == pytest.approx(-3e-15, abs=0.05e-15)


def test_half_gain_reads_half():
    rows = loop_charge.cycle_charges(run(icp=0.5e-3), VDD, **CAPS)
    assert loop_charge.gain(rows)[0] == pytest.approx(2e-3, rel=1e-3)


def test_sign_follows_the_skew():
    # feedback early on every tap: negative skew, negative charge, the gain stays positive
    rows = loop_charge.cycle_charges(run(skews=(-200e-12, -100e-12, -50e-12, -20e-12)), VDD, **CAPS)
    assert np.all(rows[:, 1] < 0) and np.all(rows[:, 2] < 0)
    assert loop_charge.gain(rows)[0] == pytest.approx(4e-3, rel=1e-3)
    # charge flowing the wrong way reads a negative gain, never a positive one
    flipped = rows.copy()
    flipped[:, 2] *= -1
    assert loop_charge.gain(flipped)[0] < 0


def test_window_picks_the_cycles():
    rows = loop_charge.cycle_charges(run(), VDD, **CAPS)
    assert loop_charge.gain(rows, t_from=20e-9)[0] == pytest.approx(4e-3, rel=1e-3)
    with pytest.raises(ValueError):
        loop_charge.gain(rows, t_from=45e-9)


def test_missing_or_garbled_input_fails():
    data = run()
    del data["v(f3)"]
    with pytest.raises(ValueError):
        loop_charge.cycle_charges(data, VDD, **CAPS)
    with pytest.raises(ValueError):
        loop_charge.cycle_charges(run(), VDD, **dict(CAPS, c=float("nan")))
    flat = run(skews=(50e-12,) * 5)
    with pytest.raises(ValueError):
        loop_charge.gain(loop_charge.cycle_charges(flat, VDD, **CAPS))
