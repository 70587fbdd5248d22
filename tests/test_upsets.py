# ------------------------------------------------------------------
# test_upsets.py    strike model, searches and judgement of upsets
# ------------------------------------------------------------------

import json
import math
from pathlib import Path

import numpy as np
import pytest

from identicalvoter.models import spice
from identicalvoter.models.capture import STORAGE
from identicalvoter.studies import upsets
from identicalvoter.studies.upsets import Critical, Node, Search, UpsetError

ROOT   = Path(__file__).resolve().parent.parent
CASES  = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "identicalvoter.limits.toml"
VDD    = 1.2


@pytest.fixture(scope="module")
def corners():
    return spice.read_corners(LIMITS)


def toy_deck(corner, pdk_root, body, control, vectors):
    header = spice.model_lines(corner, pdk_root) + [f".temp {corner.temperature:g}", f".param vdd={corner.vdd:g}"]
    return upsets.session_text("toy", header, body, control, vectors)


# ------------------------------------------------------------------
# Strike model
# ------------------------------------------------------------------

def test_strike_current_integrates_to_its_charge():
    time    = np.linspace(0, 3e-9, 300_001)
    scale   = 80e-15 / (upsets.TAU_FALL - upsets.TAU_RISE)
    current = scale * (np.exp(-time / upsets.TAU_FALL) - np.exp(-time / upsets.TAU_RISE))
    assert np.trapezoid(current, time) == pytest.approx(80e-15, rel=1e-3)


# A strike into a lone 10 fF capacitor moves it by Q / C, down from a node at 1 and up
# from a node at 0, under the bench's own transient options. A halved or doubled
# charge, or a swapped sense, misses the bounds.
@pytest.mark.parametrize("held", [1, 0])
def test_strike_moves_a_capacitor_by_its_charge(corners, pdk_root, tmp_path, held):
    charge  = 4.0
    start   = VDD if held else 0.0
    body    = [f".option {upsets.TRANSIENT_OPTIONS} abstol={upsets.abstol(VDD):.3g}", f"vdd vdd 0 {VDD}",
               "vss vss 0 0", "cnode node 0 10f", f"rnode node {'vdd' if held else 'vss'} 1e15",
               upsets.strike_time_line(), *upsets.strike_lines("node", "node")]
    run     = upsets.Run("capacitor", ((upsets.charge_source("node", held), charge),), 0.2e-9, 1.2e-9)
    vectors = [("node", "node")]
    spice.write_spiceinit(tmp_path, pdk_root)
    spice.run(toy_deck(corners["tt"], pdk_root, body, upsets.run_lines(run, vectors), vectors), tmp_path, "cap")
    waves = spice.read_waves(tmp_path / "capacitor.txt", ["node"], 1.2e-9)
    step  = charge * 1e-15 / 10e-15
    assert waves["node"][0] == pytest.approx(start, abs=1e-3)
    assert waves["node"][-1] == pytest.approx(start - step if held else start + step, rel=0.02)


# ------------------------------------------------------------------
# Search
# ------------------------------------------------------------------

# A node on a capacitor that a resistor holds at vdd, judged by its own level at the
# sampling time. The search runs in ngspice and its bracket is replayed here.
def toy_search(corners, pdk_root, folder, capacitance, resistance):
    body = [f".option {upsets.TRANSIENT_OPTIONS} abstol={upsets.abstol(VDD):.3g}", f"vdd vdd 0 {VDD}",
            "vss vss 0 0", f"cnode node 0 {capacitance}", f"rnode node vdd {resistance}",
            upsets.strike_time_line(), *upsets.strike_lines("node", "node")]
    search  = Search(0, upsets.charge_source("node", 1), "node", 1, 0.2e-9, 1.0e-9, 1.01e-9)
    vectors = [("node", "node")]
    control = upsets.search_lines(search, VDD, vectors)
    spice.write_spiceinit(folder, pdk_root)
    log = spice.run(toy_deck(corners["tt"], pdk_root, body, control, vectors), folder, "search").log

    def upset_of(index):
        waves = spice.read_waves(folder / f"search0_{index}.txt", ["node"], search.stop)
        return upsets.level_of(upsets.sample(waves, "node", search.sample), VDD) != 1

    return upsets.replay(0, upsets.logged_steps(log, 0), upset_of, "node", 1)


