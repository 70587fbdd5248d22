# ------------------------------------------------------------------
# compare_flipflop.py    idv_dfftmr_1 against the kit's sg13g2_dfrbp_1
# ------------------------------------------------------------------

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from identicalvoter.block.slack import KIT_LIBERTY
from identicalvoter.models import capture, sequential, spice
from identicalvoter.studies.reports import (CompareError, cell_area, chosen_corners, corner_table, figure,
                                            markdown_table, pdk_folder, report_command, run_pool,
                                            subcircuit_ports, worker_count)
from identicalvoter.studies.ring import RingError, pin_capacitance

LIMITS      = Path("signoff/identicalvoter.limits.toml")
EXTRACTED   = Path("build/extracted")
PROJECT_LEF = Path("build/lef")
RUN_FOLDER  = Path("build/compare_flipflop")
REPORT      = Path("doc/reports/flipflop_vs_kit.md")
MODULE      = "identicalvoter.studies.compare_flipflop"
CORNERS     = ("tt", "ss")

# thresholds, as shares of vdd
LOWER  = 0.2
MIDDLE = 0.5
UPPER  = 0.8

# Stimulus timing. A clock pulse with fast edges writes the starting state, and the
# measured CLK edge has its 50 % point at CLOCK_AT.
FAST_RAMP   = 20e-12
WRITE_AT    = 0.2e-9
WRITE_HIGH  = 0.8e-9
CLOCK_AT    = 2.5e-9
SETTLE      = 1.5e-9
HIGH_PHASE  = 1.5e-9
EARLY       = 1.0e-9     # a data edge this long before or after CLK is far from its window
TIME_STEP   = 5e-12

# The energy window opens when D moves, this long before CLK, so that the nodes that
# the writing pulse moved have settled for 0.8 ns before it. The leakage runs hold the
# state as long as the characterisation does, with its coarse time step, so that the
# report and the Liberty give the same figure.
ENERGY_SETUP = 0.5e-9
HOLD         = sequential.LEAKAGE_HOLD
HOLD_STEP    = sequential.LEAKAGE_STEP

# Constraint searches run at one point, with bisection over a fixed bracket to a fixed
# resolution, so that the count of runs is fixed.
CONSTRAINT_SLEW = 50e-12
CONSTRAINT_LOAD = 10e-15
BRACKET         = (-0.3e-9, 0.7e-9)
RESOLUTION      = 2e-12
ENERGY_LOAD     = 10e-15

# Liberty files of both cells, for the capacitance of D that a block's timing sees
PROJECT_LIBERTY = "build/lib/{corner}/identicalvoter_{corner}.lib"
KIT_LIB         = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib")


# ------------------------------------------------------------------
# Registers
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Register:
    name:   str
    kit:    bool
    tied:   tuple
    copies: tuple

    @property
    def probes(self):
        return sorted({node for copy in self.copies for node, _ in copy.nodes} | {copy.output for copy in self.copies})


# Every copy of idv_dfftmr_1 is judged on its labelled storage nodes. The kit cell has
# no copies and no labels, so it is judged at Q, with RESET_B held high.
PROJECT = Register("idv_dfftmr_1", False, (), tuple(capture.copy_of(name) for name in ("x1", "x2", "x3")))
KIT     = Register("sg13g2_dfrbp_1", True, (("RESET_B", "vdd"), ("Q_N", "q_n")),
                   (capture.Copy("Q", "q", (("q", True),)),))
REGISTERS = (PROJECT, KIT)


# clock slew from 20 % to 80 % and Q load of the CLK to Q points
@dataclass(frozen=True)
class Point:
    slew: float
    load: float


POINTS = (
    Point(20e-12,   1e-15),
    Point(50e-12,  10e-15),
    Point(100e-12, 10e-15),
    Point(500e-12, 50e-15),
)


# ------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------

def ramp(slew):
    return slew / (UPPER - LOWER)


