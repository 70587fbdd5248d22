# ------------------------------------------------------------------
# test_netlist.py    schematic reader on good and broken sources
# ------------------------------------------------------------------

from pathlib import Path

import pytest

from identicalvoter.layout.netlist import Device, Instance, NetlistError, read, read_all

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


# ------------------------------------------------------------------
# good source
# ------------------------------------------------------------------

def test_good_case():
    subckt = read(CASES / "netlist_good.spice")
    assert subckt.name == "case_mai3"
    assert subckt.ports == ["A", "B", "C", "Y", "VDD", "VSS"]
    assert subckt.nets == ["A", "B", "C", "Y", "VDD", "VSS", "n1", "n2", "p1", "p2"]
    assert [device.is_pmos for device in subckt.devices] == [False] * 5 + [True] * 5

    devices = {device.name: device for device in subckt.devices}
    assert devices["XN2"].w == 0.74 and devices["XN2"].l == 0.13
    assert devices["XN4"] == Device("XN4", "sg13_lv_nmos", "Y", "C", "n2", "VSS", 0.74, 0.13, 1, 1)
    assert devices["xp0"].model == "sg13_lv_pmos"
    assert (devices["XP4"].w, devices["XP4"].ng) == (2.24, 2)


def test_name_chosen():
    assert read(CASES / "netlist_good.spice", "CASE_MAI3").name == "case_mai3"


def test_cells_read():
    sources = sorted((ROOT / "cells").glob("*.spice"))
    assert sources, "no cells/*.spice"
    for source in sources:
        cell = read(source, source.stem)
        assert cell.devices or cell.instances, source.name


def test_hierarchy():
    cell, subckts = read_all(CASES / "netlist_hierarchy.spice", "case_pair")
    assert cell.devices == []
    assert cell.instances == [Instance("x1", "case_inv", ("A", "mid", "VDD", "VSS"), 6),
                              Instance("x2", "case_inv", ("mid", "Y", "VDD", "VSS"), 7)]
    assert cell.nets == ["A", "Y", "VDD", "VSS", "mid"]
    assert [device.name for device in subckts["case_inv"].devices] == ["XN0", "XP0"]


# ------------------------------------------------------------------
# broken sources
# ------------------------------------------------------------------

@pytest.mark.parametrize("case, line, words", [
    ("netlist_unknown_model.spice", 6,  "unknown model sg13_hv_nmos"),
    ("netlist_no_ends.spice",       5,  "has no .ends"),
    ("netlist_few_terminals.spice", 7,  "XP0 has 3 terminals"),
    ("netlist_no_w.spice",          6,  "XN0 has no w"),
    ("netlist_bad_l.spice",         7,  "l=0.13x, not a length"),
    ("netlist_nested.spice",        7,  "second .subckt inside case_outer"),
    ("netlist_repeated.spice",      9,  "second definition of CASE_INV"),
    ("netlist_net_case.spice",      6,  "net vss is spelled VSS"),
    ("netlist_unknown_subckt.spice", 7, "x2 has unknown model case_buf"),
    ("netlist_instance_nets.spice",  7, "x2 has 3 nets, case_inv takes 4"),
])
def test_broken_case(case, line, words):
    with pytest.raises(NetlistError) as error:
        read(CASES / case)
    assert f"{case}:{line}: " in str(error.value)
    assert words in str(error.value)


def test_missing_subckt():
    with pytest.raises(NetlistError, match="no subckt idv_nosuch_1 .*case_mai3 at line 5"):
        read(CASES / "netlist_good.spice", "idv_nosuch_1")


def test_missing_file(tmp_path):
    with pytest.raises(NetlistError, match="absent.spice"):
        read(tmp_path / "absent.spice")
