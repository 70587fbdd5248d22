# ------------------------------------------------------------------
# test_capacity.py    capacity constraints and learnt routing conflicts
# ------------------------------------------------------------------

from pathlib import Path
from types import SimpleNamespace

import pytest

from identicalvoter.layout import netlist
from identicalvoter.layout.build import BuildError, tracks
from identicalvoter.layout.floorplan import make_floorplan, make_problem
from identicalvoter.layout.grid import build_grid
from identicalvoter.layout.place import Learnt, PlacementError, learn, place
from identicalvoter.layout.route import SOLVES, RoutingError, route
from identicalvoter.layout.rules import Rules

CASES = Path(__file__).parent / "cases"
LIMIT = 20_000_000


@pytest.fixture
def grid(pdk_root):
    return build_grid(Rules.load())


def routed(cell, grid, order, capacity, learnt=(), solves=SOLVES):
    placement = place(cell.name, cell.devices, given=order, capacity=capacity, learnt=learnt)
    problem   = make_problem(make_floorplan(cell.name, grid, placement, []))
    return placement, problem, route(problem, solves=solves, rlimit=LIMIT)


# ------------------------------------------------------------------
# Tracks of the kit's grid
# ------------------------------------------------------------------

# Nine rows. The lowest NMOS contact row is row 1, so a VSS contact holds rows 0 and 1,
# and the highest PMOS contact row is row 7, so a VDD contact holds rows 7 and 8. The
# band adds Metal2 on every second row, five of nine.
def test_tracks_of_the_kit_grid(grid):
    cell = netlist.read(CASES / "cell_bus.spice")
    plain = tracks(grid, cell.devices, None, False, [], [], None)
    assert (plain.rows, plain.vss_rows, plain.vdd_rows, plain.metal2_tracks) == (9, 2, 2, 0)
    assert tracks(grid, cell.devices, None, True, [], [], None).metal2_tracks == 5


# ------------------------------------------------------------------
# A bus across a supply column
# ------------------------------------------------------------------

# Nested gate nets cross the middle VSS column, which holds 9 - 2 = 7 tracks.
def nested(inner):
    names = [f"XL{index}" for index in range(1, inner + 1)] + [f"XR{index}" for index in range(inner, 0, -1)]
    for index in range(inner + 1, 9):
        names += [f"XL{index}", f"XR{index}"]
    return {name: (column, False) for column, name in enumerate(names)}


def test_bus_at_the_limit_is_placed_and_routes(grid):
    cell = netlist.read(CASES / "cell_bus.spice")
    capacity = tracks(grid, cell.devices, None, False, [], [], None)
    _, _, (routing, _) = routed(cell, grid, nested(7), capacity)
    assert routing.solve == "poly_metal1"


def test_bus_one_track_past_the_limit_is_excluded(grid):
    cell = netlist.read(CASES / "cell_bus.spice")
    capacity = tracks(grid, cell.devices, None, False, [], [], None)
    with pytest.raises(PlacementError, match="INFEASIBLE"):
        place(cell.name, cell.devices, given=nested(8), capacity=capacity)
    assert place(cell.name, cell.devices, given=nested(8)).columns == 16


# ------------------------------------------------------------------
# Learnt conflicts (design review F2 and R3)
# ------------------------------------------------------------------

# cell_strap: gate nets cross the output X of an inverter, whose NMOS and PMOS contacts
# are joined in one column. With three nets across X neither solve routes. With two,
# Metal1 alone is unsat and Metal2 straps route it, the case of design review R3.
THREE = {"XL1": (0, False), "XL2": (1, False), "XL3": (2, False), "XL4": (3, False), "XR4": (4, False),
         "XN": (5, False), "XP": (5, False), "XR3": (7, False), "XR2": (8, False), "XR1": (9, False)}
TWO   = {"XL1": (0, False), "XL2": (1, False), "XL3": (2, False), "XR3": (3, False), "XL4": (4, False),
         "XR4": (5, False), "XN": (6, False), "XP": (6, False), "XR2": (8, False), "XR1": (9, False)}


@pytest.fixture
def strap(grid):
    cell = netlist.read(CASES / "cell_strap.spice")
    return cell, tracks(grid, cell.devices, None, False, [], [], None)