# A 100 fF node with no path back to vdd leaves the band of 10 % of vdd once it has
# lost 0.12 V, which is Q = C V = 12 fC. The search brackets that charge to a factor
# of 1.155.
def test_search_brackets_the_charge_of_a_hand_calculation(corners, pdk_root, tmp_path):
    critical = toy_search(corners, pdk_root, tmp_path, "100f", "1e15")
    assert critical.outcome == "bracketed"
    assert critical.held < 12.0 <= critical.upset
    assert critical.upset / critical.held == pytest.approx(100 ** (1 / 32), rel=1e-3)
    assert len(critical.steps) == upsets.STEPS


# A node that a 1 kOhm resistor restores within picoseconds holds at 100 fC, and the
# search says so after striking it at 100 fC itself, with no upset charge.
def test_node_that_never_upsets_reports_no_critical_charge(corners, pdk_root, tmp_path):
    critical = toy_search(corners, pdk_root, tmp_path, "10f", "1k")
    assert critical.outcome == "holds"
    assert critical.held == upsets.GREATEST_FC and critical.upset is None
    assert critical.steps[-1] == (upsets.GREATEST_FC, False)


# A 1 fF node with no path back is upset by 1 fC, and the search says so after
# striking it at 1 fC itself, with no held charge.
def test_node_that_upsets_at_the_least_charge_reports_no_critical_charge(corners, pdk_root, tmp_path):
    critical = toy_search(corners, pdk_root, tmp_path, "1f", "1e15")
    assert critical.outcome == "upsets"
    assert critical.held is None and critical.upset == upsets.LEAST_FC
    assert critical.steps[-1] == (upsets.LEAST_FC, True)


def logged(charges):
    return {index: charge for index, charge in enumerate(charges)}


# The replay fails where ngspice struck another charge than the judge gives, where a
# step is missing and where a step runs past a closed bracket.
def test_replay_fails_on_a_charge_that_the_judge_does_not_give():
    with pytest.raises(UpsetError, match="where the judge gives"):
        upsets.replay(0, logged([10.0, 17.7828]), lambda index: False, "x1_m", 1)


def test_replay_fails_on_a_missing_step():
    with pytest.raises(UpsetError, match="has no step 2"):
        upsets.replay(0, logged([10.0, 31.6228]), lambda index: False, "x1_m", 1)
    with pytest.raises(UpsetError, match="logged no step"):
        upsets.replay(0, {}, lambda index: False, "x1_m", 1)


def test_replay_fails_on_a_step_past_the_bracket():
    charges = [10.0, 3.16228, 5.62341, 4.21697, 4.86968, 1.0]
    pattern = [True, False, True, False, True]
    with pytest.raises(UpsetError, match="past its bracket"):
        upsets.replay(0, logged(charges), lambda index: pattern[index], "x1_m", 1)
    critical = upsets.replay(0, logged(charges[:5]), lambda index: pattern[index], "x1_m", 1)
    assert (critical.held, critical.upset) == pytest.approx((4.21697, 4.86968), rel=1e-4)


def test_garbled_log_line_fails():
    with pytest.raises(UpsetError, match="logs the charge"):
        upsets.logged_steps("search 0 step 0 charge ten level 1.2\n", 0)
    with pytest.raises(UpsetError, match="twice"):
        upsets.logged_steps("search 0 step 0 charge 10 level 1.2\nsearch 0 step 0 charge 10 level 1.2\n", 0)


# ------------------------------------------------------------------
# Least and greatest charges
# ------------------------------------------------------------------

def critical(label, held, upset):
    return Critical(label, 1, held, upset, ())


@pytest.mark.parametrize("order", [1, -1])
def test_least_critical_charge_is_picked_in_both_orders(order):
    found = [critical("x1_m", 13.3, 15.4), critical("x1_s", 48.7, 56.2)][::order]
    least, node = upsets.least_critical(found)
    assert least == 13.3 and node.label == "x1_m"


