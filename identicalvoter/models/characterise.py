# ------------------------------------------------------------------
# characterise.py    timing and power tables from ngspice
# ------------------------------------------------------------------

import argparse
import itertools
import os
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import numpy as np

from identicalvoter.layout.recipe import RecipeError, load_recipe
from identicalvoter.models import liberty, sequential, spice, verilog
from identicalvoter.models.tasks import (LOADS, LOWER, MIDDLE, SLEWS, SUPPLIES, UPPER, CharacterisationError,
                                         OneDeck, Subject, alter_pwl, budget, circuit, load_name, node, run_tasks,
                                         source, tran)

# edge timing
LEAD           = 0.1e-9    # s before the edge
SETTLE         = 2e-9      # s after the edge at no load
SETTLE_PER_PF  = 40e-9     # s more for each pF of load
STEPS_PER_EDGE = 20        # longest time step, as a share of the edge's window
SETTLED        = 0.02      # share of vdd from its rail that counts as settled
HELD           = 0.1       # share of vdd within which a DC output holds its level

BOUNDARY_LAYER = (189, 4)


# ------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------

def subckt_ports(path, name):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CharacterisationError(f"{name}: the extracted netlist cannot be read: {error}") from None
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text)
    if not match:
        raise CharacterisationError(f"{name}: {path} has no .subckt {name}")
    return tuple(match.group(1).split())


def cell_area(path, name):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CharacterisationError(f"{name}: {path} cannot be read: {error}") from None
    cell  = layout.cell(name)
    layer = layout.find_layer(*BOUNDARY_LAYER)
    if cell is None or layer is None:
        raise CharacterisationError(f"{name}: {path} has no cell {name} with a prBoundary")
    box = cell.bbox_per_layer(layer)
    if box.empty():
        raise CharacterisationError(f"{name}: the prBoundary of {path} is empty")
    return box.width() * box.height() * layout.dbu ** 2


def prepare(name, cells_folder, build):
    source  = Path(cells_folder) / f"{name}.v"
    model   = verilog.read_register(source, name) if verilog.is_register(source) else verilog.read_model(source, name)
    netlist = (Path(build) / "extracted" / f"{name}.spice").resolve()
    ports   = subckt_ports(netlist, name)
    if sorted(ports) != sorted(model.ports + SUPPLIES):
        raise CharacterisationError(f"{name}: netlist ports {list(ports)} differ from the model's and {SUPPLIES}")
    area = cell_area(Path(build) / "gds" / f"{name}.gds", name)

    # Liberty attributes that the recipe may set
    recipe = recipe_attributes(Path(cells_folder) / f"{name}.py", name)
    return Subject(name, model, netlist, ports, round(area, 6), **recipe)


def recipe_attributes(path, name):
    try:
        recipe = load_recipe(Path(path))
    except (RecipeError, OSError, SyntaxError) as error:
        raise CharacterisationError(f"{name}: {error}") from None
    footprint = getattr(recipe, "FOOTPRINT", None)
    dont_use  = getattr(recipe, "DONT_USE", False)
    if footprint is not None and not (isinstance(footprint, str) and re.fullmatch(r"\w+", footprint)):
        raise CharacterisationError(f"{name}: the recipe's FOOTPRINT {footprint!r} is no plain name")
    if not isinstance(dont_use, bool):
        raise CharacterisationError(f"{name}: the recipe's DONT_USE is {dont_use!r}, not True or False")
    return {"footprint": footprint, "dont_use": dont_use}


# ------------------------------------------------------------------
# States
# ------------------------------------------------------------------

def when(levels):
    return "&".join(pin if level else f"!{pin}" for pin, level in levels)


def state_text(levels):
    return " ".join(f"{pin}={level}" for pin, level in levels)


def side_states(model, pin, output):
    others = [other for other in model.inputs if other != pin]
    found  = []
    for values in itertools.product((0, 1), repeat=len(others)):
        levels = dict(zip(others, values))
        low    = verilog.evaluate(model.functions[output], levels | {pin: 0})
        high   = verilog.evaluate(model.functions[output], levels | {pin: 1})
        if low != high:
            found.append((tuple(zip(others, values)), high))
    return found


def sense(model, pin, output):
    highs = {high for _, high in side_states(model, pin, output)}
    if highs == {1}:
        return "positive_unate"
    if highs == {0}:
        return "negative_unate"
    raise CharacterisationError(f"{model.name}: {pin} to {output} is not unate, which is not characterised here")


def slowest(arcs):
    first = arcs[0]
    if any((arc.related, arc.sense) != (first.related, first.sense) for arc in arcs):
        raise CharacterisationError("the slowest side state is taken over the arcs of one pin and sense")
    tables = {kind: np.max([getattr(arc, kind) for arc in arcs], axis=0)
              for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}
    return liberty.TimingArc(first.related, first.sense, "", **tables)


