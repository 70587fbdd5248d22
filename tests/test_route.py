# ------------------------------------------------------------------
# test_route.py    solve sequence of the track assignment
# ------------------------------------------------------------------

import json
from pathlib import Path

import pytest
import z3

from identicalvoter.layout import netlist
from identicalvoter.layout.floorplan import make_floorplan, make_problem
from identicalvoter.layout.grid import build_grid
from identicalvoter.layout.place import place
from identicalvoter.layout.boolean import BooleanModel
from identicalvoter.layout.route import SOLVES, SUPPLIES, Model, Problem, RoutingError, Terminal, route
from identicalvoter.layout.rules import Rules

FOLDER = Path(__file__).parent / "cases"
CASES  = json.loads((FOLDER / "route_cases.json").read_text())
LIMIT  = 2_000_000


def problem(name, band=False):
    case = CASES[name]
    terminals = [Terminal(net=net, column=column, rows=rows, kind="nmos") for net, column, rows in case["terminals"]]
    spans = {}
    for terminal in terminals:
        low, high = spans.get(terminal.net, (terminal.column, terminal.column))
        spans[terminal.net] = (min(low, terminal.column), max(high, terminal.column))
    for supply in SUPPLIES:
        if supply in spans:
            spans[supply] = (1, 0)

    # extensions in 5 nm steps as the kit's rules give them on a 0.395 um column pitch
    return Problem(cell=name, columns=case["columns"], rows=case["rows"], terminals=terminals, ports=[],
                   slack=11, steps={"grown": 10, "via": 5, "pin": 14}, spans=spans, band=band)


def test_metal1_alone_is_unsat():
    with pytest.raises(RoutingError, match="poly_metal1 unsat"):
        route(problem("needs_metal2"), solves=SOLVES[:1], rlimit=LIMIT)


def test_metal2_straps_route_it():
    routing, attempts = route(problem("needs_metal2"), rlimit=LIMIT)
    assert routing.solve == "poly_metal1_metal2"
    assert attempts == [f"poly_metal1 unsat at rlimit {LIMIT}"]
    assert routing.metal2 and routing.vias
    assert any(branch.strapped for branch in routing.branches)


def test_both_solves_fail():
    with pytest.raises(RoutingError) as failure:
        route(problem("blocked"), rlimit=LIMIT)
    message = str(failure.value)
    assert message.startswith("blocked:")
    assert f"poly_metal1 unsat at rlimit {LIMIT}" in message
    assert f"poly_metal1_metal2 unsat at rlimit {LIMIT}" in message


def test_limit_reached_is_a_failure():
    with pytest.raises(RoutingError, match="canceled|max. resource limit"):
        route(problem("needs_metal2"), rlimit=1)


# A wall of one net fills every row of the middle column, so the net H can pass it
# only on a Metal2 band track.
def test_wall_without_band_fails():
    with pytest.raises(RoutingError, match="poly_metal1_metal2 unsat"):
        route(problem("needs_band"), rlimit=LIMIT)


def test_band_passes_the_wall():
    routing, attempts = route(problem("needs_band", band=True), rlimit=LIMIT)
    row = routing.trunks["H"][0]
    assert routing.solve == "poly_metal1_metal2"
    assert routing.banded == {"H"}
    assert routing.vias == {(0, row), (4, row)}
    assert {node for node, net in routing.metal2.items() if net == "H"} == {(column, row) for column in range(5)}
    assert all(routing.metal1.get((2, level)) == "W" for level in range(6))


# Four terminals of one net on a square of nodes would merge into metal wider than
# 0.3 um, so no solve may fill the square.
def test_square_of_one_net_fails():
    with pytest.raises(RoutingError, match="poly_metal1_metal2 unsat"):
        route(problem("square", band=True), rlimit=LIMIT)


# The two master switches of a flip-flop copy share their middle diffusion, and their
# clocks cross between the columns. The middle net's strap blocks Metal1 there, and the
# split pads leave no room for a poly bridge, so the solve sequence finds no routing.
@pytest.mark.xfail(strict=True, raises=RoutingError,
                   reason="pending brief:generator:split_switch_pairs, a switch pair on split gate lines has no crossing layer")
def test_switch_pair_routes(pdk_root):
    rules     = Rules.load()
    grid      = build_grid(rules)
    cell      = netlist.read(FOLDER / "cell_switch_pair.spice")
    placement = place(cell.name, cell.devices, split_widths=grid.split_widths)
    assert placement.split_columns() == [0, 1]
    route(make_problem(make_floorplan(cell.name, grid, placement, cell.ports)))


# ------------------------------------------------------------------
# Taps for the Metal3 band
# ------------------------------------------------------------------

def nand_problem(**options):
    rules     = Rules.load()
    grid      = build_grid(rules)
    cell      = netlist.read(FOLDER / "cell_nand2.spice")
    placement = place(cell.name, cell.devices)
    placement.columns += 1
    plan = make_floorplan(cell.name, grid, placement, cell.ports)
    return grid, make_problem(plan, **options)