# One run: the state old is written, D moves to the new value with its 50 % point
# setup before CLOCK_AT, and back with its 50 % point hold after it, unless hold is
# None. CLK falls again after a high phase when cycle is set. Without edge, CLK stays
# low after the state is written.
@dataclass(frozen=True)
class Stimulus:
    old:        int
    new:        int
    setup:      float = EARLY
    hold:       float = None
    clock_slew: float = CONSTRAINT_SLEW
    data_slew:  float = CONSTRAINT_SLEW
    load:       float = CONSTRAINT_LOAD
    cycle:      bool  = False
    edge:       bool  = True
    stop:       float = None
    longest:    float = TIME_STEP

    @property
    def end(self):
        if self.stop is not None:
            return self.stop
        fall = CLOCK_AT + HIGH_PHASE + ramp(self.clock_slew) if self.cycle else CLOCK_AT
        return fall + ramp(self.clock_slew) / 2 + SETTLE

    def clock(self, vdd):
        half = ramp(self.clock_slew) / 2
        points = [(0, 0), (WRITE_AT, 0), (WRITE_AT + FAST_RAMP, vdd), (WRITE_AT + WRITE_HIGH, vdd),
                  (WRITE_AT + WRITE_HIGH + FAST_RAMP, 0)]
        if self.edge:
            points += [(CLOCK_AT - half, 0), (CLOCK_AT + half, vdd)]
        if self.cycle:
            fall = CLOCK_AT + half + HIGH_PHASE
            points += [(fall, vdd), (fall + 2 * half, 0)]
        return points

    def data(self, vdd):
        half = ramp(self.data_slew) / 2
        old, new = self.old * vdd, self.new * vdd
        points = [(0, old)]
        if self.new != self.old:
            at = CLOCK_AT - self.setup
            if at - half < WRITE_AT + WRITE_HIGH + FAST_RAMP:
                raise CompareError(f"a setup of {self.setup * 1e12:.4g} ps moves D before the state is written")
            points += [(at - half, old), (at + half, new)]
            if self.hold is not None:
                back = CLOCK_AT + self.hold
                if back - half <= at + half:
                    raise CompareError(f"a hold of {self.hold * 1e12:.4g} ps leaves D no time at its new value")
                points += [(back - half, new), (back + half, old)]
        return points


# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------

def netlist_lines(register, extracted):
    path  = Path(extracted).resolve() / f"{register.name}.spice"
    ports = subcircuit_ports(path, register.name)
    nets  = {"D": "d", "CLK": "clk", "Q": "q", "VDD": "vdd", "VSS": "vss", **dict(register.tied)}
    missing = [port for port in ports if port not in nets]
    if missing:
        raise CompareError(f"{register.name} has ports {' '.join(missing)} that the comparison does not drive")
    return [f".include {path}", f"xdut {' '.join(nets[port] for port in ports)} {register.name}"]


def columns(register):
    return ["clk", "d", "q", *[probe for probe in register.probes if probe != "q"], "power", "data_current"]


def deck(register, corner, stimulus, extracted, pdk_root, waves):
    vdd  = corner.vdd
    body = [
        *netlist_lines(register, extracted),
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        f"vclk clk 0 {spice.pwl(stimulus.clock(vdd))}",
        f"vd d 0 {spice.pwl(stimulus.data(vdd))}",
        f"cq q 0 {stimulus.load:.6g}",
        spice.transient_options(vdd),
    ]

    # Every source's power is counted, the inputs' too, as the Liberty counts it.
    probes  = [probe for probe in register.probes if probe != "q"]
    control = ["set wr_singlescale", "set wr_vecnames",
               f"tran {TIME_STEP:.6g} {stimulus.end:.12g} 0 {stimulus.longest:.6g}",
               "let clk = v(clk)", "let d = v(d)", "let q = v(q)",
               *(f"let {probe} = v(xdut.{probe})" for probe in probes),
               "let power = -v(vdd)*i(vdd) - v(clk)*i(vclk) - v(d)*i(vd)",
               "let data_current = -i(vd)",
               f"wrdata {waves} {' '.join(columns(register))}"]
    title = f"flip-flop comparison: {register.name} at {corner.name}"
    return spice.deck(title, corner, pdk_root, body, control)


