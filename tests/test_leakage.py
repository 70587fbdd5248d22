# ------------------------------------------------------------------
# test_leakage.py    leakage against a second simulation and the comparison
# ------------------------------------------------------------------

from pathlib import Path

import pytest

from identicalvoter.models import characterise, spice, verilog
from identicalvoter.studies import compare

ROOT   = Path(__file__).resolve().parent.parent
CELL   = "idv_maj3_1"
STATE  = "A&!B&!C"
LEVELS = {"A": 1, "B": 0, "C": 0}


# The characteriser's figure comes from its own deck. The second simulation has a deck
# of its own in this test, with ngspice's default options, and its power is summed here.
# The schematic serves for both, since the unit tests run before any cell is extracted.
def test_leakage_of_one_state(tmp_path, pdk_root):
    corner  = spice.read_corners(ROOT / "signoff" / "identicalvoter.limits.toml")["tt"]
    model   = verilog.read_model(ROOT / "cells" / f"{CELL}.v", CELL)
    netlist = ROOT / "cells" / f"{CELL}.spice"
    subject = characterise.Subject(CELL, model, netlist, ("A", "B", "C", "Y", "VDD", "VSS"), 0.0)

    # characteriser
    task     = characterise.Leakage(subject)
    done     = characterise.run_tasks([task], corner, pdk_root, tmp_path / "characterise", 1)
    states   = {characterise.when(state): watts for state, watts in done[task].result}
    figure   = states[STATE]

    # second simulation
    folder = tmp_path / "second"
    folder.mkdir()
    spice.write_spiceinit(folder, pdk_root)
    lines = [
        "* second simulation of one leakage state",
        f".lib {Path(pdk_root) / spice.MODEL_FOLDER / 'cornerMOSlv.lib'} mos_{corner.process}",
        f".temp {corner.temperature:g}",
        f".include {netlist}",
        f"xcell in_a in_b in_c out supply ground {CELL}",
        f"vsupply supply 0 {corner.vdd}",
        "vground ground 0 0",
        *(f"vin_{pin.lower()} in_{pin.lower()} 0 {level * corner.vdd}" for pin, level in LEVELS.items()),
        ".control",
        "op",
        "let supply = i(vsupply)",
        *(f"let input_{pin.lower()} = i(vin_{pin.lower()})" for pin in LEVELS),
        "let output = v(out)",
        "print supply input_a input_b input_c output",
        "quit",
        ".endc",
        ".end",
    ]
    log    = spice.run("\n".join(lines) + "\n", folder, "second").log
    values = spice.printed_values(log, ["supply", "input_a", "input_b", "input_c", "output"])
    assert values["output"] < 0.1 * corner.vdd

    # Each source delivers its voltage times the current out of its positive end.
    summed = -corner.vdd * values["supply"]
    summed -= sum(level * corner.vdd * values[f"input_{pin.lower()}"] for pin, level in LEVELS.items())
    assert figure == pytest.approx(summed, rel=0.01)

    # A factor of 2 or the state read in the other bit order would lie outside the bound.
    mirrored = states["!A&!B&C"]
    assert abs(mirrored / figure - 1) > 0.05


# The comparison with the kit counts leakage as the Liberty does, the power of every
# source, so its eight states must equal the characteriser's on the same netlist.
def test_comparison_leakage_equals_the_liberty(tmp_path, pdk_root):
    corner  = spice.read_corners(ROOT / "signoff" / "identicalvoter.limits.toml")["tt"]
    model   = verilog.read_model(ROOT / "cells" / f"{CELL}.v", CELL)
    netlist = tmp_path / "netlists" / f"{CELL}.spice"
    netlist.parent.mkdir()
    netlist.write_text((ROOT / "cells" / f"{CELL}.spice").read_text())
    subject = characterise.Subject(CELL, model, netlist, ("A", "B", "C", "Y", "VDD", "VSS"), 0.0)

    # characteriser
    task    = characterise.Leakage(subject)
    done    = characterise.run_tasks([task], corner, pdk_root, tmp_path / "characterise", 1)
    liberty = [watts for _, watts in done[task].result]

    # comparison
    folder = tmp_path / "compare"
    folder.mkdir()
    spice.write_spiceinit(folder, pdk_root)
    report, _ = compare.leakage(compare.MAJ3, corner, netlist.parent, pdk_root, folder, "leakage")

    assert len(report.powers) == len(liberty) == 8
    for code, (one, other) in enumerate(zip(report.powers, liberty)):
        assert one == pytest.approx(other, rel=0.01), f"input code {code:03b}"


def test_power_returned_to_the_sources_fails():
    lines = [f"y_{code} = {1.2 * level}\npower_{code} = 1.8e-10" for code, level in enumerate([0, 0, 0, 1, 0, 1, 1, 1])]
    log   = "\n".join(lines).replace("power_6 = 1.8e-10", "power_6 = -2e-12")
    with pytest.raises(compare.CompareError, match="returns power to its sources at input code 110"):
        compare.read_leakage(log, compare.MAJ3, 1.2)
