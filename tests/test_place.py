# ------------------------------------------------------------------
# test_place.py    transistor ordering and cell width
# ------------------------------------------------------------------

import math
from dataclasses import replace
from pathlib import Path

import pytest

from identicalvoter.layout import netlist
from identicalvoter.layout.build import main
from identicalvoter.layout.floorplan import make_floorplan
from identicalvoter.layout.grid import build_grid
from identicalvoter.layout.place import PlacementError, fold, place
from identicalvoter.layout.rules import Rules

CASES = Path(__file__).parent / "cases"
SITE  = 0.48


@pytest.fixture
def rules(pdk_root):
    return Rules.load()


def expected_width(rules, device_columns):
    # contacted gate pitch and side margin, worked out here from the rule values
    landing = rules["M1_a"] / 2 + rules["M1_c1"]
    pad     = rules["Cnt_a"] / 2 + rules["Cnt_d"]
    half    = max(rules["M1_b"] + rules["M1_a"] / 2 + landing, rules["Gat_b"] + rules["Gat_a"] / 2 + pad)
    margin  = max(rules["Act_b"] / 2 + rules["Cnt_a"] / 2 + rules["Cnt_c"], rules["M1_b"] / 2 + landing,
                  rules["Gat_b"] / 2 + pad)
    half    = math.ceil(round(half / rules["grid"], 6)) * rules["grid"]
    margin  = math.ceil(round(margin / rules["grid"], 6)) * rules["grid"]
    span    = 2 * device_columns * half + 2 * margin
    return math.ceil(round(span / SITE, 6)) * SITE


@pytest.mark.parametrize("name, columns", [("cell_nand2", 2), ("cell_two_switches", 3)])
def test_width_from_rule_values(rules, name, columns):
    cell = netlist.read(CASES / f"{name}.spice")
    placement = place(cell.name, cell.devices)
    assert placement.columns == columns
    plan = make_floorplan(cell.name, build_grid(rules), placement, cell.ports)
    assert plan.width == pytest.approx(expected_width(rules, columns))


def test_nand_shares_its_diffusion(rules):
    cell = netlist.read(CASES / "cell_nand2.spice")
    plan = make_floorplan(cell.name, build_grid(rules), place(cell.name, cell.devices), cell.ports)
    assert plan.width == pytest.approx(2.40)


def test_infeasible_order_fails(rules):
    cell = netlist.read(CASES / "cell_nand2.spice")
    with pytest.raises(PlacementError, match="INFEASIBLE"):
        place(cell.name, cell.devices, max_columns=1)


def test_infeasible_cell_writes_nothing(tmp_path, capsys):
    assert main(["cell_narrow", "--build", str(tmp_path), "--cells-folder", str(CASES)]) == 1
    assert "cell_narrow" in capsys.readouterr().err
    assert not [path for path in tmp_path.rglob("*") if path.is_file()]


def test_fold_just_past_the_row(rules):
    grid   = build_grid(rules)
    limit  = round(grid.nmos_top_max - grid.nmos_bottom, 6)
    cell   = netlist.read(CASES / "cell_nand2.spice")
    device = cell.devices[0]
    at_limit   = replace(device, w=limit)
    past_limit = replace(device, w=round(limit + rules["grid"], 6))

    assert fold([at_limit], limit, 9.0, rules["grid"]) == [at_limit]
    fingers = fold([past_limit], limit, 9.0, rules["grid"])
    assert [finger.name for finger in fingers] == [f"{device.name}_f0", f"{device.name}_f1"]
    assert sum(finger.w for finger in fingers) == pytest.approx(past_limit.w, abs=2 * rules["grid"])


def test_device_too_wide_for_its_row(rules):
    grid      = build_grid(rules)
    cell      = netlist.read(CASES / "cell_nand2.spice")
    placement = place(cell.name, cell.devices)
    wide      = placement.nmos[0]
    placement.nmos[0] = replace(wide, device=replace(wide.device, w=round(grid.nmos_top_max - grid.nmos_bottom + 0.005, 6)))
    with pytest.raises(ValueError, match="does not fit its row"):
        make_floorplan(cell.name, grid, placement, cell.ports)
