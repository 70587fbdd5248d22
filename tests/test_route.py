# ------------------------------------------------------------------
# test_route.py    solve sequence of the track assignment
# ------------------------------------------------------------------

import json
from pathlib import Path

import pytest

from identicalvoter.layout.route import SOLVES, SUPPLIES, Problem, RoutingError, Terminal, route

CASES = json.loads((Path(__file__).parent / "cases" / "route_cases.json").read_text())
LIMIT = 2_000_000


def problem(name):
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
                   slack=11, steps={"grown": 10, "via": 5, "pin": 14}, spans=spans)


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
