# ------------------------------------------------------------------
# test_capacity.py    capacity constraints and learnt routing conflicts
# ------------------------------------------------------------------

from pathlib import Path
from types import SimpleNamespace

import pytest

from identicalvoter.layout import netlist
from identicalvoter.layout.build import BuildError, pad_tracks, solve_sequence, tap_costs, tracks
from identicalvoter.layout.floorplan import make_floorplan, make_problem
from identicalvoter.layout.grid import build_grid
from identicalvoter.layout.place import Capacity, Learnt, PlacementError, learn, place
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


def failed_conflict(cell, grid, capacity, order, solves=SOLVES):
    placement = place(cell.name, cell.devices, given=order, capacity=capacity)
    problem   = make_problem(make_floorplan(cell.name, grid, placement, []))
    with pytest.raises(RoutingError) as failure:
        route(problem, solves=solves, rlimit=LIMIT)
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


# ------------------------------------------------------------------
# Pin room
# ------------------------------------------------------------------

# cell_pin: the port P gates one device inside nested gate nets, so its pin has no
# room in its own column once five nets cross it, and its net must reach out to a
# pin past the nest. Past six nets the column beside P, a supply column, has no
# track left for P on its way out.
def pinned(inner, mirrored=False):
    names = [f"XL{index}" for index in range(1, inner + 1)] + ["XM"]
    names += [f"XR{index}" for index in range(inner, 0, -1)]
    rest  = [name for index in range(inner + 1, 8) for name in (f"XL{index}", f"XR{index}")]
    names = rest + names if mirrored else names + rest
    return {name: (column, False) for column, name in enumerate(names)}


@pytest.fixture
def pin_cell(grid):
    cell = netlist.read(CASES / "cell_pin.spice")
    return cell, tracks(grid, cell.devices, None, False, ["P"], ["P"], None)


def pin_routed(cell, grid, order, capacity):
    placement = place(cell.name, cell.devices, given=order, capacity=capacity)
    problem   = make_problem(make_floorplan(cell.name, grid, placement, ["P"]))
    return route(problem, rlimit=LIMIT)


@pytest.mark.parametrize("mirrored", [False, True])
def test_pin_inside_five_nets_routes(grid, pin_cell, mirrored):
    cell, capacity = pin_cell
    routing, _ = pin_routed(cell, grid, pinned(5, mirrored), capacity)
    assert routing.solve == "poly_metal1" and "P" in routing.pins


@pytest.mark.parametrize("mirrored", [False, True])
def test_pin_inside_seven_nets_is_excluded(pin_cell, mirrored):
    cell, capacity = pin_cell
    with pytest.raises(PlacementError, match="INFEASIBLE"):
        place(cell.name, cell.devices, given=pinned(7, mirrored), capacity=capacity)
    assert place(cell.name, cell.devices, given=pinned(7, mirrored)).columns == 15


# Six nets are the count's limit: P reaches out through the supply column beside it
# on its last track. The count holds this order, and neither solve routes it.
@pytest.mark.xfail(strict=True, raises=RoutingError,
                   reason="pending brief:generator:pin_room, the pin case at the count's limit does not route")
@pytest.mark.parametrize("mirrored", [False, True])
def test_pin_at_the_count_limit_routes(grid, pin_cell, mirrored):
    cell, capacity = pin_cell
    pin_routed(cell, grid, pinned(6, mirrored), capacity)


def test_pin_of_no_device_fails(grid):
    cell = netlist.read(CASES / "cell_bus.spice")
    capacity = tracks(grid, cell.devices, None, False, ["W"], ["W"], None)
    with pytest.raises(PlacementError, match="the pin W reaches no device"):
        place(cell.name, cell.devices, capacity=capacity)


# ------------------------------------------------------------------
# Tap room
# ------------------------------------------------------------------

# A tap on the innermost bus net stands within its span, beside the middle supply
# column. On seven rows with two Metal2 tracks, a tap whose landing keeps two rows
# clear and whose pad lies on an odd row fits inside six nets and not seven, since
# its pad may hold the net's own track but takes another. A tap that may stand beside
# a rail on an even row costs no track past its net's, and fits inside seven.
def tap_capacity(net, costs):
    return Capacity(rows=7, metal2_tracks=2, vss_rows=2, vdd_rows=2, columns=0, taps=((net, costs),))


@pytest.mark.parametrize("inner, costs, fits", [
    (6, ((2, 2),), True),
    (7, ((2, 2),), False),
    (7, ((1, 1),), True),
])
def test_tap_room_at_its_limit(inner, costs, fits):
    cell = netlist.read(CASES / "cell_bus.spice")
    capacity = tap_capacity(f"G{inner}", costs)
    if fits:
        assert place(cell.name, cell.devices, given=nested(inner), capacity=capacity).columns == 16
        return
    with pytest.raises(PlacementError, match="INFEASIBLE"):
        place(cell.name, cell.devices, given=nested(inner), capacity=capacity)