# ------------------------------------------------------------------
# Deck parts
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Timing:
    ramp:    float
    start:   float
    stop:    float
    longest: float


def edge_timing(slew, load):
    ramp   = slew * 1e-9 / (UPPER - LOWER)
    settle = SETTLE + SETTLE_PER_PF * load
    return Timing(ramp, LEAD, LEAD + ramp + settle, (ramp + settle) / STEPS_PER_EDGE)


def ramp_points(level, vdd, timing):
    before, after = (0.0, vdd) if level else (vdd, 0.0)
    return [(0, before), (timing.start, before), (timing.start + timing.ramp, after), (1e3, after)]


def steady(volts):
    return [(0, volts), (1e3, volts)]


# ------------------------------------------------------------------
# Tasks
# ------------------------------------------------------------------

EDGES = (1, 0)


# one arc and side state at one slew, over every load
@dataclass(frozen=True)
class Row(OneDeck):
    subject:    Subject
    pin:        str
    output:     str
    side:       tuple
    slew_index: int

    @property
    def stem(self):
        side = "".join(f"{pin}{level}" for pin, level in self.side)
        return f"{self.subject.name}.{self.pin}.{self.output}.{side}.slew{self.slew_index}"

    @property
    def arc(self):
        return f"arc {self.pin} to {self.output} when {when(self.side)}, slew {SLEWS[self.slew_index]:g} ns"

    @property
    def analyses(self):
        return len(LOADS) * len(EDGES)

    def vectors(self):
        return [f"v({node(self.pin)})", f"v({node(self.output)})", f"i({source('VDD')})"]

    def runs(self):
        for index, load in enumerate(LOADS):
            for level in EDGES:
                yield index, load, level, f"{self.stem}.load{index}.{'rise' if level else 'fall'}.txt"

    def deck(self, corner, pdk_root):
        vdd     = corner.vdd
        timing  = edge_timing(SLEWS[self.slew_index], LOADS[0])
        body    = circuit(self.subject, corner)
        body   += [f"{source(self.pin)} {node(self.pin)} 0 {spice.pwl(ramp_points(1, vdd, timing))}"]
        body   += [f"{source(pin)} {node(pin)} 0 {level * vdd:g}" for pin, level in self.side]
        body   += [spice.transient_options(vdd)]

        # Each edge starts from the operating point of the state before it, as the first
        # trial of signoff's arcs check does. An edge that follows another finds the inner
        # nodes of a series stack a threshold away from the rail, and is up to 5 % faster.
        control = ["set wr_singlescale", "set wr_vecnames", f"save {' '.join(self.vectors())}"]
        for _, load, level, name in self.runs():
            timing   = edge_timing(SLEWS[self.slew_index], load)
            control += [alter_pwl(self.pin, ramp_points(level, vdd, timing)),
                        f"alter {load_name(self.output)} = {load:g}p",
                        tran(timing),
                        f"wrdata {name} {' '.join(self.vectors())}",
                        "destroy all"]
        title = f"{self.subject.name} at {corner.name}, {self.arc}"
        return spice.deck(title, corner, pdk_root, body, control)

    def outputs(self):
        return [name for *_, name in self.runs()]

    def read(self, folder, log, corner):
        vdd      = corner.vdd
        function = self.subject.model.functions[self.output]
        stimulus, response, supply = self.vectors()
        found    = {"rise": {"delay": [], "transition": [], "energy": []},
                    "fall": {"delay": [], "transition": [], "energy": []}}

        for _, load, level, name in self.runs():
            timing = edge_timing(SLEWS[self.slew_index], load)
            waves  = spice.read_waves(Path(folder) / name, self.vectors(), timing.stop)
            before = verilog.evaluate(function, dict(self.side) | {self.pin: 1 - level})
            try:
                spice.settled(waves, response, timing.start, before * vdd, SETTLED * vdd)
                spice.settled(waves, response, timing.stop, (1 - before) * vdd, SETTLED * vdd)
                edge = spice.measure_edge(waves, stimulus, response, vdd, timing.start, timing.stop,
                                          LOWER, MIDDLE, UPPER)
            except spice.MeasurementError as error:
                raise spice.MeasurementError(f"{self.pin} {'rising' if level else 'falling'}, "
                                             f"load {load:g} pF: {error}") from None

            # The load's own CV2 is left out of the rising edge, which draws it from VDD.
            drawn  = -vdd * spice.charge(waves, supply, timing.start, timing.stop)
            output = "rise" if edge.rising else "fall"
            found[output]["delay"].append(edge.delay)
            found[output]["transition"].append(edge.transition)
            found[output]["energy"].append(drawn - load * 1e-12 * vdd ** 2 if edge.rising else drawn)
        return found


