# ------------------------------------------------------------------
# upsets.py    upset bench: critical charges and strikes on copies
# ------------------------------------------------------------------

import argparse
import itertools
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from identicalvoter.layout import netlist, recipe, spacing
from identicalvoter.models import spice
from identicalvoter.models.capture import HELD, STORAGE, level_of

CELL      = "idv_dfftmr_1"
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
RESULTS   = "upsets.json"

# double-exponential strike current
TAU_RISE = 10e-12
TAU_FALL = 100e-12

# Critical-charge search. Five halvings of the two decades on a logarithmic scale
# resolve the charge to a factor of 1.155.
LEAST_FC    = 1.0
GREATEST_FC = 100.0
STEPS       = 5

# single and double strikes, as a multiple of the greatest critical charge
STRIKE_FACTOR = 2.0

COPIES  = ("x1", "x2", "x3")
LATCHES = {"m": "master", "mb": "master", "s": "slave", "sb": "slave"}
OUTPUT  = "s"

# Clock of every run at the source of its buffer. The first rising edge writes the
# starting state, the falling edge closes the slave and the last rising edge is the
# sampling point at which a struck copy is judged.
SOURCE_EDGE = 20e-12
WRITE_EDGE  = 0.05e-9
FALL_EDGE   = 0.8e-9
SAMPLE_EDGE = 1.55e-9

# A latch that holds is struck this long after the edge that closed it, and the next
# edge comes 0.5 ns after the strike. A latch that is open is struck this long before
# the source starts the edge that closes it, which at the cell's CLK pin lies inside
# the last 300 ps of its phase.
HOLD_DELAY  = 0.25e-9
OPEN_LEADS  = (0.15e-9, 0.05e-9)
OPEN_WINDOW = 0.3e-9

# A master struck while CLK is low is judged this long after the sampling edge, so
# that a wrong value captured there reaches Q.
CAPTURE_TIME = 0.5e-9

# The state before a strike is checked this long before it.
GUARD = 10e-12

LOAD      = 10e-15
TIME_STEP = 5e-12
MAX_STEP  = 20e-12

# Transient options. The arcs decks hold trtol at 0.15 and the largest step at 5 ps
# for their delays. A strike is judged by levels only, so the bench takes ngspice's
# default trtol of 7 and a largest step of 20 ps, with which a scratch search at tt
# ran three times as fast and took the same five decisions.
TRANSIENT_OPTIONS = "noinit klu method=gear reltol=1e-3 chgtol=1e-16"

# charge and time controls, in femtocoulombs and nanoseconds
STRIKE_TIME = "strike_at"
ECHO        = re.compile(r"^search (\d+) step (\d+) charge (\S+) level (\S+)\s*$", re.MULTILINE)


class UpsetError(Exception):
    pass


# ------------------------------------------------------------------
# Storage nodes
# ------------------------------------------------------------------

# storage: the copy's storage nodes with their sense, True where the node holds the
# value of D itself, as capture.STORAGE gives them. flat: the node is probed by its
# label, as in the netlist that signoff extract writes, or else through the copy's
# instance, as in the schematic.
@dataclass(frozen=True)
class Node:
    copy:    str
    kind:    str
    storage: tuple = STORAGE
    flat:    bool  = True

    @property
    def label(self):
        return f"{self.copy}_{self.kind}"

    # The slave output is a port of the copy, whose net in the schematic carries the
    # label's name too.
    @property
    def probe(self):
        return f"xdut.{self.label}" if self.flat or self.kind == OUTPUT else f"xdut.{self.copy}.{self.kind}"

    @property
    def latch(self):
        return LATCHES[self.kind]

    # the value that the node holds with D at d
    def held(self, d):
        return d if dict(self.storage)[self.kind] else 1 - d

    def output(self):
        return Node(self.copy, OUTPUT, self.storage, self.flat)


def storage_nodes(storage=STORAGE, flat=True):
    return tuple(Node(copy, kind, storage, flat) for copy in COPIES for kind, _ in storage)


# ------------------------------------------------------------------
# Strike model
# ------------------------------------------------------------------

# The current runs from a node at 1 into VSS, or from VDD into a node at 0. Its
# charge and start are set by control sources, so that one session steps them with
# alter and loads the models once.
def charge_source(label, held):
    return f"vcharge_{label}_{'down' if held else 'up'}"


def strike_lines(label, probe, low="vss", high="vdd"):
    scale = 1e-15 / (TAU_FALL - TAU_RISE)
    start = f"v({STRIKE_TIME}) * 1e-9"
    lines = []
    for held, ends in ((1, f"{probe} {low}"), (0, f"{high} {probe}")):
        source  = charge_source(label, held)
        control = source[1:]
        current = (f"(time > {start}) ? v({control}) * {scale:.9g} * (exp(-(time - {start}) / {TAU_FALL:.6g}) "
                   f"- exp(-(time - {start}) / {TAU_RISE:.6g})) : 0")
        lines += [f"{source} {control} 0 dc 0", f"b{control} {ends} i = {current}"]
    return lines