def simulate(register, corner, stimulus, extracted, pdk_root, folder, stem):
    name = f"{stem}.txt"
    (Path(folder) / name).unlink(missing_ok=True)
    run = spice.run(deck(register, corner, stimulus, extracted, pdk_root, name), folder, stem)
    return spice.read_waves(Path(folder) / name, columns(register), stimulus.end), run.cpu_seconds


# ------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------

def clock_crossing(waves, vdd):
    found = spice.crossings(waves.time, waves["clk"], MIDDLE * vdd, True)
    found = found[found > CLOCK_AT - EARLY]
    if len(found) != 1:
        raise spice.MeasurementError(f"CLK rises {len(found)} times near {CLOCK_AT:.4g} s, not once")
    return float(found[0])


def outcomes(register, waves, value, vdd):
    at = clock_crossing(waves, vdd)
    return [capture.outcome(waves, copy, value, at, vdd) for copy in register.copies]


# CLK to Q delay and the settled delay of every copy's output, with D far from the edge
def settled(register, waves, value, vdd):
    found = outcomes(register, waves, value, vdd)
    for outcome in found:
        if not outcome.every_node or not np.isfinite(outcome.delay):
            raise spice.MeasurementError(f"{register.name} does not capture {value} with D {EARLY * 1e9:g} ns "
                                         f"from CLK ({outcome.copy} misses {' '.join(outcome.missed)})")
    at    = clock_crossing(waves, vdd)
    delay = capture.outcome(waves, capture.Copy("Q", "q", ()), value, at, vdd).delay
    return delay, {outcome.copy: outcome.delay for outcome in found}


# energy of all sources over a window, less the load's C V^2 where Q rises
def energy(waves, start, end, load, vdd, q_rises):
    time, power = spice.window(waves.time, waves["power"], start, end)
    drawn = float(np.trapezoid(power, time))
    return drawn - (load * vdd ** 2 if q_rises else 0.0)


# ------------------------------------------------------------------
# Jobs
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Job:
    kind:      str
    register:  Register
    corner:    spice.Corner
    value:     int
    extracted: str
    pdk_root:  str

    @property
    def stem(self):
        return f"{self.register.name}_{self.corner.name}_{self.kind}_{self.value}"


@dataclass(frozen=True)
class Result:
    figures:     dict
    runs:        int
    cpu_seconds: float


def run_job(job, folder):
    runs, seconds = 0, 0.0
    vdd = job.corner.vdd

    def run(stimulus, tag=""):
        nonlocal runs, seconds
        waves, cpu = simulate(job.register, job.corner, stimulus, job.extracted, job.pdk_root, folder,
                              f"{job.stem}{tag}")
        runs, seconds = runs + 1, seconds + cpu
        return waves

    try:
        figures = JOBS[job.kind](job, run, vdd)
    except spice.MeasurementError as error:
        raise CompareError(f"{job.register.name} at {job.corner.name}, {job.kind} for D = {job.value}: "
                           f"{error}") from None
    return Result(figures, runs, seconds)


# CLK to Q at every point, for Q taking value
def clock_to_q(job, run, vdd):
    found = {}
    for number, point in enumerate(POINTS):
        stimulus = Stimulus(1 - job.value, job.value, clock_slew=point.slew, load=point.load)
        found[number], _ = settled(job.register, run(stimulus), job.value, vdd)
    return found


# Setup and hold for D moving to value: the least setup, and the least hold with D
# back at its old value after it, at which every copy captures.
def constraints(job, run, vdd):
    old, new = 1 - job.value, job.value
    _, reference = settled(job.register, run(Stimulus(old, new)), new, vdd)

    def passes(stimulus):
        return capture.captured(outcomes(job.register, run(stimulus), new, vdd), reference)

    setup = spice.least_passing(lambda value: passes(Stimulus(old, new, setup=value)), *BRACKET, RESOLUTION)
    hold  = spice.least_passing(lambda value: passes(Stimulus(old, new, hold=value)), *BRACKET, RESOLUTION)
    return {"setup": setup, "hold": hold}