# every input in every side state and direction, at the first slew and load
@dataclass(frozen=True)
class Capacitance(OneDeck):
    subject: Subject

    @property
    def stem(self):
        return f"{self.subject.name}.capacitance"

    @property
    def arc(self):
        return "pin capacitance"

    def cases(self):
        inputs = self.subject.model.inputs
        for pin in inputs:
            others = [other for other in inputs if other != pin]
            for values in itertools.product((0, 1), repeat=len(others)):
                for level in EDGES:
                    yield pin, tuple(zip(others, values)), level

    @property
    def analyses(self):
        return len(list(self.cases()))

    def vectors(self, pin):
        return [f"v({node(pin)})", f"i({source(pin)})"]

    def deck(self, corner, pdk_root):
        vdd     = corner.vdd
        timing  = edge_timing(SLEWS[0], LOADS[0])
        body    = circuit(self.subject, corner)
        body   += [f"{source(pin)} {node(pin)} 0 {spice.pwl(steady(0))}" for pin in self.subject.model.inputs]
        body   += [spice.transient_options(vdd)]

        vectors = sorted({vector for pin in self.subject.model.inputs for vector in self.vectors(pin)})
        control = ["set wr_singlescale", "set wr_vecnames", f"save {' '.join(vectors)}"]
        for index, (pin, side, level) in enumerate(self.cases()):
            control += [alter_pwl(pin, ramp_points(level, vdd, timing))]
            control += [alter_pwl(other, steady(value * vdd)) for other, value in side]
            control += [tran(timing), f"wrdata {self.stem}.{index}.txt {' '.join(self.vectors(pin))}", "destroy all"]
        return spice.deck(f"{self.subject.name} at {corner.name}, {self.arc}", corner, pdk_root, body, control)

    def outputs(self):
        return [f"{self.stem}.{index}.txt" for index, _ in enumerate(self.cases())]

    def read(self, folder, log, corner):
        vdd    = corner.vdd
        timing = edge_timing(SLEWS[0], LOADS[0])
        found  = {pin: {"rise": [], "fall": []} for pin in self.subject.model.inputs}
        for index, (pin, side, level) in enumerate(self.cases()):
            waves     = spice.read_waves(Path(folder) / f"{self.stem}.{index}.txt", self.vectors(pin), timing.stop)
            delivered = -spice.charge(waves, self.vectors(pin)[1], timing.start, timing.stop)
            farads    = delivered / vdd if level else -delivered / vdd
            if farads <= 0:
                raise spice.MeasurementError(f"{pin} {'rising' if level else 'falling'} draws no charge "
                                             f"when {state_text(side)}")
            found[pin]["rise" if level else "fall"].append(farads)
        return found


# every input state at its operating point
@dataclass(frozen=True)
class Leakage(OneDeck):
    subject: Subject

    @property
    def stem(self):
        return f"{self.subject.name}.leakage"

    @property
    def arc(self):
        return "leakage"

    def states(self):
        inputs = self.subject.model.inputs
        return [tuple(zip(inputs, values)) for values in itertools.product((0, 1), repeat=len(inputs))]

    @property
    def analyses(self):
        return len(self.states())

    def deck(self, corner, pdk_root):
        model = self.subject.model
        body  = circuit(self.subject, corner)
        body += [f"{source(pin)} {node(pin)} 0 dc 0" for pin in model.inputs]
        body += [f".option {spice.OPERATING_POINT_OPTIONS}"]

        powered = [*SUPPLIES, *model.inputs]
        control = []
        for index, state in enumerate(self.states()):
            control += [f"alter {source(pin)} dc = {level * corner.vdd:g}" for pin, level in state]
            control += ["op", f"let power{index} = " + " + ".join(f"-v({node(pin)})*i({source(pin)})" for pin in powered),
                        f"print power{index}"]
            control += [f"let level{index}_{node(pin)} = v({node(pin)})" for pin in model.outputs]
            control += [f"print level{index}_{node(pin)}" for pin in model.outputs]
        return spice.deck(f"{self.subject.name} at {corner.name}, {self.arc}", corner, pdk_root, body, control)

    def outputs(self):
        return []

    def names(self):
        outputs = self.subject.model.outputs
        return [name for index in range(len(self.states()))
                for name in [f"power{index}", *(f"level{index}_{node(pin)}" for pin in outputs)]]

    def read(self, folder, log, corner):
        values = spice.printed_values(log, self.names())
        found  = []
        for index, state in enumerate(self.states()):
            for pin in self.subject.model.outputs:
                level = verilog.evaluate(self.subject.model.functions[pin], dict(state))
                volts = values[f"level{index}_{node(pin)}"]
                if abs(volts - level * corner.vdd) > HELD * corner.vdd:
                    raise spice.MeasurementError(f"{pin} is at {volts:.4g} V when {state_text(state)}")
            found.append((state, values[f"power{index}"]))
        return found