def strike_time_line(at=1e-9):
    return f"v{STRIKE_TIME} {STRIKE_TIME} 0 dc {at * 1e9:.6g}"


# ------------------------------------------------------------------
# Runs and searches
# ------------------------------------------------------------------

# One transient: its strikes, each a charge source with its charge, and their time
@dataclass(frozen=True)
class Run:
    name:    str
    strikes: tuple
    at:      float
    stop:    float


def transient(stop):
    return f"tran {TIME_STEP:.6g} {stop:.12g} 0 {MAX_STEP:.6g}"


def write_lines(name, vectors):
    lets = [f"let {alias} = v({probe})" for alias, probe in vectors]
    return [*lets, f"wrdata {name}.txt {' '.join(alias for alias, _ in vectors)}"]


def run_lines(run, vectors):
    lines = [f"alter v{STRIKE_TIME} dc = {run.at * 1e9:.6g}"]
    lines += [f"alter {source} dc = {charge:.6g}" for source, charge in run.strikes]
    lines += [transient(run.stop), *write_lines(run.name, vectors), "destroy all"]
    lines += [f"alter {source} dc = 0" for source, _ in run.strikes]
    return lines


# A search strikes one node through one source, judges one output at the sampling
# time, and halves its bracket on a logarithmic scale inside the session. A node that
# never upsets is struck again at the greatest charge, and one that always upsets at
# the least, so that both ends are known and not assumed.
@dataclass(frozen=True)
class Search:
    number:   int
    source:   str
    output:   str
    expected: int
    at:       float
    sample:   float
    stop:     float


def upset_condition(expected, vdd):
    if expected:
        return f"level < {(1 - HELD) * vdd:.6g}"
    return f"level > {HELD * vdd:.6g}"


# The bracket is moved before the run's vectors are destroyed, since the level that
# decides it is one of them.
def step_lines(search, step, vdd, vectors, charge, halving=True):
    name  = f"search{search.number}_{step}"
    lines = [
        f"let charge = {charge}",
        f"alter {search.source} dc = charge",
        transient(search.stop),
        f"meas tran level find v({search.output}) at={search.sample:.12g}",
        f"echo search {search.number} step {step} charge $&charge level $&level",
        *write_lines(name, vectors),
    ]
    if halving:
        lines += [f"if {upset_condition(search.expected, vdd)}", "let greatest = charge", "else",
                  "let lowest = charge", "end"]
    return [*lines, "destroy all"]


def search_lines(search, vdd, vectors):
    lines = [f"alter v{STRIKE_TIME} dc = {search.at * 1e9:.6g}",
             f"let lowest = {LEAST_FC:g}", f"let greatest = {GREATEST_FC:g}"]
    for step in range(STEPS):
        lines += step_lines(search, step, vdd, vectors, "sqrt(lowest * greatest)")
    for end, charge in (("greatest", GREATEST_FC), ("lowest", LEAST_FC)):
        lines += [f"if {end} = {charge:g}", *step_lines(search, STEPS, vdd, vectors, f"{charge:g}", False), "end"]
    lines += [f"alter {search.source} dc = 0"]
    return lines


# ------------------------------------------------------------------
# Critical charge
# ------------------------------------------------------------------

# held: the greatest charge seen to leave the node's copy unchanged, and upset: the
# least seen to upset it. A node that holds at the greatest charge has no upset
# charge, and one that upsets at the least has no held charge.
@dataclass(frozen=True)
class Critical:
    label:  str
    d:      int
    held:   float | None
    upset:  float | None
    steps:  tuple

    @property
    def outcome(self):
        if self.upset is None:
            return "holds"
        if self.held is None:
            return "upsets"
        return "bracketed"


def logged_steps(log, number):
    steps = {}
    for match in ECHO.finditer(log):
        if int(match.group(1)) != number:
            continue
        step = int(match.group(2))
        if step in steps:
            raise UpsetError(f"search {number} logs step {step} twice")
        try:
            steps[step] = float(match.group(3))
        except ValueError:
            raise UpsetError(f"search {number} step {step} logs the charge {match.group(3)!r}") from None
    return steps


