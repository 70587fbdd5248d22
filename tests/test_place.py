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

CASES        = Path(__file__).parent / "cases"
SITE         = 0.48
PSD_OVERHANG = 0.07


@pytest.fixture
def rules(pdk_root):
    return Rules.load()


def expected_width(rules, device_columns):
    # contacted gate pitch and side margin, worked out here from the rule values
    landing = rules["M1_a"] / 2 + rules["M1_c1"]
    pad     = rules["Cnt_a"] / 2 + rules["Cnt_d"]
    half    = max(rules["M1_b"] + rules["M1_a"] / 2 + landing, rules["Gat_b"] + rules["Gat_a"] / 2 + pad)
    reach   = rules["Cnt_a"] / 2 + rules["Cnt_c"]
    margin  = max(rules["Act_b"] / 2 + reach, rules["pSD_c"] - PSD_OVERHANG + reach, rules["M1_b"] / 2 + landing,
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


# ------------------------------------------------------------------
# Split gate lines
# ------------------------------------------------------------------

def test_switch_on_split_gate_lines(rules):
    grid = build_grid(rules)
    cell = netlist.read(CASES / "cell_switch.spice")

    # one column on split lines, two without them
    placement = place(cell.name, cell.devices, split_widths=grid.split_widths)
    assert placement.columns == 1 and placement.split_columns() == [0]
    plan = make_floorplan(cell.name, grid, placement, cell.ports)
    assert plan.width == pytest.approx(expected_width(rules, 1))
    assert place(cell.name, cell.devices).columns == 2

    # Each half has its own contact row, one pitch either side of the shared gate row, so
    # the two pads keep the poly space.
    lines = sorted(plan.gate_lines, key=lambda line: line.bottom)
    assert [(line.column, line.net) for line in lines] == [(1, "CN"), (1, "CP")]
    low, high = (plan.y[line.rows[0]] for line in lines)
    pad = rules["Cnt_a"] / 2 + rules["Cnt_d"]
    assert high - low - 2 * pad >= rules["Gat_b"] - 1e-9
    assert lines[0].top < lines[1].bottom

    # the raised PMOS clears its own contact
    pmos = [active for active in plan.actives if active[0]][0]
    assert pmos[2] >= high + rules["Cnt_a"] / 2 + rules["Cnt_e"] - 1e-9


def test_switch_too_wide_to_split(rules):
    grid = build_grid(rules)
    cell = netlist.read(CASES / "cell_switch.spice")
    pmos = [device for device in cell.devices if device.is_pmos][0]
    wide = [replace(device, w=round(grid.split_widths[1] + rules["grid"], 6)) if device is pmos else device
            for device in cell.devices]
    assert place(cell.name, wide, split_widths=grid.split_widths).columns == 2


# ------------------------------------------------------------------
# Routability term
# ------------------------------------------------------------------

def half_column_spans(placement):
    points = {}
    for row in (placement.nmos, placement.pmos):
        for column, placed in row.items():
            points.setdefault(placed.device.gate, []).append(2 * column + 1)
            points.setdefault(placed.left, []).append(2 * column)
            points.setdefault(placed.right, []).append(2 * column + 2)
    return [(min(spots), max(spots)) for net, spots in points.items() if net not in ("VDD", "VSS") and len(spots) > 1]


# Worked out over every order and flip of the four devices: the narrowest orders are five
# columns wide. The shortest of them, 15 half columns of wire, have three nets across some
# half column, while the best with two nets across any half column needs 17. Seven columns
# are allowed, so that the row has room for its diffusion breaks.
@pytest.mark.parametrize("reverse", [False, True])
def test_crossing_outranks_wire_length(reverse):
    cell    = netlist.read(CASES / "cell_crossing.spice")
    devices = list(reversed(cell.devices)) if reverse else cell.devices
    placement = place(cell.name, devices, max_columns=7)
    spans  = half_column_spans(placement)
    across = max(sum(1 for low, high in spans if low < position < high) for position in range(1, 14))
    assert placement.columns == 5
    assert placement.crossing == across == 2
    assert sum(high - low for low, high in spans) == 17


# ------------------------------------------------------------------
# Devices too narrow to hold a contact
# ------------------------------------------------------------------

# A contact row needs the contact and its enclosure inside the active, worked out here
# from the rule values: the first row above the PMOS bottom and the first above the NMOS bottom.
def test_least_contacted_widths(rules):
    grid   = build_grid(rules)
    reach  = rules["Cnt_a"] / 2 + rules["Cnt_c"]
    pmos   = round(min(y + reach for y in grid.rows if y - reach >= grid.split_pmos_bottom - 1e-9) - grid.split_pmos_bottom, 6)
    nmos   = round(min(y + reach for y in grid.rows if y - reach >= grid.nmos_bottom - 1e-9) - grid.nmos_bottom, 6)
    step   = rules["grid"]
    assert grid.holds_contact(True, pmos) and not grid.holds_contact(True, round(pmos - step, 6))
    assert grid.holds_contact(False, nmos) and not grid.holds_contact(False, round(nmos - step, 6))


# The first order without the rule puts the 0.42 um PMOS at the end of its row, where its
# supply slot has no contact row and the floorplan stops.
def test_narrow_device_sits_between_wider_ones(rules):
    grid   = build_grid(rules)
    cell   = netlist.read(CASES / "cell_narrow_pmos.spice")
    narrow = {device.name for device in cell.devices if not grid.holds_contact(device.is_pmos, device.w)}
    assert narrow == {"XP0"}

    placement = place(cell.name, cell.devices, split_widths=grid.split_widths, narrow=narrow)
    column    = placement.order["XP0"]
    neighbours = {placement.pmos[side].device.name for side in (column - 1, column + 1) if side in placement.pmos}
    assert neighbours == {"XP1", "XP2"}
    make_floorplan(cell.name, grid, placement, cell.ports)


def test_narrow_device_alone_in_its_row_fails(rules):
    cell = netlist.read(CASES / "cell_narrow_pmos.spice")
    with pytest.raises(PlacementError, match="XP0 is too narrow to hold a contact"):
        place(cell.name, [device for device in cell.devices if device.name in ("XN0", "XP0")], narrow={"XP0"})


# ------------------------------------------------------------------
# Edge groups
# ------------------------------------------------------------------

def test_edge_groups_take_the_outer_columns(rules):
    cell      = netlist.read(CASES / "cell_nand2.spice")
    placement = place(cell.name, cell.devices, edges=(("XN1",), ("XP1",)))
    assert placement.order["XN1"] == 0
    assert placement.order["XP1"] == placement.columns - 1


def test_edge_group_of_no_device_fails(rules):
    cell = netlist.read(CASES / "cell_nand2.spice")
    with pytest.raises(PlacementError, match="edge group XQ9 names no device"):
        place(cell.name, cell.devices, edges=(("XQ9",), ("XP1",)))
