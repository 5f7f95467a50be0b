import math

import pytest

import corners


def lines(text, start):
    return [line for line in text.splitlines() if line.startswith(start)]


def test_header_of_a_corner():
    text = corners.header("tt")
    assert text.splitlines()[0] == "* tt"
    assert lines(text, ".param MC_MM_SWITCH") == [".param MC_MM_SWITCH=0"]
    assert lines(text, ".option seed") == [".option seed=1"]
    assert lines(text, ".temp") == [".temp 27"]
    assert lines(text, ".param vdd") == [".param vdd=1.8"]
    assert any(line.endswith("combined/corners/tt.spice") for line in lines(text, ".include "))


def test_header_with_seed_and_supply():
    text = corners.header("ss", seed=305, vdd=1.65)
    assert text.splitlines()[0] == "* ss sample 305 at 1.65 V"
    assert lines(text, ".param MC_MM_SWITCH") == [".param MC_MM_SWITCH=1"]
    assert lines(text, ".option seed") == [".option seed=305"]
    assert lines(text, ".temp") == [".temp 125"]
    assert lines(text, ".param vdd") == [".param vdd=1.65"]


def test_header_with_either_alone():
    seeded = corners.header("ff", seed=7)
    assert seeded.splitlines()[0] == "* ff sample 7"
    assert lines(seeded, ".param vdd") == [".param vdd=1.89"] and lines(seeded, ".option seed") == [".option seed=7"]
    supplied = corners.header("ff", vdd="1.8")
    assert supplied.splitlines()[0] == "* ff at 1.8 V"
    assert lines(supplied, ".param vdd") == [".param vdd=1.8"] and lines(supplied, ".param MC_MM_SWITCH") == [
        ".param MC_MM_SWITCH=0"]


def test_supply_changes_only_the_title_and_the_supply():
    plain, supplied = corners.header("ss").splitlines(), corners.header("ss", vdd=1.62).splitlines()
    changed = [(a, b) for a, b in zip(plain, supplied) if a != b]
    assert len(plain) == len(supplied)
    assert changed == [("* ss", "* ss at 1.62 V"), (".param vdd=1.71", ".param vdd=1.62")]


def test_supply_of_each_corner():
    assert [corners.supply(corner) for corner in ("tt", "ss", "ff")] == [1.8, 1.71, 1.89]
    assert corners.supply("tt", 1.62) == 1.62


@pytest.mark.parametrize("vdd", [0.0, -1.8, math.nan, math.inf, "abc"])
def test_header_refuses_a_garbled_supply(vdd):
    with pytest.raises(ValueError):
        corners.header("tt", vdd=vdd)


def test_header_of_an_unknown_corner_fails():
    with pytest.raises(KeyError):
        corners.header("fs")