# The bracket is replayed from the runs' own waveforms, so that the halving that
# ngspice made is checked against the judge here, run by run.
def replay(number, logged, upset_of, label, d):
    if not logged:
        raise UpsetError(f"search {number} of {label} logged no step")
    lowest, greatest = LEAST_FC, GREATEST_FC
    steps = []

    def step(index, charge):
        if index not in logged:
            raise UpsetError(f"search {number} of {label} has no step {index}")
        if not math.isclose(logged[index], charge, rel_tol=1e-4):
            raise UpsetError(f"search {number} of {label} struck {logged[index]:.6g} fC at step {index}, "
                             f"where the judge gives {charge:.6g} fC")
        upset = upset_of(index)
        steps.append((charge, upset))
        return upset

    for index in range(STEPS):
        charge = math.sqrt(lowest * greatest)
        if step(index, charge):
            greatest = charge
        else:
            lowest = charge
    held, upset = lowest, greatest
    if greatest == GREATEST_FC:
        if step(STEPS, GREATEST_FC):
            upset = GREATEST_FC
        else:
            held, upset = GREATEST_FC, None
    elif lowest == LEAST_FC:
        if step(STEPS, LEAST_FC):
            held, upset = None, LEAST_FC
        else:
            held = LEAST_FC
    elif STEPS in logged:
        raise UpsetError(f"search {number} of {label} ran a step past its bracket")
    return Critical(label, d, held, upset, tuple(steps))


# The least critical charge is the least charge that a node was seen to hold at.
# It is not known when a node upsets at the least charge of the search.
def least_critical(criticals):
    if not criticals:
        raise UpsetError("no critical charge was found")
    below = [critical for critical in criticals if critical.held is None]
    if below:
        return None, below[0]
    least = min(criticals, key=lambda critical: critical.held)
    return least.held, least


# The strikes take twice the greatest charge that upset a node. Where a node holds at
# the top of the search, its critical charge is not known, and the strikes take twice
# that top.
def strike_charge(criticals):
    if not criticals:
        raise UpsetError("no critical charge was found")
    if any(critical.upset is None for critical in criticals):
        return STRIKE_FACTOR * GREATEST_FC
    return STRIKE_FACTOR * max(critical.upset for critical in criticals)


# ------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------

def columns(nodes):
    return ["clk", "d", "q", *(node.label for node in nodes)]


def vectors_of(nodes):
    return [("clk", "clk"), ("d", "d"), ("q", "q"), *((node.label, node.probe) for node in nodes)]


def sample(waves, name, at):
    return float(np.interp(at, waves.time, waves[name]))


# Every storage node, D and Q hold the value written before the strike.
def check_state(waves, nodes, d, at, vdd, name):
    before = at - GUARD
    expect = {"d": d, "q": d, **{node.label: node.held(d) for node in nodes}}
    for vector, value in expect.items():
        volts = sample(waves, vector, before)
        if level_of(volts, vdd) != value:
            raise UpsetError(f"{name}: {vector} is at {volts:.4g} V before the strike, not at {value}")


def copy_upset(waves, node, d, at, vdd):
    output = node.output()
    return level_of(sample(waves, output.label, at), vdd) != output.held(d)


# Q changes when it crosses half of vdd at any time after the strike.
def q_changed(waves, d, at, vdd):
    after = waves["q"][waves.time >= at]
    return bool((after < vdd / 2).any() if d else (after > vdd / 2).any())


def moved(waves, node, d, at, vdd):
    after = waves[node.label][waves.time >= at]
    return bool((after < vdd / 2).any() if node.held(d) else (after > vdd / 2).any())


# The cell's CLK crosses half of vdd, rising or falling, after the given time.
def clock_edge(waves, after, rising, vdd):
    found = spice.crossings(waves.time, waves["clk"], vdd / 2, rising)
    found = found[found > after]
    if not len(found):
        raise UpsetError(f"CLK does not cross half of vdd {'rising' if rising else 'falling'} after {after:.4g} s")
    return float(found[0])


# ------------------------------------------------------------------
# Strike plans
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Strike:
    kind:   str
    nodes:  tuple
    d:      int
    phase:  str
    at:     float
    stop:   float
    judged: float

    @property
    def name(self):
        return f"{self.kind}_{'_'.join(node.label for node in self.nodes)}_{self.d}_{self.phase}_{self.at * 1e12:.0f}"


def hold_time(node):
    return (WRITE_EDGE if node.latch == "master" else FALL_EDGE) + HOLD_DELAY


def closing_edge(node):
    return SAMPLE_EDGE if node.latch == "master" else FALL_EDGE


def sample_stop():
    return SAMPLE_EDGE + GUARD


def hold_strike(kind, nodes, d):
    return Strike(kind, tuple(nodes), d, "hold", hold_time(nodes[0]), sample_stop(), SAMPLE_EDGE)