def test_two_taps_stand_a_band_pitch_apart(pdk_root):
    grid, problem = nand_problem(taps={"Y": (2, ())})
    routing, _ = route(problem)
    rows = sorted(row for net, _, row, _ in routing.taps)
    assert rows[1] - rows[0] >= grid.band_step
    for net, column, row, right in routing.taps:
        assert routing.metal1[(column, row)] == "Y"
        assert routing.metal2[(column, row)] == "Y"
        assert routing.metal2[(column + 1 if right else column - 1, row)] == "Y"


# Each set of rows must hold one of the net's taps, as the copy output of each of
# three copies must meet its voter input on a row of its own.
def test_taps_cover_every_set_of_rows(pdk_root):
    _, problem = nand_problem(taps={"Y": (2, ((2, 3), (6,)))})
    routing, _ = route(problem)
    rows = sorted(row for _, _, row, _ in routing.taps)
    assert rows[0] in (2, 3) and rows[1] == 6


# Both taps must take row 4, so the pair shares it in the order given.
@pytest.mark.parametrize("first, second", [("A", "B"), ("B", "A")])
def test_tap_order_holds_in_both_orders(pdk_root, first, second):
    _, problem = nand_problem(taps={"A": (1, ((4,),)), "B": (1, ((4,),))}, tap_order=[(first, second)])
    routing, _ = route(problem)
    via2 = {net: column + 1 if right else column - 1 for net, column, _, right in routing.taps}
    assert {row for _, _, row, _ in routing.taps} == {4}
    assert via2[first] + 2 <= via2[second]


# The lowest row lies next to the VSS rail, so a via landing there lies flat along the
# row and keeps the columns beside it clear of other nets.
def test_tap_beside_the_rail_lies_flat(pdk_root):
    _, problem = nand_problem(taps={"Y": (1, ((0,),))})
    routing, _ = route(problem)
    [(net, column, row, _)] = routing.taps
    assert row == 0 and routing.metal1[(column, 0)] == "Y"
    assert all(routing.metal1.get((other, 0), "Y") == "Y" for other in (column - 1, column + 1))



# A strap end of one net and a band trunk end of another on diagonal nodes would come
# 0.18 um apart, under the 0.21 um of rule M2.b. Without the rule, the strap of V up
# to row 4 and the band of H on row 5 may stand so.
@pytest.mark.parametrize("encoding", [Model, BooleanModel])
def test_diagonal_metal2_holds_one_net(encoding):
    model = encoding(problem("diagonal", band=True), True, 1, LIMIT)
    model.build()
    pairs = 0
    for (column, row), nets in sorted(model.metal2.items()):
        for level in (row - 1, row + 1):
            for net, choice in nets.items():
                for other, other_choice in model.metal2.get((column + 1, level), {}).items():
                    if other != net:
                        assert model.solver.check(choice, other_choice) == z3.unsat
                        pairs += 1
    assert pairs == 12
    assert model.solver.check(model.metal2[(1, 4)]["V"]) == z3.sat
    assert model.solver.check(model.metal2[(2, 5)]["H"]) == z3.sat


# ------------------------------------------------------------------
# Encodings
# ------------------------------------------------------------------

# The Boolean encoding routes every cell, so each case of the integer model must
# give the same result in it, solve by solve.
@pytest.mark.parametrize("name", sorted(CASES))
@pytest.mark.parametrize("straps", [False, True])
def test_encodings_agree(name, straps):
    results = []
    for encoding in (Model, BooleanModel):
        model = encoding(problem(name, band=True), straps, 1, LIMIT)
        model.build()
        results.append(model.check())
    assert results[0] == results[1] and results[0] in (z3.sat, z3.unsat)


# Both outcomes are among the cases: Metal1 alone cannot route needs_metal2, straps
# can, and nothing routes blocked.
@pytest.mark.parametrize("name, straps, expected", [
    ("needs_metal2", False, z3.unsat),
    ("needs_metal2", True,  z3.sat),
    ("blocked",      True,  z3.unsat),
])
def test_encodings_agree_on_both_outcomes(name, straps, expected):
    for encoding in (Model, BooleanModel):
        model = encoding(problem(name), straps, 1, LIMIT)
        model.build()
        assert model.check() == expected


# A routing of the Boolean encoding is read back through its own values, and every
# branch reaches its trunk row on the net's own Metal1.
def test_boolean_routing_reads_back():
    routing, _ = route(problem("needs_band", band=True), rlimit=LIMIT)
    for branch in routing.branches:
        low, high = sorted((branch.access, branch.trunk))
        rows = [branch.access, branch.trunk] if branch.strapped else range(low, high + 1)
        assert all(routing.metal1.get((branch.column, row)) == branch.net for row in rows)
    assert routing.cost <= routing.first