def failed_conflict(cell, grid, capacity, order):
    placement = place(cell.name, cell.devices, given=order, capacity=capacity)
    problem   = make_problem(make_floorplan(cell.name, grid, placement, []))
    with pytest.raises(RoutingError) as failure:
        route(problem, rlimit=LIMIT)
    return placement, problem, failure.value


def test_last_solve_names_its_conflict(grid, strap):
    cell, capacity = strap
    placement, problem, failure = failed_conflict(cell, grid, capacity, THREE)
    assert failure.core and set(failure.core) <= set(range(problem.columns))
    conflict = learn(placement, problem, failure.core)
    assert conflict.width == placement.columns
    assert {net for net, _ in conflict.spans} >= {"X"}


def test_learnt_conflict_keeps_the_strapped_order(grid, strap):
    cell, capacity = strap
    placement, problem, failure = failed_conflict(cell, grid, capacity, THREE)
    conflict = learn(placement, problem, failure.core)
    with pytest.raises(PlacementError, match="INFEASIBLE"):
        place(cell.name, cell.devices, given=THREE, capacity=capacity, learnt=[conflict])
    _, _, (routing, attempts) = routed(cell, grid, TWO, capacity, learnt=[conflict])
    assert routing.solve == "poly_metal1_metal2"
    assert attempts == [f"poly_metal1 unsat at rlimit {LIMIT}"]


# The hazard of design review F2: a conflict of the Metal1 solve removes the order
# that Metal2 routes, which is why the sequence learns only from its last solve.
def test_first_solve_conflict_would_remove_the_strapped_order(grid, strap):
    cell, capacity = strap
    placement = place(cell.name, cell.devices, given=TWO, capacity=capacity)
    problem   = make_problem(make_floorplan(cell.name, grid, placement, []))
    with pytest.raises(RoutingError) as failure:
        route(problem, solves=SOLVES[:1], rlimit=LIMIT)
    conflict = learn(placement, problem, failure.value.core)
    with pytest.raises(PlacementError, match="INFEASIBLE"):
        place(cell.name, cell.devices, given=TWO, capacity=capacity, learnt=[conflict])


def test_stopped_solve_names_no_conflict(grid, strap):
    cell, capacity = strap
    placement = place(cell.name, cell.devices, given=THREE, capacity=capacity)
    problem   = make_problem(make_floorplan(cell.name, grid, placement, []))
    with pytest.raises(RoutingError, match="canceled|max. resource limit") as failure:
        route(problem, rlimit=1)
    assert failure.value.core is None


def test_conflict_of_an_unknown_net_fails(strap):
    cell, capacity = strap
    conflict = Learnt(width=10, devices=(), spans=(("W", (0, 4)),))
    with pytest.raises(PlacementError, match="the net W"):
        place(cell.name, cell.devices, capacity=capacity, learnt=[conflict])


# A contact that may stand three rows or more from its rail may be strapped, and then
# holds two Metal1 rows, so the lesser of the two counts stands in either order.
@pytest.mark.parametrize("nmos, pmos, vss, vdd", [
    ([1, 2], [5, 6, 7], 2, 2),
    ([4, 5], [2, 3],    2, 2),
    ([0],    [8],       1, 1),
])
def test_supply_rows_take_the_lesser_count(grid, nmos, pmos, vss, vdd):
    rows = {(grid.nmos_bottom, grid.nmos_top_max): nmos, (grid.pmos_bottom, grid.pmos_top_max): pmos}
    stub = SimpleNamespace(rows=grid.rows, nmos_bottom=grid.nmos_bottom, nmos_top_max=grid.nmos_top_max,
                           pmos_bottom=grid.pmos_bottom, pmos_top_max=grid.pmos_top_max,
                           rows_within=lambda bottom, top: rows[(bottom, top)], columns_for=grid.columns_for)
    cell = netlist.read(CASES / "cell_bus.spice")
    capacity = tracks(stub, cell.devices, None, False, [], [], None)
    assert (capacity.vss_rows, capacity.vdd_rows) == (vss, vdd)


def test_grid_without_contact_rows_fails(grid):
    stub = SimpleNamespace(rows=grid.rows, nmos_bottom=0, nmos_top_max=0, pmos_bottom=0, pmos_top_max=0,
                           rows_within=lambda bottom, top: [], columns_for=grid.columns_for)
    cell = netlist.read(CASES / "cell_bus.spice")
    with pytest.raises(BuildError, match="no contact row"):
        tracks(stub, cell.devices, None, False, [], [], None)