def open_strikes(node, d):
    strikes = []
    for lead in OPEN_LEADS:
        at = closing_edge(node) - lead
        if node.latch == "master":
            strikes.append(Strike("single", (node,), d, "open", at, SAMPLE_EDGE + CAPTURE_TIME,
                                  SAMPLE_EDGE + CAPTURE_TIME))
        else:
            strikes.append(Strike("single", (node,), d, "open", at, sample_stop(), SAMPLE_EDGE))
    return strikes


def plan_strikes(nodes):
    singles = [hold_strike("single", (node,), d) for node in nodes for d in (1, 0)]
    singles += [strike for node in nodes for d in (1, 0) for strike in open_strikes(node, d)]
    doubles = []
    for first, second in itertools.combinations(COPIES, 2):
        for kind, _ in STORAGE:
            pair = [node for node in nodes if node.kind == kind and node.copy in (first, second)]
            doubles += [hold_strike("double", pair, d) for d in (1, 0)]
    return singles, doubles


@dataclass(frozen=True)
class Result:
    strike:  Strike
    q_flip:  bool
    upsets:  tuple
    moved:   tuple


# A hold-phase strike must upset every struck copy whose critical charge was found,
# because it carries at least twice that charge. The open-phase strike must lie in
# the last 300 ps of its phase at the cell's CLK pin.
def judge(waves, strike, nodes, criticals, vdd):
    name = strike.name
    check_state(waves, nodes, strike.d, strike.at, vdd, name)
    first = strike.nodes[0]
    if strike.phase == "open":
        rising = first.latch == "master"
        edge   = clock_edge(waves, strike.at - OPEN_WINDOW, rising, vdd)
        if not 0 < edge - strike.at <= OPEN_WINDOW:
            raise UpsetError(f"{name}: the strike comes {(edge - strike.at) * 1e12:.0f} ps before CLK closes "
                             f"the {first.latch}, outside the last {OPEN_WINDOW * 1e12:.0f} ps of its phase")
    else:
        closed = level_of(sample(waves, "clk", strike.at), vdd)
        if closed != (1 if first.latch == "master" else 0):
            raise UpsetError(f"{name}: CLK does not hold the {first.latch} closed at the strike")
    upsets = tuple(copy_upset(waves, node, strike.d, strike.judged, vdd) for node in strike.nodes)
    if strike.phase == "hold":
        for node, upset in zip(strike.nodes, upsets):
            critical = criticals.get((node.label, strike.d))
            if critical is not None and critical.upset is not None and not upset:
                raise UpsetError(f"{name}: {node.label} holds under twice its critical charge of "
                                 f"{critical.upset:.3g} fC, so the strike or its judge is wrong")
    return Result(strike, q_changed(waves, strike.d, strike.at, vdd), upsets,
                  tuple(moved(waves, node, strike.d, strike.at, vdd) for node in strike.nodes))


# ------------------------------------------------------------------
# Sessions
# ------------------------------------------------------------------

def abstol(vdd):
    return spice.PROBE_LOAD * vdd / spice.SETTLING_STEP / 1000


def clock_source():
    points = [(0, "0"), (WRITE_EDGE, "0"), (WRITE_EDGE + SOURCE_EDGE, "{vdd}"), (FALL_EDGE, "{vdd}"),
              (FALL_EDGE + SOURCE_EDGE, "0"), (SAMPLE_EDGE, "0"), (SAMPLE_EDGE + SOURCE_EDGE, "{vdd}")]
    return "vclk clk_source 0 pwl(" + " ".join(f"{time:.12g} {volts}" for time, volts in points) + ")"


# D and CLK reach the cell through sg13g2_buf_1, so that the buffer's own drive is
# what holds the shared input when a strike pulls on it (design review F1). Each
# value of D has a deck of its own, whose operating point starts every storage node
# and Q at the value that D writes. Without it the operating point left slaves in
# the other state, and at ss the first edge had not yet written Q 0.39 ns later.
def cell_body(cell_netlist, kit_cells, cell, nodes, vdd, d):
    start = " ".join(f"v({probe})={vdd * value:g}" for probe, value in
                     [("q", d), *((node.probe, node.held(d)) for node in nodes)])
    lines = [
        f".include {Path(cell_netlist).resolve()}",
        f".include {kit_cells}",
        f".option {TRANSIENT_OPTIONS} abstol={abstol(vdd):.3g}",
        f"vd d_source 0 dc {vdd * d:g}",
        f".ic {start}",
        clock_source(),
        "xbuffer_d   d   d_source   vdd vss sg13g2_buf_1",
        "xbuffer_clk clk clk_source vdd vss sg13g2_buf_1",
        f"xdut d clk q vdd vss {cell}",
        f"cq q 0 {LOAD:.6g}",
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        strike_time_line(),
    ]
    for node in nodes:
        lines += strike_lines(node.label, node.probe)
    return lines


