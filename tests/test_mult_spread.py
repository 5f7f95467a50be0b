"""The multiplier mismatch deck: its four forms, as many copies each, mult only where meant."""
import importlib.util
import re
from pathlib import Path

_path = Path(__file__).resolve().parent.parent / "benches" / "blocks" / "mult_spread.py"
_spec = importlib.util.spec_from_file_location("mult_spread", _path)
mult_spread = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(mult_spread)


def test_each_form_has_its_copies_and_devices():
    deck = mult_spread.deck()
    fets = [line for line in deck.splitlines() if line.startswith("x")]
    for letter, count in (("u", 100), ("a", 100), ("b", 400), ("c", 100)):
        assert sum(1 for line in fets if re.match(rf"x{letter}\d", line)) == count
        sources = [line for line in deck.splitlines() if re.match(rf"i{letter}\d+ ", line)]
        assert len(sources) == 100
        assert all(line.endswith("2u" if letter == "u" else "8u") for line in sources)


def test_mult_stands_only_on_the_m4_mult4_form():
    for line in mult_spread.deck().splitlines():
        if line.startswith("x"):
            assert ("mult=4" in line) == line.startswith("xa")
            assert (" m=4 " in line) == (line.startswith("xa") or line.startswith("xc"))


def test_the_control_reads_every_form():
    deck = mult_spread.deck()
    assert "foreach form u a b c" in deck and "while k < 100" in deck
    assert deck.rstrip().endswith(".end")
