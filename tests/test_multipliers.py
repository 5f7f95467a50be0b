import os
from pathlib import Path

import pytest

import multipliers

NFET = "sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58"


def test_tree_has_no_shared_draws():
    assert multipliers.tree_faults() == []


def test_mosfet_with_m_and_mult_passes():
    assert multipliers.faults(f"x1 d g s b {NFET} m=4 mult=4 $ four units") == []


def test_mosfet_with_m_alone_fails():
    assert len(multipliers.faults(f"x1 d g s b {NFET} m=4 $ four units")) == 1


def test_mosfet_with_unequal_mult_fails():
    assert len(multipliers.faults(f"x1 d g s b {NFET} m=4 mult=2")) == 1


def test_parameter_expressions_compare_as_written():
    good = "xs bp sw bn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 m={units} mult={units}"
    bad = "xs bp sw bn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 m={units} mult={nvar}"
    assert multipliers.faults(good) == []
    assert len(multipliers.faults(bad)) == 1


def test_mim_needs_mult_and_mf_alone_fails():
    mim = "xc a b sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35"
    assert multipliers.faults(f"{mim} m=8 mult=8") == []
    assert len(multipliers.faults(f"{mim} m=8")) == 1
    assert len(multipliers.faults(f"{mim} m=8 mf=8")) == 1


def test_varactor_takes_vm_not_m():
    var = "xv g w vss sky130_fd_pr__cap_var_hvt w=3 l=0.18"
    assert multipliers.faults(f"{var} vm={{nvar}}") == []
    assert len(multipliers.faults(f"{var} m={{nvar}}")) == 1
    assert len(multipliers.faults(f"{var} m=4 vm=4")) == 1


def test_resistor_with_m_needs_mult():
    res = "xr a b vss sky130_fd_pr__res_high_po_0p35 l=5"
    assert multipliers.faults(f"{res} m=2 mult=2") == []
    assert len(multipliers.faults(f"{res} m=2")) == 1


def test_continuation_line_is_read():
    assert len(multipliers.faults(f"x1 d g s b {NFET}\n+ m=4")) == 1
    assert multipliers.faults(f"x1 d g s b {NFET}\n+ m=4 mult=4") == []


def test_comment_after_dollar_is_not_a_field():
    assert len(multipliers.faults(f"x1 d g s b {NFET} m=4 $ mult=4 in the comment only")) == 1


def test_comment_lines_are_skipped():
    assert multipliers.faults(f"* x1 d g s b {NFET} m=4") == []


def test_missing_folder_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        multipliers.tree_faults(tmp_path)


def test_kit_multiplier_names_are_the_kits_own():
    kit = os.environ.get("PDK_ROOT", "/opt/pdk")
    assert "mult" in multipliers.kit_parameters(kit, "cap_mim")
    assert "mf" not in multipliers.kit_parameters(kit, "cap_mim")
    assert "vm" in multipliers.kit_parameters(kit, "cap_var")


def test_kit_file_without_the_device_fails(tmp_path):
    folder = tmp_path / "sky130A/libs.tech/combined/continuous"
    folder.mkdir(parents=True)
    (folder / "models_capacitors.spice").write_text(".subckt other a b w=1\n.ends\n")
    with pytest.raises(ValueError):
        multipliers.kit_parameters(tmp_path, "cap_mim")