def session_text(title, header, body, control, vectors):
    saved = " ".join(f"v({probe})" for _, probe in vectors)
    return "\n".join([f"* {title}", *header, *body, ".control", "set wr_singlescale", "set wr_vecnames",
                      f"save {saved}", *control, "quit", ".endc", ".end"]) + "\n"


@dataclass
class Counter:
    runs:        int   = 0
    cpu_seconds: float = 0.0


# runs: the transients that the session ran, which for a search session are read from
# its log, because a search runs its end steps only where its bracket needs them
def run_session(folder, stem, text, counter, runs=None):
    result = spice.run(text, folder, stem)
    counter.runs        += len(ECHO.findall(result.log)) if runs is None else runs
    counter.cpu_seconds += result.cpu_seconds
    return result.log


# ------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Bench:
    folder:   Path
    header:   tuple
    bodies:   dict
    nodes:    tuple
    vdd:      float


def read_run(bench, name, stop):
    return spice.read_waves(bench.folder / f"{name}.txt", columns(bench.nodes), stop)


# Searches are numbered across both values of D, so that no two share a file.
def searches_of(nodes, d, first):
    searches = []
    for node in nodes:
        output = node.output()
        searches.append(Search(first + len(searches), charge_source(node.label, node.held(d)), output.probe,
                               output.held(d), hold_time(node), SAMPLE_EDGE, sample_stop()))
    return searches


def critical_charges(bench, counter):
    vectors   = vectors_of(bench.nodes)
    criticals = {}
    for d in (1, 0):
        searches = searches_of(bench.nodes, d, len(criticals))
        control  = [line for search in searches for line in search_lines(search, bench.vdd, vectors)]
        text     = session_text(f"critical-charge searches, D = {d}", bench.header, bench.bodies[d], control,
                                vectors)
        log      = run_session(bench.folder, f"searches_{d}", text, counter)
        for search, node in zip(searches, bench.nodes):
            def upset_of(index, search=search, node=node, d=d):
                name  = f"search{search.number}_{index}"
                waves = read_run(bench, name, search.stop)
                check_state(waves, bench.nodes, d, search.at, bench.vdd, name)
                return copy_upset(waves, node, d, search.sample, bench.vdd)
            logged = logged_steps(log, search.number)
            criticals[(node.label, d)] = replay(search.number, logged, upset_of, node.label, d)
    return criticals


def strike_runs(bench, strikes, charge, counter):
    vectors = vectors_of(bench.nodes)
    for d in (1, 0):
        chosen  = [strike for strike in strikes if strike.d == d]
        control = []
        for strike in chosen:
            sources = tuple((charge_source(node.label, node.held(d)), charge) for node in strike.nodes)
            control += run_lines(Run(strike.name, sources, strike.at, strike.stop), vectors)
        text = session_text(f"single and double strikes, D = {d}", bench.header, bench.bodies[d], control, vectors)
        run_session(bench.folder, f"strikes_{d}", text, counter, len(chosen))
    return [read_run(bench, strike.name, strike.stop) for strike in strikes]


@dataclass(frozen=True)
class Upsets:
    criticals: dict
    charge:    float
    singles:   tuple
    doubles:   tuple


def measure(bench, counter):
    criticals        = critical_charges(bench, counter)
    charge           = strike_charge(list(criticals.values()))
    singles, doubles = plan_strikes(bench.nodes)
    waves            = strike_runs(bench, singles + doubles, charge, counter)
    results          = [judge(wave, strike, bench.nodes, criticals, bench.vdd)
                        for wave, strike in zip(waves, singles + doubles)]
    return Upsets(criticals, charge, tuple(results[:len(singles)]), tuple(results[len(singles):]))


# ------------------------------------------------------------------
# Figures and results
# ------------------------------------------------------------------

def figures(upsets, spacing_um):
    least, node = least_critical(list(upsets.criticals.values()))
    lines = []
    if least is None:
        lines.append(f"note: {node.label} with D = {node.d} upsets at {LEAST_FC:g} fC, the least charge of the "
                     "search, so qcrit_min_fc is not printed")
    else:
        lines.append(f"qcrit_min_fc = {least:.4g}")
    lines += [
        f"single_q_flips = {sum(result.q_flip for result in upsets.singles)}",
        f"double_q_flips = {sum(result.q_flip for result in upsets.doubles)}",
        f"copy_spacing_um = {spacing_um:.3f}",
        f"strike_fc = {upsets.charge:.4g}",
        f"single_strikes = {len(upsets.singles)}",
        f"double_strikes = {len(upsets.doubles)}",
    ]
    return lines


