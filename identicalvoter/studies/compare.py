# ------------------------------------------------------------------
# compare.py    voters against the kit's own composites
# ------------------------------------------------------------------

import sys
from dataclasses import dataclass
from pathlib import Path

from identicalvoter.models import spice
from identicalvoter.studies.reports import (CompareError, cell_area, chosen_corners, corner_table, figure,
                                            markdown_table, pdk_folder, report_command, run_pool,
                                            subcircuit_ports, worker_count)

LIMITS       = Path("signoff/identicalvoter.limits.toml")
EXTRACTED    = Path("build/extracted")
PROJECT_LEF  = Path("build/lef")
RUN_FOLDER   = Path("build/compare")
REPORT       = Path("doc/reports/voters_vs_kit.md")
MODULE       = "identicalvoter.studies.compare"
CORNERS      = ("tt", "ss")
INPUTS       = ("A", "B", "C")

# stimulus timing
START        = 100e-12
TIME_STEP    = 5e-12
LOWER        = 0.2
UPPER        = 0.8

# Y must sit within this fraction of the supply of its rail at the end of each
# window, so that no edge is cut short and the supply charge is complete.
SETTLED      = 0.02

# Y must sit within this fraction of the supply of its rail in the logic check.
LOGIC_MARGIN = 0.1


# ------------------------------------------------------------------
# Points and side inputs
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    slew:   float
    load:   float
    settle: float

    @property
    def ramp(self):
        return self.slew / (UPPER - LOWER)

    @property
    def fall_at(self):
        return START + self.ramp + self.settle

    @property
    def stop(self):
        return self.fall_at + self.ramp + self.settle


# slew from 20 % to 80 %, output load, and the time left to settle after each ramp
POINTS = (
    Point(20e-12,   1e-15, 1.0e-9),
    Point(100e-12, 10e-15, 1.5e-9),
    Point(500e-12, 50e-15, 3.0e-9),
)

# The side inputs differ, so the switching input alone decides the majority.
SIDES = {
    "A": {"B": 1, "C": 0},
    "B": {"A": 0, "C": 1},
    "C": {"A": 1, "B": 0},
}


# ------------------------------------------------------------------
# Designs
# ------------------------------------------------------------------

WRAPPER = "design"
PORTS   = ("a", "b", "c", "y", "vdd", "vss")


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pins: tuple

    def net(self, port):
        nets = dict(self.pins, VDD="vdd", VSS="vss")
        if port not in nets:
            raise CompareError(f"instance {self.name} leaves port {port} of {self.cell} open")
        return nets[port]


@dataclass(frozen=True)
class Design:
    name:      str
    label:     str
    inverting: bool
    kit:       bool
    instances: tuple

    @property
    def cells(self):
        return sorted({instance.cell for instance in self.instances})


MAJ3 = Design("idv_maj3_1", "idv_maj3_1", False, False, (
    Instance("cell", "idv_maj3_1", (("A", "a"), ("B", "b"), ("C", "c"), ("Y", "y"))),
))

MAJ3_KIT = Design("kit_maj3", "kit", False, True, (
    Instance("nand_ab",  "sg13g2_nand2_1", (("A", "a"), ("B", "b"), ("Y", "nand_ab"))),
    Instance("o21ai",    "sg13g2_o21ai_1", (("A1", "a"), ("A2", "b"), ("B1", "c"), ("Y", "o21ai"))),
    Instance("nand_out", "sg13g2_nand2_1", (("A", "nand_ab"), ("B", "o21ai"), ("Y", "y"))),
))

MAI3 = Design("idv_mai3_1", "idv_mai3_1", True, False, (
    Instance("cell", "idv_mai3_1", (("A", "a"), ("B", "b"), ("C", "c"), ("Y", "y"))),
))

MAI3_KIT = Design("kit_mai3", "kit", True, True, (
    Instance("a21o",  "sg13g2_a21o_1",  (("A1", "b"), ("A2", "c"), ("B1", "a"), ("X", "a21o"))),
    Instance("o21ai", "sg13g2_o21ai_1", (("A1", "b"), ("A2", "c"), ("B1", "a21o"), ("Y", "y"))),
))

PAIRS   = ((MAJ3, MAJ3_KIT), (MAI3, MAI3_KIT))
DESIGNS = tuple(design for pair in PAIRS for design in pair)


def needed_cells():
    return sorted({cell for design in DESIGNS for cell in design.cells})


# ------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------

