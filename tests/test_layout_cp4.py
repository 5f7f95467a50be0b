import sys
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import cp4  # noqa: E402

SCHEMATIC = ROOT / "spice" / "cp4.spice"


def test_every_finger_is_placed_once():
    _, devices = cp4.read_schematic(SCHEMATIC)
    rows = cp4.build_rows(devices)
    placed = Counter()
    for row in rows:
        for unit in row["units"]:
            if unit.device and unit.name != "res":
                placed[unit.device] += unit.fingers
    for name, dev in devices.items():
        if "fet" in dev["model"]:
            assert placed[name] * cp4.FINGER_WIDTH.get(name, dev["w"]) == pytest.approx(dev["m"] * dev["w"]), name


def test_rows_keep_their_supply_as_body():
    _, devices = cp4.read_schematic(SCHEMATIC)
    devices["xpw1"]["nets"][3] = "vss"
    with pytest.raises(ValueError, match="xpw1"):
        cp4.build_rows(devices)


def test_a_device_left_out_of_the_rows_fails(tmp_path):
    text = SCHEMATIC.read_text().replace(".ends cp4", "xextra a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends cp4")
    path = tmp_path / "cp4.spice"
    path.write_text(text)
    _, devices = cp4.read_schematic(path)
    with pytest.raises(ValueError, match="xextra"):
        cp4.build_rows(devices)


def test_no_subckt_line_fails(tmp_path):
    path = tmp_path / "cp4.spice"
    path.write_text("xa a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n")
    with pytest.raises(ValueError, match="subckt"):
        cp4.read_schematic(path)


def test_pfd_lines_sit_between_shields():
    nets = {"dn1", "dn2", "upb1", "nb", "pb", "en", "nu1", "vss"}
    order = cp4.shielded(nets)
    assert order[0] == "vss"
    for index, net in enumerate(order):
        if net in cp4.PULSED:
            assert cp4.is_shield(order[index - 1]) and cp4.is_shield(order[index + 1]), order
    assert {net for net in order if not cp4.is_shield(net)} == nets
    assert len(set(order)) == len(order)


def test_nets_without_pfd_lines_take_no_shield():
    order = cp4.shielded({"nb", "pb", "vdd"})
    assert order == ["vdd", "nb", "pb"]


def test_pfd_lines_get_the_wider_gap():
    order = ["vss", "shield1", "dn1", "shield2", "nb"]
    assert [cp4.gap(order, k, 0.3) for k in range(4)] == [0.3, cp4.LINE_SPACE, cp4.LINE_SPACE, 0.3]


def test_block_is_drawn_with_ports_on_the_spine(tmp_path):
    canvas = cp4.build(SCHEMATIC)
    box = canvas.top.dbbox()
    assert 50 < box.width() < 200 and 100 < box.height() < 300
    texts = {shape.text_string for shape in canvas.top.shapes(canvas.index["met3_label"]).each() if shape.is_text()}
    ports, _ = cp4.read_schematic(SCHEMATIC)
    assert texts == set(ports)