def result_record(result):
    strike = result.strike
    return {"nodes": [node.label for node in strike.nodes], "d": strike.d, "phase": strike.phase,
            "at_ps": round(strike.at * 1e12, 1), "q_flip": result.q_flip, "upsets": list(result.upsets),
            "moved": list(result.moved)}


def records(upsets, corner, vdd, spacing_found, counter):
    return {
        "corner":    corner,
        "vdd":       vdd,
        "criticals": [{"node": critical.label, "d": critical.d, "held_fc": critical.held,
                       "upset_fc": critical.upset, "steps": [list(step) for step in critical.steps]}
                      for critical in upsets.criticals.values()],
        "strike_fc": upsets.charge,
        "singles":   [result_record(result) for result in upsets.singles],
        "doubles":   [result_record(result) for result in upsets.doubles],
        "spacing":   {"um": spacing_found.distance, "first": spacing_found.first, "second": spacing_found.second},
        "runs":      counter.runs,
        "core_minutes": counter.cpu_seconds / 60,
    }


def copy_spacing(gds, cells_folder, cell):
    cells_folder = Path(cells_folder)
    try:
        schematic, subckts = netlist.read_all(cells_folder / f"{cell}.spice", cell)
        labels = getattr(recipe.load_recipe(cells_folder / f"{cell}.py"), "LABELS", {})
    except (netlist.NetlistError, recipe.RecipeError) as error:
        raise UpsetError(str(error)) from None
    copies = spacing.storage_labels(labels, schematic, subckts)
    try:
        return spacing.measure(gds, cell, copies)
    except spacing.SpacingError as error:
        raise UpsetError(str(error)) from None


def bench_command(arguments):
    variable = spice.signoff_variable
    vdd      = float(variable("SIGNOFF_VDD"))
    corner   = variable("SIGNOFF_CORNER")
    folder   = Path(variable("SIGNOFF_DIR"))
    runs     = folder / "runs"
    runs.mkdir(parents=True, exist_ok=True)
    spice.write_spiceinit(runs, variable("PDK_ROOT"))

    found = copy_spacing(arguments.gds, arguments.cells_folder, arguments.cell)
    print(f"copy spacing {found.distance:.3f} um, between {found.first} and {found.second}", flush=True)

    nodes   = storage_nodes()
    header  = (f".include {Path(variable('SIGNOFF_HEADER')).resolve()}",)
    bodies  = {d: tuple(cell_body(variable("SIGNOFF_NETLIST"), Path(variable("PDK_ROOT")) / KIT_CELLS, arguments.cell,
                                  nodes, vdd, d)) for d in (1, 0)}
    counter = Counter()
    upsets  = measure(Bench(runs, header, bodies, nodes, vdd), counter)

    for line in figures(upsets, found.distance):
        print(line, flush=True)
    print(f"runs = {counter.runs}")
    print(f"core_minutes = {counter.cpu_seconds / 60:.2f}")
    (folder / RESULTS).write_text(json.dumps(records(upsets, corner, vdd, found, counter), indent=1) + "\n")
    return 0


# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------

REPORT  = Path("doc/reports/upsets_dfftmr.md")
FOLDER  = Path("build/signoff/identicalvoter/spec/upset_dfftmr")
LIMITS  = Path("signoff/identicalvoter.limits.toml")
CORNERS = ("tt", "ss")
KEYS    = ("corner", "vdd", "criticals", "strike_fc", "singles", "doubles", "spacing", "runs", "core_minutes")

# stretch rows of the specification, as it states them
QCRIT_LEAST_FC    = 5.0
SPACING_LEAST_UM  = 2.0


def read_results(folder, corner):
    path = Path(folder) / corner / RESULTS
    try:
        results = json.loads(path.read_text())
    except OSError:
        raise UpsetError(f"{path} is missing; the bench upset_dfftmr writes it under signoff") from None
    except json.JSONDecodeError as error:
        raise UpsetError(f"{path} is not readable: {error}") from None
    missing = [key for key in KEYS if key not in results]
    if missing:
        raise UpsetError(f"{path} has no {', '.join(missing)}")
    if results["corner"] != corner:
        raise UpsetError(f"{path} holds corner {results['corner']}, not {corner}")
    if len(results["criticals"]) != 2 * len(storage_nodes()):
        raise UpsetError(f"{path} holds {len(results['criticals'])} searches, not {2 * len(storage_nodes())}")
    return results


def charge_text(held, upset):
    if upset is None:
        return f"holds at {held:.3g}"
    if held is None:
        return f"upsets at {upset:.3g}"
    return f"{held:.3g} to {upset:.3g}"