# Two taps of one net whose pads cost differently give the same count in either order.
@pytest.mark.parametrize("costs", [((1, 1), (2, 2)), ((2, 2), (1, 1))])
def test_unequal_taps_in_both_orders(costs):
    cell = netlist.read(CASES / "cell_bus.spice")
    with pytest.raises(PlacementError, match="INFEASIBLE"):
        place(cell.name, cell.devices, given=nested(7), capacity=tap_capacity("G7", costs))
    assert place(cell.name, cell.devices, given=nested(6), capacity=tap_capacity("G6", costs)).columns == 16


def test_tap_of_no_device_fails():
    cell = netlist.read(CASES / "cell_bus.spice")
    with pytest.raises(PlacementError, match="the tap W reaches no device"):
        place(cell.name, cell.devices, capacity=tap_capacity("W", ((1, 1),)))


# Rows 1 to 3 and row 5 do not meet, so each takes a tap of its own. The first may
# stand on row 2, a Metal2 track, though not beside a rail, and the second only on
# row 5, between two tracks. Sets that meet leave every tap all of their rows.
@pytest.mark.parametrize("count, covers, costs", [
    (2, ((1, 2, 3), (5,)),    [(2, 1), (2, 2)]),
    (2, ((5,), (1, 2, 3)),    [(2, 2), (2, 1)]),
    (1, ((0, 1, 3, 7, 8),),   [(1, 1)]),
    (2, ((3, 5), (5, 7)),     [(2, 2), (2, 2)]),
    (2, ((3, 5), (5, 8)),     [(1, 1), (1, 1)]),
    (1, (),                   [(1, 1)]),
])
def test_tap_costs(count, covers, costs):
    assert list(tap_costs(count, covers, 9)) == costs


# On nine rows other Metal2 keeps five tracks, and a pad on an odd row leaves three.
# On eight rows a pad on any row leaves three of four.
@pytest.mark.parametrize("rows, tracks", [(9, [1, 2, 1, 2, 1, 2, 1, 2, 1]), (8, [1] * 8)])
def test_pad_tracks(rows, tracks):
    assert [pad_tracks(row, rows) for row in range(rows)] == tracks


# ------------------------------------------------------------------
# Nets that may hold no wire
# ------------------------------------------------------------------

# cell_series: two series devices share their middle node S in one slot, where it has
# no contact and no wire. Three bus nets and the gate net B cross that slot, so four
# rows hold them, and three do not. The count takes S for a net of its own there, so
# it excludes the order on four rows as well.
SERIES = ["XL1", "XL2", "XL3", "XS1", "XS2", "XR3", "XR2", "XR1"]


def series_placed(rows):
    cell  = netlist.read(CASES / "cell_series.spice")
    order = {name: (column, False) for column, name in enumerate(SERIES)}
    capacity = Capacity(rows=rows, metal2_tracks=0, vss_rows=0, vdd_rows=0, columns=0)
    return place(cell.name, cell.devices, given=order, capacity=capacity)


def test_shared_slot_past_its_rows_is_excluded():
    with pytest.raises(PlacementError, match="INFEASIBLE"):
        series_placed(3)


@pytest.mark.xfail(strict=True, raises=PlacementError,
                   reason="pending brief:generator:shared_slot_count, a net in one shared slot is counted as a track")
def test_shared_slot_holds_no_wire():
    assert series_placed(4).columns == len(SERIES)


# ------------------------------------------------------------------
# Solve sequence of a recipe
# ------------------------------------------------------------------

@pytest.mark.parametrize("names, expected", [
    (None,                                    SOLVES),
    (("poly_metal1",),                        SOLVES[:1]),
    (("poly_metal1_metal2",),                 SOLVES[1:]),
    (("poly_metal1_metal2", "poly_metal1"),   SOLVES),
])
def test_solve_sequence_keeps_its_order(names, expected):
    settings = {} if names is None else {"SOLVES": names}
    assert solve_sequence("cell", settings) == expected


@pytest.mark.parametrize("names", [(), ("poly_metal2",)])
def test_solve_sequence_of_unknown_solves_fails(names):
    with pytest.raises(BuildError, match="must name solves"):
        solve_sequence("cell", {"SOLVES": names})


# The order TWO of cell_strap routes only with Metal2, so a sequence of that solve
# alone routes it at once, and a sequence of the Metal1 solve alone fails it with a
# conflict from its last solve.
def test_strapped_order_on_its_own_solve(grid, strap):
    cell, capacity = strap
    _, _, (routing, attempts) = routed(cell, grid, TWO, capacity, solves=SOLVES[1:])
    assert routing.solve == "poly_metal1_metal2" and attempts == []
    _, _, failure = failed_conflict(cell, grid, capacity, TWO, solves=SOLVES[:1])
    assert failure.core