def netlist_lines(design, extracted):
    extracted = Path(extracted).resolve()
    lines = [f".include {extracted / f'{cell}.spice'}" for cell in design.cells]

    # wrapper with the voter's ports
    lines.append(f".subckt {WRAPPER} {' '.join(PORTS)}")
    for instance in design.instances:
        ports = subcircuit_ports(extracted / f"{instance.cell}.spice", instance.cell)
        nets  = " ".join(instance.net(port) for port in ports)
        lines.append(f"x{instance.name} {nets} {instance.cell}")
    lines.append(f".ends {WRAPPER}")
    return lines


def input_levels(code):
    return {pin: (code >> (2 - place)) & 1 for place, pin in enumerate(INPUTS)}


def majority(levels):
    return int(sum(levels.values()) >= 2)


# ------------------------------------------------------------------
# Transient bench
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Transition:
    rise:   float
    fall:   float
    energy: float


def waves_name(stem, number):
    return f"{stem}_{number}.txt"


def transient_deck(design, corner, pin, extracted, pdk_root, stem):
    net   = pin.lower()
    first = POINTS[0]
    sides = [f"v{side.lower()} {side.lower()} 0 {'{vdd}' if level else '0'}"
             for side, level in SIDES[pin].items()]
    body = [
        *netlist_lines(design, extracted),
        "",
        "* stimulus and load",
        f".param ramp={first.ramp:.12g} fall_at={first.fall_at:.12g} load={first.load:.12g}",
        f"x{design.name} a b c y vdd 0 {WRAPPER}",
        "vdd vdd 0 {vdd}",
        f"v{net} {net} 0 pwl(0 0 {START:.12g} 0 {{{START:.12g} + ramp}} {{vdd}}"
        f" {{fall_at}} {{vdd}} {{fall_at + ramp}} 0)",
        *sides,
        "cload y 0 {load}",
        spice.transient_options(corner.vdd),
    ]

    # one session for the three points, so that the models load once
    control = ["set wr_singlescale", "set wr_vecnames"]
    for number, point in enumerate(POINTS):
        control += [
            f"alterparam ramp={point.ramp:.12g}",
            f"alterparam fall_at={point.fall_at:.12g}",
            f"alterparam load={point.load:.12g}",
            "reset",
            f"tran {TIME_STEP:.12g} {point.stop:.12g}",
            f"wrdata {waves_name(stem, number)} v({net}) v(y) i(vdd)",
            "destroy all",
        ]
    title = f"compare: {design.name}, {pin} to Y at {corner.name}"
    return spice.deck(title, corner, pdk_root, body, control)


def read_point(path, pin, point):
    return spice.read_waves(path, [f"v({pin.lower()})", "v(y)", "i(vdd)"], point.stop)


def measure_point(waves, design, pin, point, vdd):
    stimulus = f"v({pin.lower()})"

    # edges, input rising first
    first  = spice.measure_edge(waves, stimulus, "v(y)", vdd, 0.0, point.fall_at)
    second = spice.measure_edge(waves, stimulus, "v(y)", vdd, point.fall_at, point.stop)
    if first.rising == design.inverting or second.rising != design.inverting:
        raise spice.MeasurementError(f"Y of {design.name} follows {pin} with the wrong sense")
    rise, fall = (second, first) if design.inverting else (first, second)

    # settling at the end of each window
    spice.settled(waves, "v(y)", point.fall_at, vdd if first.rising else 0.0, SETTLED * vdd)
    spice.settled(waves, "v(y)", point.stop, vdd if second.rising else 0.0, SETTLED * vdd)

    # The supply current of vdd is negative while the supply delivers charge.
    delivered = -(spice.charge(waves, "i(vdd)", 0.0, point.fall_at)
                  + spice.charge(waves, "i(vdd)", point.fall_at, point.stop))
    energy = (vdd * delivered - point.load * vdd ** 2) / 2
    if energy <= 0:
        raise spice.MeasurementError(f"{design.name} draws no energy beyond its load's share from {pin}")
    return Transition(rise.delay, fall.delay, energy)


def transient(design, corner, pin, extracted, pdk_root, folder, stem):
    text    = transient_deck(design, corner, pin, extracted, pdk_root, stem)
    result  = spice.run(text, folder, stem)
    points  = []
    for number, point in enumerate(POINTS):
        waves = read_point(Path(folder) / waves_name(stem, number), pin, point)
        points.append(measure_point(waves, design, pin, point, corner.vdd))
    return tuple(points), result.cpu_seconds


# ------------------------------------------------------------------
# Leakage and logic bench
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Leakage:
    levels: tuple
    powers: tuple

    @property
    def mean(self):
        return sum(self.powers) / len(self.powers)

    @property
    def worst(self):
        return max(self.powers)