@pytest.mark.parametrize("order", [1, -1])
def test_strike_charge_doubles_the_greatest_upset_in_both_orders(order):
    found = [critical("x1_m", 13.3, 15.4), critical("x1_s", 48.7, 56.2)][::order]
    assert upsets.strike_charge(found) == pytest.approx(112.4)


def test_node_upset_at_the_least_charge_leaves_no_least_critical_charge():
    least, node = upsets.least_critical([critical("x1_m", 13.3, 15.4), critical("x1_sb", None, 1.0)])
    assert least is None and node.label == "x1_sb"


def test_node_that_holds_at_the_top_sets_the_strike_to_twice_the_top():
    assert upsets.strike_charge([critical("x1_m", 13.3, 15.4), critical("x1_s", 100.0, None)]) == 200.0


def test_no_critical_charge_fails():
    with pytest.raises(UpsetError):
        upsets.least_critical([])
    with pytest.raises(UpsetError):
        upsets.strike_charge([])


def test_figures_name_a_node_upset_at_the_least_charge_and_print_no_least_charge():
    result = upsets.Upsets({("x1_sb", 1): critical("x1_sb", None, 1.0)}, 200.0, (), ())
    lines  = upsets.figures(result, 4.41)
    assert not any(line.startswith("qcrit_min_fc") for line in lines)
    assert any("x1_sb" in line and "not printed" in line for line in lines)


# ------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------

NODES = upsets.storage_nodes()


# The state that D = 1 writes, with a strike at the master's hold time
def held_waves(d=1, stop=upsets.SAMPLE_EDGE + upsets.GUARD):
    time = np.linspace(0, stop, 1601)
    clk  = np.where((time > upsets.WRITE_EDGE + 50e-12) & (time < upsets.FALL_EDGE + 50e-12), VDD, 0.0)
    vectors = {"clk": clk, "d": np.full_like(time, VDD * d), "q": np.full_like(time, VDD * d)}
    for node in NODES:
        vectors[node.label] = np.full_like(time, VDD * node.held(d))
    return spice.Waves(time, vectors)


def single(node_label, phase="hold", lead=None):
    node = next(node for node in NODES if node.label == node_label)
    if phase == "hold":
        return upsets.hold_strike("single", (node,), 1)
    return next(strike for strike in upsets.open_strikes(node, 1)
                if math.isclose(upsets.closing_edge(node) - strike.at, lead))


# Q, which holds 1, changes once it falls just past half of vdd after the strike,
# and not when it stops just short of it.
@pytest.mark.parametrize("dip, changed", [(0.61, True), (0.59, False)])
def test_q_just_past_half_of_vdd_changes(dip, changed):
    waves  = held_waves()
    strike = single("x1_m")
    waves.vectors["q"][waves.time > strike.at + 50e-12] = VDD - dip
    assert upsets.judge(waves, strike, NODES, {}, VDD).q_flip is changed


# A copy's output just outside the band of 10 % of vdd at the sampling point is upset,
# and one just inside it is not. x1_s holds 0 with D = 1.
@pytest.mark.parametrize("level, upset", [(0.13, True), (0.11, False)])
def test_copy_output_just_outside_its_band_is_upset(level, upset):
    waves = held_waves()
    waves.vectors["x1_s"][waves.time > upsets.FALL_EDGE + 0.3e-9] = level
    assert upsets.copy_upset(waves, NODES[0], 1, upsets.SAMPLE_EDGE, VDD) is upset


# A hold-phase strike at twice a node's critical charge that leaves its copy unchanged
# contradicts the search, and the bench fails.
def test_hold_strike_that_leaves_its_copy_unchanged_fails():
    strike = single("x1_m")
    with pytest.raises(UpsetError, match="twice its critical charge"):
        upsets.judge(held_waves(), strike, NODES, {("x1_m", 1): critical("x1_m", 13.3, 15.4)}, VDD)


def test_state_not_written_before_the_strike_fails():
    waves = held_waves()
    waves.vectors["x2_sb"][:] = 0.0
    with pytest.raises(UpsetError, match="x2_sb is at"):
        upsets.judge(waves, single("x1_m"), NODES, {}, VDD)


