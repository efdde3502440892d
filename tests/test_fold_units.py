"""Tests of the folding of parallel MOS units in the core's extraction."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("fold_units", ROOT / "layout" / "fold_units.py")
fold_units = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fold_units)

UNIT = "sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=8u"


def mos_lines(lines):
    return [line for line in lines if "sg13_lv_" in line]


def test_units_fold_into_m_with_drain_and_source_either_way():
    netlist = [
        ".subckt core vdd src bias",
        f"X0 src bias vdd vdd {UNIT}",
        f"X1 vdd bias src vdd {UNIT}",
        f"X2 src bias vdd vdd {UNIT}",
        "Cw0 src vdd 1e-15",
        ".ends core",
    ]
    folded = fold_units.fold(netlist)
    assert mos_lines(folded) == [f"X0 src bias vdd vdd {UNIT} m=3"]
    assert "Cw0 src vdd 1e-15" in folded
    assert folded[0] == ".subckt core vdd src bias" and folded[-1] == ".ends core"


def test_other_gate_size_or_existing_m_stay_apart_or_add_up():
    netlist = [
        f"X0 a g vdd vdd {UNIT}",
        f"X1 a h vdd vdd {UNIT}",
        "X2 a g vdd vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=16u",
        f"X3 a g vdd vdd {UNIT} m=4",
    ]
    folded = mos_lines(fold_units.fold(netlist))
    assert folded == [
        f"X0 a g vdd vdd {UNIT} m=5",
        f"X1 a h vdd vdd {UNIT} m=1",
        "X2 a g vdd vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=16u m=1",
    ]


def test_hbt_units_keep_their_own_instances():
    netlist = ["X5 col base vss vss npn13g2 nx=1", "X6 col base vss vss npn13g2 nx=1"]
    assert fold_units.fold(netlist) == netlist


def test_a_mos_line_missing_a_node_fails():
    with pytest.raises(ValueError):
        fold_units.fold([f"X0 src bias vdd {UNIT}"])


def test_a_missing_extraction_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        fold_units.main(str(tmp_path / "none.spice"), str(tmp_path / "out.spice"))