def critical_rows(results):
    found = {(entry["node"], entry["d"]): entry for entry in results["criticals"]}
    rows  = []
    for node in storage_nodes():
        cells = [node.label, node.latch]
        for stored in (1, 0):
            d     = stored if node.held(1) == 1 else 1 - stored
            entry = found.get((node.label, d))
            if entry is None:
                raise UpsetError(f"corner {results['corner']}: no search of {node.label} with D = {d}")
            cells.append(charge_text(entry["held_fc"], entry["upset_fc"]))
        rows.append(cells)
    return rows


def least_entry(results):
    entries = results["criticals"]
    below   = [entry for entry in entries if entry["held_fc"] is None]
    if below:
        return None, below
    least = min(entry["held_fc"] for entry in entries)
    return least, [entry for entry in entries if entry["held_fc"] == least]


def single_rows(results):
    rows = []
    for phase, latch in itertools.product(("hold", "open"), ("master", "slave")):
        chosen = [entry for entry in results["singles"]
                  if entry["phase"] == phase and LATCHES[entry["nodes"][0].split("_")[1]] == latch]
        rows.append([phase, latch, str(len(chosen)), str(sum(entry["q_flip"] for entry in chosen)),
                     str(sum(all(entry["upsets"]) for entry in chosen))])
    return rows


# Entries named by node and stored value, with the nodes of equal stored values joined
def node_names(entries):
    stored = {}
    for entry in entries:
        node = next(node for node in storage_nodes() if node.label == entry["node"])
        stored.setdefault(node.held(entry["d"]), []).append(node.label)
    groups = {value: sorted(set(labels)) for value, labels in stored.items()}
    if len(groups) == 2 and groups[0] == groups[1]:
        return f"{join_words(groups[1])}, storing either value"
    return " and at ".join(f"{join_words(labels)} storing {value}" for value, labels in sorted(groups.items(),
                                                                                               reverse=True))