# An open-phase strike must lie in the last 300 ps before the cell's CLK closes its
# latch. The slave of the waves above closes 50 ps after the falling edge of the source.
def test_open_strike_outside_the_last_300_ps_fails():
    strike = single("x1_s", "open", upsets.OPEN_LEADS[0])
    upsets.judge(held_waves(), strike, NODES, {}, VDD)
    early = upsets.Strike("single", strike.nodes, 1, "open", upsets.FALL_EDGE + 50e-12 - 0.31e-9, strike.stop,
                          strike.judged)
    with pytest.raises(UpsetError, match="outside the last 300 ps"):
        upsets.judge(held_waves(), early, NODES, {}, VDD)


def test_missing_and_garbled_waveforms_fail(tmp_path):
    bench = upsets.Bench(tmp_path, (), {}, NODES, VDD)
    with pytest.raises(spice.SimulationError, match="no waveform"):
        upsets.read_run(bench, "missing", 1e-9)
    (tmp_path / "garbled.txt").write_text(" ".join(["time", *upsets.columns(NODES)]) + "\n0 1.2 x\n")
    with pytest.raises(spice.SimulationError):
        upsets.read_run(bench, "garbled", 1e-9)


# ------------------------------------------------------------------
# Strike plans
# ------------------------------------------------------------------

def test_every_node_is_struck_in_both_phases_with_both_values():
    singles, doubles = upsets.plan_strikes(NODES)
    assert len(singles) == len(NODES) * 2 * (1 + len(upsets.OPEN_LEADS))
    assert {(strike.nodes[0].label, strike.d, strike.phase) for strike in singles} == {
        (node.label, d, phase) for node in NODES for d in (1, 0) for phase in ("hold", "open")}
    assert len(doubles) == 3 * len(STORAGE) * 2
    assert all(len({node.copy for node in strike.nodes}) == 2 for strike in doubles)


# ------------------------------------------------------------------
# Shared input
# ------------------------------------------------------------------

# Strike at twice the greatest critical charge of the CI run, with the master open
def shared_input_case(corners, pdk_root, folder, cell_netlist, cell, storage):
    nodes  = upsets.storage_nodes(storage, flat=False)
    body   = upsets.cell_body(cell_netlist, Path(pdk_root) / upsets.KIT_CELLS, cell, nodes, VDD, 1)
    strike = next(strike for strike in upsets.open_strikes(nodes[0], 1) if strike.at == upsets.SAMPLE_EDGE - 0.05e-9)
    vectors = upsets.vectors_of(nodes)
    run     = upsets.Run(strike.name, ((upsets.charge_source(nodes[0].label, nodes[0].held(1)), 112.5),), strike.at,
                         strike.stop)
    spice.write_spiceinit(folder, pdk_root)
    spice.run(toy_deck(corners["tt"], pdk_root, body, upsets.run_lines(run, vectors), vectors), folder, "shared")
    bench = upsets.Bench(folder, (), {}, nodes, VDD)
    return upsets.judge(upsets.read_run(bench, strike.name, strike.stop), strike, nodes, {}, VDD)


# The register whose D drives the three master switches is the failing case of design
# review F1. Its copies store D itself where the library's cell stores its inverse.
def test_master_strike_reaches_q_through_a_shared_d(corners, pdk_root, tmp_path):
    storage = tuple((kind, not sense) for kind, sense in STORAGE)
    result  = shared_input_case(corners, pdk_root, tmp_path, CASES / "dfftmr_unbuffered.spice", "dfftmr_unbuffered",
                                storage)
    assert result.q_flip and result.moved == (True,)


def test_master_strike_stays_in_its_copy_behind_the_input_stage(corners, pdk_root, tmp_path):
    result = shared_input_case(corners, pdk_root, tmp_path, ROOT / "cells" / "idv_dfftmr_1.spice", upsets.CELL,
                               STORAGE)
    assert not result.q_flip and result.moved == (True,)


# ------------------------------------------------------------------
# Transient options
# ------------------------------------------------------------------