# ------------------------------------------------------------------
# Pool
# ------------------------------------------------------------------

def tasks_of(subject):
    if isinstance(subject.model, verilog.Register):
        return sequential.tasks_of(subject)
    model = subject.model
    rows  = [Row(subject, pin, output, side, index)
             for output in model.outputs for pin in model.inputs
             for side, _ in side_states(model, pin, output) for index in range(len(SLEWS))]
    return rows + [Capacitance(subject), Leakage(subject)]


# ------------------------------------------------------------------
# Assembly
# ------------------------------------------------------------------

def timing_arcs(subject, pin, output, done):
    model  = subject.model
    arcs   = []
    powers = []
    for side, _ in side_states(model, pin, output):
        rows = [done[Row(subject, pin, output, side, index)].result for index in range(len(SLEWS))]

        def grid(edge, kind, scale):
            return np.array([row[edge][kind] for row in rows]) * scale

        arcs.append(liberty.TimingArc(pin, sense(model, pin, output), when(side),
                                      cell_rise=grid("rise", "delay", 1e9),
                                      rise_transition=grid("rise", "transition", 1e9),
                                      cell_fall=grid("fall", "delay", 1e9),
                                      fall_transition=grid("fall", "transition", 1e9)))
        powers.append(liberty.PowerArc(pin, when(side), rise=grid("rise", "energy", 1e12),
                                       fall=grid("fall", "energy", 1e12)))
    return with_default(arcs), powers


# The arcs of each side state, then the slowest of them with no when. A pin with no
# other input beside it has one arc without a when, which is the default already.
def with_default(arcs):
    if len(arcs) == 1 and not arcs[0].when:
        return arcs
    return arcs + [slowest(arcs)]


def assemble(subject, done):
    if isinstance(subject.model, verilog.Register):
        return sequential.assemble(subject, done)
    model = subject.model

    # inputs
    capacitance = done[Capacitance(subject)].result
    inputs = tuple(liberty.InputPin(pin, tuple(np.array(capacitance[pin]["rise"]) * 1e12),
                                    tuple(np.array(capacitance[pin]["fall"]) * 1e12), SLEWS[-1])
                   for pin in model.inputs)

    # outputs
    outputs = []
    for output in model.outputs:
        timing, power = [], []
        for pin in model.inputs:
            if side_states(model, pin, output):
                arcs, powers = timing_arcs(subject, pin, output, done)
                timing += arcs
                power  += powers
        function = verilog.liberty_function(model.functions[output])
        outputs.append(liberty.OutputPin(output, function, LOADS[-1], tuple(timing), tuple(power)))

    # leakage
    leakage = tuple((when(state), watts * 1e12) for state, watts in done[Leakage(subject)].result)
    return liberty.Cell(subject.name, subject.area, leakage, inputs, tuple(outputs),
                        footprint=subject.footprint, dont_use=subject.dont_use)


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def characterise(cells, corner, pdk_root, cells_folder, build, workers):
    path = liberty.library_path(build, corner.name)
    path.unlink(missing_ok=True)

    subjects = [prepare(name, cells_folder, build) for name in cells]
    tasks    = [task for item in subjects for task in tasks_of(item)]
    started  = time.monotonic()
    done     = run_tasks(tasks, corner, pdk_root, Path(build) / "characterise" / corner.name, workers)
    wall     = time.monotonic() - started

    library = liberty.Library(f"identicalvoter_{corner.name}", corner.vdd, corner.temperature,
                              SLEWS, LOADS, tuple(assemble(item, done) for item in subjects),
                              sequential.CLOCK_SLEWS, (sequential.DATA_SLEWS, sequential.CONSTRAINT_CLOCK_SLEWS))
    liberty.write(library, path)
    return path, budget(subjects, tasks, done, corner), wall


def main(argv=None):
    parser = argparse.ArgumentParser(prog="identicalvoter.models.characterise")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--build", default="build")
    parser.add_argument("--cells-folder", default="cells")
    parser.add_argument("--limits", default="signoff/identicalvoter.limits.toml")
    arguments = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    workers  = len(os.sched_getaffinity(0))
    try:
        corners = spice.read_corners(arguments.limits)
        if arguments.corner not in corners:
            raise CharacterisationError(f"{arguments.limits} has no corner {arguments.corner}")
        corner = corners[arguments.corner]
        print(f"characterisation at corner {corner.name}: process {corner.process}, {corner.vdd:g} V, "
              f"{corner.temperature:g} C, {workers} workers")
        path, lines, wall = characterise(arguments.cells, corner, pdk_root, arguments.cells_folder,
                                         arguments.build, workers)
    except (CharacterisationError, spice.SimulationError, verilog.ModelError, liberty.LibertyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    print(f"wall {wall:.1f} s")
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