def leakage_deck(design, corner, extracted, pdk_root):
    body = [
        *netlist_lines(design, extracted),
        "",
        "* supply and inputs",
        f"x{design.name} a b c y vdd 0 {WRAPPER}",
        "vdd vdd 0 {vdd}",
        *(f"v{pin.lower()} {pin.lower()} 0 0" for pin in INPUTS),
        f".option {spice.OPERATING_POINT_OPTIONS}",
    ]

    # Every source's power is counted, the inputs' too, as the Liberty counts it.
    sources = [("vdd", "vdd"), *((f"v{pin.lower()}", pin.lower()) for pin in INPUTS)]
    power   = " + ".join(f"-v({node})*i({name})" for name, node in sources)
    control = []
    for code in range(8):
        levels = input_levels(code)
        control += [f"alter v{pin.lower()} dc = {levels[pin] * corner.vdd:g}" for pin in INPUTS]
        control += ["op", f"let y_{code} = v(y)", f"let power_{code} = {power}", f"print y_{code} power_{code}"]
    title = f"compare: {design.name}, leakage and logic at {corner.name}"
    return spice.deck(title, corner, pdk_root, body, control)


def read_leakage(log, design, vdd):
    names  = [f"{kind}_{code}" for code in range(8) for kind in ("y", "power")]
    values = spice.printed_values(log, names)
    levels, powers = [], []
    for code in range(8):
        level    = values[f"y_{code}"]
        expected = majority(input_levels(code)) ^ design.inverting
        if abs(level - expected * vdd) > LOGIC_MARGIN * vdd:
            raise CompareError(f"{design.name} gives Y = {level:.4g} V at input code {code:03b}, "
                               f"not {expected}")

        power = values[f"power_{code}"]
        if power <= 0:
            raise CompareError(f"{design.name} returns power to its sources at input code {code:03b}")
        levels.append(level)
        powers.append(power)
    return Leakage(tuple(levels), tuple(powers))


def leakage(design, corner, extracted, pdk_root, folder, stem):
    result = spice.run(leakage_deck(design, corner, extracted, pdk_root), folder, stem)
    return read_leakage(result.log, design, corner.vdd), result.cpu_seconds


# ------------------------------------------------------------------
# Area
# ------------------------------------------------------------------

def area(design, project_lef, pdk_root):
    return sum(cell_area(instance.cell, design.kit, project_lef, pdk_root) for instance in design.instances)


# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Job:
    kind:      str
    design:    Design
    corner:    spice.Corner
    pin:       str
    extracted: str
    pdk_root:  str

    @property
    def stem(self):
        return "_".join(part for part in (self.design.name, self.corner.name, self.kind, self.pin) if part)


def run_job(job, folder):
    if job.kind == "transient":
        return transient(job.design, job.corner, job.pin, job.extracted, job.pdk_root, folder, job.stem)
    return leakage(job.design, job.corner, job.extracted, job.pdk_root, folder, job.stem)


@dataclass(frozen=True)
class Comparison:
    corners:     tuple
    transitions: dict
    leakages:    dict
    areas:       dict
    runs:        int
    cpu_seconds: float
    workers:     int


def compare(extracted=EXTRACTED, project_lef=PROJECT_LEF, limits=LIMITS, run_folder=RUN_FOLDER,
            pdk_root=None, workers=None):
    pdk_root = pdk_folder(pdk_root)
    chosen   = chosen_corners(limits, CORNERS)
    corners  = {corner.name: corner for corner in chosen}

    # netlists and areas first, so that a missing file fails before any run
    for cell in needed_cells():
        subcircuit_ports(Path(extracted) / f"{cell}.spice", cell)
    areas = {design.name: area(design, project_lef, pdk_root) for design in DESIGNS}

    # jobs
    jobs = []
    for name in CORNERS:
        for design in DESIGNS:
            jobs += [Job("transient", design, corners[name], pin, str(extracted), pdk_root) for pin in INPUTS]
            jobs.append(Job("leakage", design, corners[name], "", str(extracted), pdk_root))
    workers = worker_count(workers, jobs)
    results = run_pool(run_job, jobs, workers, run_folder, pdk_root)

    # results by design, corner and input
    transitions, leakages = {}, {}
    for job, (result, _) in zip(jobs, results):
        if job.kind == "transient":
            transitions[job.design.name, job.corner.name, job.pin] = result
        else:
            leakages[job.design.name, job.corner.name] = result
    cpu_seconds = sum(seconds for _, seconds in results)
    return Comparison(chosen, transitions, leakages, areas, len(jobs), cpu_seconds, workers)


# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------