# One clock cycle with D at the stored value, and one in which D moves first so that
# Q toggles. The window runs from before D moves to the end of the run.
def energies(job, run, vdd):
    start = CLOCK_AT - ENERGY_SETUP - ramp(CONSTRAINT_SLEW)
    found = {}
    for kind, new in (("unchanged", job.value), ("toggling", 1 - job.value)):
        stimulus = Stimulus(job.value, new, setup=ENERGY_SETUP, load=ENERGY_LOAD, cycle=True)
        waves    = run(stimulus, f"_{kind}")
        value    = float(waves["q"][-1] > vdd / 2)
        if value != new:
            raise spice.MeasurementError(f"Q ends at {waves['q'][-1]:.4g} V after the {kind} cycle")
        found[kind] = energy(waves, start, stimulus.end, ENERGY_LOAD, vdd, new > job.value)
    return found


# The stored value is written and held with CLK at each level. The power is read at
# the end of the run, after the state has stood still for HOLD.
def leakages(job, run, vdd):
    found = {}
    for level in (0, 1):
        stop     = CLOCK_AT + HOLD if level else WRITE_AT + WRITE_HIGH + FAST_RAMP + HOLD
        stimulus = Stimulus(job.value, job.value, edge=bool(level), stop=stop, longest=HOLD_STEP)
        waves    = run(stimulus, f"_clk{level}")
        if capture.level_of(float(waves["q"][-1]), vdd) != job.value:
            raise spice.MeasurementError(f"Q is at {waves['q'][-1]:.4g} V while {job.value} is held")
        if capture.level_of(float(waves["clk"][-1]), vdd) != level:
            raise spice.MeasurementError(f"CLK is at {waves['clk'][-1]:.4g} V, not {level}")
        found[level] = float(waves["power"][-1])
    return found


# D moves away from the stored value and back, once with CLK low after the state is
# written and once with CLK high after the edge, so that each clock phase gives the
# charge that D draws on both edges.
def capacitances(job, run, vdd):
    stored, other = job.value, 1 - job.value
    found = {}
    for level, setup in ((0, EARLY), (1, -EARLY)):
        moved = CLOCK_AT - setup
        back  = moved + EARLY
        stop  = back + EARLY
        stimulus = Stimulus(stored, other, setup=setup, hold=back - CLOCK_AT, edge=bool(level), stop=stop,
                            data_slew=CONSTRAINT_SLEW)
        waves = run(stimulus, f"_clk{level}")
        if capture.level_of(float(waves["clk"][-1]), vdd) != level:
            raise spice.MeasurementError(f"CLK is at {waves['clk'][-1]:.4g} V, not {level}")
        half = ramp(CONSTRAINT_SLEW) / 2
        for start, end, rising in ((moved - half, back - half, bool(other)), (back - half, stop, bool(stored))):
            what   = f"D {'rising' if rising else 'falling'} with CLK at {level}"
            found[level, rising] = sequential.capacitance(spice.charge(waves, "data_current", start, end), rising,
                                                          vdd, what)
    return found


JOBS = {"clock_to_q": clock_to_q, "constraints": constraints, "energy": energies, "leakage": leakages,
        "capacitance": capacitances}


# ------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Comparison:
    corners:     tuple
    results:     dict
    areas:       dict
    liberty:     dict
    runs:        int
    cpu_seconds: float
    workers:     int


# capacitance of D in farads, as each cell's Liberty of the corner gives it
def liberty_capacitance(register, corner, project_liberty, pdk_root):
    if register.kit:
        path = Path(pdk_root) / KIT_LIB / KIT_LIBERTY[corner]
    else:
        path = Path(project_liberty.format(corner=corner))
    try:
        return pin_capacitance(path, register.name, "D") * 1e-12
    except RingError as error:
        raise CompareError(str(error)) from None


