# ------------------------------------------------------------------
# test_route.py    solve sequence of the track assignment
# ------------------------------------------------------------------

import json
from pathlib import Path

import pytest

from identicalvoter.layout import netlist
from identicalvoter.layout.floorplan import make_floorplan, make_problem
from identicalvoter.layout.grid import build_grid
from identicalvoter.layout.place import place
from identicalvoter.layout.route import SOLVES, SUPPLIES, Problem, RoutingError, Terminal, route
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
                   reason="pending brief:cell:idv_dfftmr_1, a copy's switch pairs need a crossing layer")
def test_switch_pair_routes(pdk_root):
    rules     = Rules.load()
    grid      = build_grid(rules)
    cell      = netlist.read(FOLDER / "cell_switch_pair.spice")
    placement = place(cell.name, cell.devices, split_widths=grid.split_widths)
    assert placement.split_columns() == [0, 1]
    route(make_problem(make_floorplan(cell.name, grid, placement, cell.ports)))