def table_rows(comparison, corner):
    rows = []

    def add(label, pin, point, values):
        cells = [label, pin, f"{point.slew * 1e9:g} ns" if point else "", f"{point.load * 1e15:g} fF" if point else ""]
        for project, kit in values:
            cells += [figure(project), figure(kit), f"{project / kit:.2f}"]
        rows.append(cells)

    def transitions(design, pin):
        return comparison.transitions[design.name, corner.name, pin]

    # delays and energy
    for label, scale, field in (("Y rise delay (ps)", 1e12, "rise"), ("Y fall delay (ps)", 1e12, "fall"),
                                ("energy per Y transition (fJ)", 1e15, "energy")):
        for pin in INPUTS:
            for number, point in enumerate(POINTS):
                values = [(getattr(transitions(project, pin)[number], field) * scale,
                           getattr(transitions(kit, pin)[number], field) * scale) for project, kit in PAIRS]
                add(label, pin, point, values)

    # leakage and area
    for label, field in (("leakage, mean of eight states (pW)", "mean"), ("leakage, worst state (pW)", "worst")):
        values = [(getattr(comparison.leakages[project.name, corner.name], field) * 1e12,
                   getattr(comparison.leakages[kit.name, corner.name], field) * 1e12) for project, kit in PAIRS]
        add(label, "", None, values)
    add("area (um2)", "", None, [(comparison.areas[project.name], comparison.areas[kit.name])
                                 for project, kit in PAIRS])
    return rows


def render(comparison, command, commit):
    maj3, maj3_kit = PAIRS[0]
    mai3, mai3_kit = PAIRS[1]
    lines = [
        "# Voters against the kit's composites",
        "",
        "## 1. Design",
        "",
        "The voters idv_maj3_1 and idv_mai3_1 are compared with the composites that build the same functions "
        "from the kit's sg13g2_stdcell cells. The composites are listed below.",
        "",
        *markdown_table(["project cell", "function", "kit composite"], [
            [maj3.name, "Y = majority(A, B, C)",
             "Y = sg13g2_nand2_1(sg13g2_nand2_1(A, B), sg13g2_o21ai_1(A1 = A, A2 = B, B1 = C))"],
            [mai3.name, "Y = not majority(A, B, C)",
             "sg13g2_a21o_1 (A1 = B, A2 = C, B1 = A) driving B1 of sg13g2_o21ai_1 (A1 = B, A2 = C)"],
        ]),
        "",
        f"This report was written by `{command}` at commit {commit}. "
        "`make compare` extracts the netlists with `signoff extract` and then runs that command.",
        "",
        "## 2. Benches",
        "",
        "Every circuit is simulated with ngspice from the flat netlists that `signoff extract` writes, "
        "with their wire capacitors and the kit's device models, at the corners of the specification "
        "listed below.",
        "",
        *corner_table(comparison.corners),
        "",
        "The switching input is a straight ramp whose 20 % to 80 % time is the stated slew, "
        "and Y carries the stated load to ground. Delays are measured at 50 % of the supply. "
        "The side inputs are held at the levels listed below, which let the switching input through to Y.",
        "",
        *markdown_table(["switching input", "A", "B", "C"],
                        [[pin, *(str(SIDES[pin][side]) if side in SIDES[pin] else "ramp" for side in INPUTS)]
                         for pin in INPUTS]),
        "",
        "The energy per Y transition is the energy drawn from the supply over one rise and one fall of Y, "
        "less the C V^2 that charges the load, divided by two. The leakage is the power that every source "
        "delivers, the supply and the three inputs, as the Liberty counts it, in each of the eight input "
        "states. Each state is solved as an operating point, in which Y is also checked against the cell's "
        "function. The area of a project cell is its LEF width times the row "
        "height of 3.78 um, and that of a composite is the sum of the SIZE of its cells in the kit's "
        "sg13g2_stdcell LEF. The whole comparison took "
        f"{comparison.runs} ngspice runs.",
    ]

    # one table per corner
    header = ["figure", "input", "slew", "load", maj3.name, maj3_kit.label, "ratio",
              mai3.name, mai3_kit.label, "ratio"]
    for number, corner in enumerate(comparison.corners, start=3):
        lines += [
            "",
            f"## {number}. Corner {corner.name}",
            "",
            f"The figures at corner {corner.name} ({corner.vdd:g} V, {corner.temperature:g} C) are listed below. "
            "Each project cell stands beside its kit composite, in the column headed kit, and the ratio is "
            "that of the project cell to the composite, so a ratio below 1 favours the project cell.",
            "",
            *markdown_table(header, table_rows(comparison, corner)),
        ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def main(arguments=None):
    return report_command(MODULE, REPORT, compare, render, arguments)


if __name__ == "__main__":
    sys.exit(main())