# The search of x1_m on the cell's schematic takes the same decisions under the
# bench's options as under the arcs decks' trtol of 0.15 and largest step of 5 ps.
def schematic_search(corners, pdk_root, folder, arcs):
    nodes   = upsets.storage_nodes(flat=False)
    body    = upsets.cell_body(ROOT / "cells" / "idv_dfftmr_1.spice", Path(pdk_root) / upsets.KIT_CELLS, upsets.CELL,
                               nodes, VDD, 1)
    search  = upsets.searches_of(nodes, 1, 0)[0]
    vectors = upsets.vectors_of(nodes)
    text    = toy_deck(corners["tt"], pdk_root, body, upsets.search_lines(search, VDD, vectors), vectors)
    if arcs:
        text = text.replace(upsets.TRANSIENT_OPTIONS, upsets.TRANSIENT_OPTIONS + " trtol=0.15")
        text = text.replace(f" 0 {upsets.MAX_STEP:.6g}\n", f" 0 {upsets.TIME_STEP:.6g}\n")
        assert "trtol=0.15" in text and f" 0 {upsets.MAX_STEP:.6g}\n" not in text
    folder.mkdir()
    spice.write_spiceinit(folder, pdk_root)
    log   = spice.run(text, folder, "search").log
    bench = upsets.Bench(folder, (), {}, nodes, VDD)

    def upset_of(index):
        waves = upsets.read_run(bench, f"search0_{index}", search.stop)
        return upsets.copy_upset(waves, nodes[0], 1, search.sample, VDD)

    return upsets.replay(0, upsets.logged_steps(log, 0), upset_of, "x1_m", 1)


def test_bench_options_take_the_decisions_of_the_arcs_options(corners, pdk_root, tmp_path):
    bench = schematic_search(corners, pdk_root, tmp_path / "bench", False)
    arcs  = schematic_search(corners, pdk_root, tmp_path / "arcs", True)
    assert bench.outcome == "bracketed"
    assert bench.steps == arcs.steps


# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------

def test_missing_and_garbled_results_fail(tmp_path):
    with pytest.raises(UpsetError, match="missing"):
        upsets.read_results(tmp_path, "tt")
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / upsets.RESULTS).write_text("{")
    with pytest.raises(UpsetError, match="not readable"):
        upsets.read_results(tmp_path, "tt")
    (tmp_path / "tt" / upsets.RESULTS).write_text(json.dumps({"corner": "tt"}))
    with pytest.raises(UpsetError, match="has no"):
        upsets.read_results(tmp_path, "tt")


# The report is written from the results of both corners, and names the node with
# the least critical charge at each.
def test_report_names_the_least_critical_charge(tmp_path):
    found   = upsets.spacing.Spacing(4.41, "x1_s", "x2_m")
    singles, doubles = upsets.plan_strikes(NODES)
    for corner, least in (("tt", 13.3), ("ss", 5.6)):
        criticals = {(node.label, d): Critical(node.label, d, least if node.label == "x2_sb" else 40.0,
                                               least * 1.155 if node.label == "x2_sb" else 46.2, ())
                     for node in NODES for d in (1, 0)}
        results = upsets.Upsets(criticals, 92.4,
                                tuple(upsets.Result(strike, False, (True,), (True,)) for strike in singles),
                                tuple(upsets.Result(strike, True, (True, True), (True, True)) for strike in doubles))
        folder  = tmp_path / "results" / corner
        folder.mkdir(parents=True)
        record  = upsets.records(results, corner, VDD, found, upsets.Counter(216, 140.0))
        (folder / upsets.RESULTS).write_text(json.dumps(record))
    corners = [upsets.read_results(tmp_path / "results", corner) for corner in ("tt", "ss")]
    text    = upsets.render(corners, "report", "abc1234")
    assert "At tt the least critical charge is 13.3 fC, at x2_sb, storing either value. It meets" in text
    assert "At ss the least critical charge is 5.6 fC" in text
    assert "0 of 72 single strikes changed Q" in text and "were 24 of 24 at tt and 24 of 24 at ss" in text
    assert "4.410 um, between x1_s and x2_m" in text