def compare(extracted=EXTRACTED, project_lef=PROJECT_LEF, limits=LIMITS, run_folder=RUN_FOLDER,
            pdk_root=None, workers=None, project_liberty=PROJECT_LIBERTY):
    pdk_root = pdk_folder(pdk_root)
    chosen   = chosen_corners(limits, CORNERS)
    corners  = {corner.name: corner for corner in chosen}

    # netlists, areas and Liberty first, so that a missing file fails before any run
    for register in REGISTERS:
        netlist_lines(register, extracted)
    areas   = {register.name: cell_area(register.name, register.kit, project_lef, pdk_root) for register in REGISTERS}
    liberty = {(register.name, name): liberty_capacitance(register, name, project_liberty, pdk_root)
               for register in REGISTERS for name in CORNERS}

    # Each job is one kind of figure for one register, corner and value of D.
    jobs = [Job(kind, register, corners[name], value, str(extracted), pdk_root)
            for name in CORNERS for register in REGISTERS for kind in JOBS for value in (1, 0)]
    workers = worker_count(workers, jobs)
    results = run_pool(run_job, jobs, workers, run_folder, pdk_root)
    found   = {(job.register.name, job.corner.name, job.kind, job.value): result.figures
               for job, result in zip(jobs, results)}
    return Comparison(chosen, found, areas, liberty, sum(result.runs for result in results),
                      sum(result.cpu_seconds for result in results), workers)


# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------

EDGE_NAMES = {1: "rising", 0: "falling"}


def table_rows(comparison, corner):
    project, kit = PROJECT.name, KIT.name

    def result(name, kind, value):
        return comparison.results[name, corner.name, kind, value]

    def add(rows, label, slew, load, values):
        one, other = values
        rows.append([label, slew, load, figure(one), figure(other), f"{one / other:.2f}"])

    rows = []
    for value, edge in ((1, "rise"), (0, "fall")):
        for number, point in enumerate(POINTS):
            add(rows, f"CLK to Q {edge} (ps)", f"{point.slew * 1e9:g} ns", f"{point.load * 1e15:g} fF",
                [result(name, "clock_to_q", value)[number] * 1e12 for name in (project, kit)])
    for kind, label in (("unchanged", "Q unchanged"), ("toggling", "Q toggling")):
        add(rows, f"energy per clock cycle, {label} (fJ)", f"{CONSTRAINT_SLEW * 1e9:g} ns",
            f"{ENERGY_LOAD * 1e15:g} fF",
            [np.mean([result(name, "energy", value)[kind] for value in (0, 1)]) * 1e15 for name in (project, kit)])
    for level, label in ((0, "CLK low"), (1, "CLK high")):
        add(rows, f"capacitance of D, {label} (fF)", f"{CONSTRAINT_SLEW * 1e9:g} ns", "",
            [np.mean([result(name, "capacitance", value)[level, rising] for value in (0, 1)
                      for rising in (True, False)]) * 1e15 for name in (project, kit)])
    add(rows, "capacitance of D in the Liberty (fF)", "", "",
        [comparison.liberty[name, corner.name] * 1e15 for name in (project, kit)])
    for label, pick in (("leakage, mean of four states (pW)", np.mean), ("leakage, worst state (pW)", np.max)):
        add(rows, label, "", "", [pick([result(name, "leakage", value)[level] for value in (0, 1)
                                        for level in (0, 1)]) * 1e12 for name in (project, kit)])
    add(rows, "area (um2)", "", "", [comparison.areas[name] for name in (project, kit)])
    return rows


# Setup and hold may be negative, so they are compared by their difference. As in
# the Liberty, a setup is named by the D edge before CLK and a hold by the D edge
# after it, which is the return to the old value.
def constraint_rows(comparison, corner):
    rows = []
    for kind in ("setup", "hold"):
        for edge in (1, 0):
            value  = edge if kind == "setup" else 1 - edge
            values = [comparison.results[name, corner.name, "constraints", value][kind] * 1e12
                      for name in (PROJECT.name, KIT.name)]
            rows.append([f"{kind}, D {EDGE_NAMES[edge]} (ps)", figure(values[0]), figure(values[1]),
                         figure(values[0] - values[1])])
    return rows


