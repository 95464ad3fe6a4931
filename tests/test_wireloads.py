"""tools/wireloads.py: which cell each extracted capacitor goes to, and the rewritten files."""

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
SPEC = importlib.util.spec_from_file_location("wireloads", ROOT / "tools" / "wireloads.py")
wireloads = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(wireloads)
CASE = ROOT / "tests" / "cases" / "wire_ext.spice"


@pytest.fixture
def loads(monkeypatch):
    monkeypatch.chdir(ROOT)
    return wireloads.wire_loads(str(CASE), "layout/core.tcl", 5e-15)


def femto(value):
    return round(value * 1e15, 3)


def test_a_coupling_inside_a_cell_takes_the_mean_over_its_instances(loads):
    # XD1 and XD4 are two of the doccii's instances in the placement table
    assert femto(loads["doccii"][("B", "BR")]) == 20


def test_a_net_on_a_pin_takes_the_pin_name_inside_the_cell(loads):
    # P1 is the X pin of XD1
    assert femto(loads["doccii"][("SNB", "X")]) == 8


def test_a_small_coupling_to_a_pin_goes_to_ground_on_both_ends_in_their_own_cells(loads):
    assert femto(loads["doccii"][("SAN", "VSS")]) == 1
    assert ("X", "VSS") not in loads["doccii"]
    assert femto(loads["core"][("P1", "VSS")]) == 2 + 3


def test_coa_nets_and_core_nets(loads):
    # one COA instance holds nets here (C2_X3 too, so the mean is over two)
    assert femto(loads["coa"][("G", "VSS")]) == 50
    assert femto(loads["coa"][("G", "P")]) == 6
    assert femto(loads["coa"][("X3", "VSS")]) == 20
    assert femto(loads["core"][("P1", "V2P")]) == 101


def test_a_coupling_between_two_instances_goes_to_ground_on_both(loads):
    assert femto(loads["doccii"][("B", "VSS")]) == 4
    assert femto(loads["doccii"][("NB", "VSS")]) == 4


def test_supplies_alone_carry_nothing(loads):
    assert all("VDD" not in pair for cell in loads.values() for pair in cell)


def test_rewriting_is_stable(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    for path in list(wireloads.SPICE_TARGETS.values()) + list(wireloads.SCHEMATIC_TARGETS.values()):
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / path, tmp_path / path)
    loads = wireloads.wire_loads(str(CASE), "layout/core.tcl", 5e-15)
    texts = []
    for _ in range(2):
        wireloads.write_all(loads, str(tmp_path))
        texts.append([(tmp_path / path).read_text() for path in wireloads.SPICE_TARGETS.values()]
                     + [(tmp_path / path).read_text() for path in wireloads.SCHEMATIC_TARGETS.values()])
    assert texts[0] == texts[1]
    core = (tmp_path / "spice" / "core.spice").read_text()
    assert "Cwire_P1_V2P P1 V2P 101f" in core
    assert core.rstrip().endswith(".ends core")
    assert "name=Cwire_B_BR m=1 value=20f" in (tmp_path / "cells" / "doccii.sch").read_text()


def test_a_file_without_the_mark_fails(tmp_path):
    path = tmp_path / "plain.spice"
    path.write_text(".subckt plain A B\nR1 A B 1k\n.ends\n")
    with pytest.raises(SystemExit):
        wireloads.write_spice(str(path), [])