def join_words(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


# One row for each pair of struck nodes, with Q's change for each corner and value of D
def double_rows(corners):
    rows = {}
    for results in corners:
        for entry in results["doubles"]:
            rows.setdefault(" and ".join(entry["nodes"]), {})[(results["corner"], entry["d"])] = entry["q_flip"]
    keys = [(results["corner"], d) for results in corners for d in (1, 0)]
    for pair, found in rows.items():
        missing = [key for key in keys if key not in found]
        if missing:
            raise UpsetError(f"the double strike on {pair} has no result at {missing[0][0]} with D = {missing[0][1]}")
    return [[pair, *("yes" if found[key] else "no" for key in keys)] for pair, found in rows.items()]


def render(corners, command, commit):
    from identicalvoter.studies.reports import markdown_table

    lines = [
        "# Upsets of idv_dfftmr_1",
        "",
        "## 1. Design",
        "",
        "The bench upset_dfftmr strikes the twelve storage nodes of idv_dfftmr_1, m, mb, s and sb of each copy, "
        "on the netlist that `signoff extract` writes. A strike is a double-exponential current of time constants "
        f"{TAU_RISE * 1e12:g} ps and {TAU_FALL * 1e12:g} ps that pulls the node towards the rail of the value that "
        "it does not hold. D and CLK reach the cell through sg13g2_buf_1, and Q carries "
        f"{LOAD * 1e15:g} fF.",
        "",
        f"The results below were made by `signoff run signoff/identicalvoter.toml`, which runs the bench at each "
        f"corner, and this report was written from them by `{command}` at commit {commit}.",
        "",
        "## 2. Critical charges",
        "",
        f"Each node is struck while its latch holds, {HOLD_DELAY * 1e12:g} ps after the CLK source starts the "
        "edge that closes the latch, rising for the master and falling for the slave. "
        "A node is upset when its copy's slave output is not within "
        f"{HELD * 100:g} % of vdd of the value clocked in at the next rising edge of CLK. The critical charge is found "
        f"by {STEPS} halvings of the range from {LEAST_FC:g} fC to {GREATEST_FC:g} fC on a logarithmic scale, at "
        "each corner on its own. Each entry gives the greatest charge at which the node held and the least at "
        "which it was upset, in femtocoulombs, for both values that the node stores.",
        "",
    ]
    for results in corners:
        least, entries = least_entry(results)
        lines += [f"The critical charges at {results['corner']} are listed below.", ""]
        lines += markdown_table(["node", "latch", "stores 1", "stores 0"], critical_rows(results))
        lines.append("")
        names = node_names(entries)
        if least is None:
            lines += [f"At {results['corner']} the node {names} was upset at {LEAST_FC:g} fC, the least charge of "
                      "the search, so the least critical charge is not known. The stretch row upset_dfftmr_qcrit "
                      "is missed.", ""]
        else:
            verdict = ("meets" if least >= QCRIT_LEAST_FC else "misses")
            lines += [f"At {results['corner']} the least critical charge is {least:.3g} fC, at {names}. It "
                      f"{verdict} the stretch row upset_dfftmr_qcrit, which asks for {QCRIT_LEAST_FC:g} fC.", ""]

    lines += [
        "## 3. Single strikes",
        "",
        "Every node is struck once while its latch holds, as above, and once at each of "
        + " and ".join(f"{lead * 1e12:g} ps" for lead in OPEN_LEADS)
        + " before the CLK source starts the edge that closes its open latch. At the cell's CLK pin both lie "
        f"inside the last {OPEN_WINDOW * 1e12:g} ps of the phase, which the bench checks in every run. The masters "
        "are struck so while CLK is low, where an ideal source on D would hide a strike that reaches the other "
        "copies through the shared input (finding F1 of the Design review of the architecture). Each strike carries twice the greatest charge that upset a node at that corner, "
        "with D at 1 and at 0. Q changes when it crosses half of vdd after the strike, and a copy is upset when "
        "its slave output is wrong at the next rising edge, or after it for a master struck while CLK is low.",
        "",
    ]
    for results in corners:
        total = sum(entry["q_flip"] for entry in results["singles"])
        lines += [f"At {results['corner']} the strikes carried {results['strike_fc']:.3g} fC, and their results "
                  "are listed below.", ""]
        lines += markdown_table(["phase", "latch", "strikes", "Q changed", "copy upset"], single_rows(results))
        lines += ["", f"At {results['corner']} {total} of {len(results['singles'])} single strikes changed Q, "
                  "against the limit of none in upset_dfftmr_single.", ""]

    lines += [
        "## 4. Double strikes",
        "",
        "The same strike is applied at once to the same node of two copies while their latches hold, for every "
        "pair of copies, every node and both values of D. Two upset copies outvote the third, so each strike "
        "that changes Q is a failure of the register, which the specification expects and upset_dfftmr_double "
        "asks to be shown at least once.",
        "",
    ]
    totals = [f"{sum(entry['q_flip'] for entry in results['doubles'])} of {len(results['doubles'])} at "
              f"{results['corner']}" for results in corners]
    lines += [f"The double strikes that changed Q were {join_words(totals)}. Each pair of struck nodes is listed "
              "below with the change of Q at each corner and value of D.", ""]
    lines += markdown_table(["struck nodes", *(f"{results['corner']}, D = {d}" for results in corners for d in (1, 0))],
                            double_rows(corners))
    lines.append("")

    spacing_found = corners[0]["spacing"]
    verdict = "meets" if spacing_found["um"] >= SPACING_LEAST_UM else "misses"
    lines += [
        "## 5. Copy spacing",
        "",
        f"The least distance between the drain diffusions of storage nodes of two copies is "
        f"{spacing_found['um']:.3f} um, between {spacing_found['first']} and {spacing_found['second']}, measured "
        f"on the cell's GDS. It {verdict} the stretch row upset_dfftmr_spacing, which asks for "
        f"{SPACING_LEAST_UM:g} um.",
        "",
        "## 6. Runs",
        "",
        "Each corner runs its searches with D at 1 in one ngspice session and those with D at 0 in another, and "
        "its single and double strikes in two more, so the models are loaded four times. The runs and the "
        "ngspice time of each corner are listed below.",
        "",
    ]
    lines += markdown_table(["corner", "runs", "core-minutes"],
                            [[results["corner"], str(results["runs"]), f"{results['core_minutes']:.2f}"]
                             for results in corners])
    return "\n".join(lines) + "\n"


def report_command(arguments):
    from identicalvoter.studies.reports import CompareError, commit_name, write_report

    try:
        commit  = commit_name(Path.cwd(), arguments.report)
        corners = [read_results(arguments.results, corner) for corner in CORNERS]
    except CompareError as error:
        raise UpsetError(str(error)) from None
    command = f"python -m identicalvoter.studies.upsets report --report {arguments.report}"
    write_report(arguments.report, render(corners, command, commit))
    print(f"upsets: wrote {arguments.report}")
    return 0


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def main(argv=None):
    parser   = argparse.ArgumentParser(prog="python -m identicalvoter.studies.upsets")
    commands = parser.add_subparsers(dest="command", required=True)

    bench = commands.add_parser("bench")
    bench.add_argument("--cell", default=CELL)
    bench.add_argument("--gds", type=Path, default=Path(f"build/gds/{CELL}.gds"))
    bench.add_argument("--cells-folder", type=Path, default=Path("cells"))

    report = commands.add_parser("report")
    report.add_argument("--results", type=Path, default=FOLDER)
    report.add_argument("--report", type=Path, default=REPORT)

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "bench":
            return bench_command(arguments)
        return report_command(arguments)
    except (UpsetError, spice.SimulationError, spice.MeasurementError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