def render(comparison, command, commit):
    project, kit = PROJECT.name, KIT.name
    lines = [
        "# idv_dfftmr_1 against the kit's sg13g2_dfrbp_1",
        "",
        "## 1. Design",
        "",
        f"The triplicated flip-flop {project} is compared with the kit's flip-flop {kit}, whose RESET_B is held "
        "high. Both sample D on the rising edge of CLK.",
        "",
        f"This report was written by `{command}` at commit {commit}. "
        "`make compare` extracts the netlists with `signoff extract` and then runs that command.",
        "",
        "## 2. Benches",
        "",
        "Both cells are simulated with ngspice from the flat netlists that `signoff extract` writes, with their "
        "wire capacitors and the kit's device models, at the corners listed below.",
        "",
        *corner_table(comparison.corners),
        "",
        f"Every run first writes the starting state with a clock pulse of {FAST_RAMP * 1e12:g} ps edges. "
        f"The measured CLK edge is a straight ramp whose 20 % to 80 % time is the stated slew, and Q carries the "
        f"stated load. CLK to Q is taken at 50 % of the supply, with D moved {EARLY * 1e9:g} ns before CLK.",
        "",
        f"Setup and hold are found at a data and clock slew of {CONSTRAINT_SLEW * 1e9:g} ns and a load of "
        f"{CONSTRAINT_LOAD * 1e15:g} fF, by {math.ceil(math.log2((BRACKET[1] - BRACKET[0]) / RESOLUTION))} "
        f"halvings of the bracket from {BRACKET[0] * 1e12:g} ps to {BRACKET[1] * 1e12:g} ps. Setup is the "
        "least time from the 50 % point of D to that of CLK at which the new value is captured, and hold the "
        "least time from CLK to D's return to its old value at which it is still captured. A point passes "
        f"for {project} only when the master and slave storage nodes of all three copies hold the new value "
        f"and each copy's slave output settles at most {capture.LATE:g} times later than with D far from the "
        f"edge. {kit} has no copies, so it is judged at Q by the same rule.",
        "",
        "The energy per clock cycle is the energy that every source delivers, the supply, CLK and D, over a "
        f"rising and a falling edge of CLK {HIGH_PHASE * 1e9:g} ns apart. The window opens "
        f"{ENERGY_SETUP * 1e9:g} ns before CLK rises. With Q unchanged D holds the stored value, and with Q "
        "toggling D moves to the other value as the window opens. The C V^2 that charges the load is left "
        "out, and each figure is the mean of both stored values. The capacitance of D is the charge that D "
        f"draws on an edge of {CONSTRAINT_SLEW * 1e9:g} ns, divided by the supply, with CLK held low after the "
        "state is written and with CLK held high after the edge. It is the mean of both D edges and both stored "
        "values, and the Liberty's figure of each cell is listed beside it. The leakage is the "
        "power that every source delivers, as the Liberty counts it, at the end of a run that holds each "
        f"stored value for {HOLD * 1e6:g} us with CLK low and with CLK high, as the characterisation holds "
        "it, because nodes that float behind an open clocked inverter settle slowly. The area is the LEF width times "
        f"the row height. The whole comparison took {comparison.runs} ngspice runs, "
        f"{comparison.cpu_seconds / 60:.1f} core-minutes.",
    ]
    header = ["figure", "clock slew", "load", project, kit, "ratio"]
    for number, corner in enumerate(comparison.corners, start=3):
        lines += [
            "",
            f"## {number}. Corner {corner.name}",
            "",
            f"The figures at corner {corner.name} ({corner.vdd:g} V, {corner.temperature:g} C) are listed below. "
            f"The ratio is that of {project} to {kit}, so a ratio below 1 favours {project}.",
            "",
            *markdown_table(header, table_rows(comparison, corner)),
            "",
            f"Setup and hold at corner {corner.name} are listed below, with the difference of {project} "
            f"less {kit}.",
            "",
            *markdown_table(["figure", project, kit, "difference"], constraint_rows(comparison, corner)),
        ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def main(arguments=None):
    return report_command(MODULE, REPORT, compare, render, arguments)


if __name__ == "__main__":
    sys.exit(main())
