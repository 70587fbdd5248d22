# ------------------------------------------------------------------
# liberty.py    Liberty writer on liberty-parser's data model
# ------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import Attribute, EscapedString, Group

GENERATOR      = "identicalvoter.models.liberty"
DELAY_TEMPLATE = "delay_6x6"
POWER_TEMPLATE = "power_6x6"
DIGITS         = 6

# templates of the flip-flops, whose clock slews end at their max_transition
CLOCK_DELAY_TEMPLATE = "delay_clock_6x6"
CLOCK_POWER_TEMPLATE = "power_clock_6x6"
PASSIVE_TEMPLATE     = "passive_clock_6"
CONSTRAINT_TEMPLATE  = "constraint_2x2"
SCALAR               = "scalar"


class LibertyError(Exception):
    pass


# ------------------------------------------------------------------
# Contents, in ns, pF, pJ and pW
# ------------------------------------------------------------------

@dataclass(frozen=True)
class TimingArc:
    related:         str
    sense:           str
    when:            str
    cell_rise:       np.ndarray
    rise_transition: np.ndarray
    cell_fall:       np.ndarray
    fall_transition: np.ndarray
    timing_type:     str = "combinational"
    template:        str = DELAY_TEMPLATE


@dataclass(frozen=True)
class PowerArc:
    related:  str
    when:     str
    rise:     np.ndarray
    fall:     np.ndarray
    template: str = POWER_TEMPLATE


# rise and fall tables of an input pin's own power, by its slew
@dataclass(frozen=True)
class InputPower:
    when: str
    rise: np.ndarray
    fall: np.ndarray


# setup or hold of a data pin, by data slew and clock slew
@dataclass(frozen=True)
class Constraint:
    related:     str
    timing_type: str
    rise:        np.ndarray
    fall:        np.ndarray


# least high and low pulse of a clock pin, as scalars
@dataclass(frozen=True)
class PulseWidth:
    related: str
    high:    float
    low:     float


@dataclass(frozen=True)
class FlipFlop:
    clocked_on: str
    next_state: str
    variables:  tuple = ("IQ", "IQN")


@dataclass(frozen=True)
class InputPin:
    name:             str
    rise_capacitance: tuple
    fall_capacitance: tuple
    max_transition:   float
    clock:            bool  = False
    timing:           tuple = ()
    power:            tuple = ()

    @property
    def capacitance(self):
        return (np.mean(self.rise_capacitance) + np.mean(self.fall_capacitance)) / 2


@dataclass(frozen=True)
class OutputPin:
    name:            str
    function:        str
    max_capacitance: float
    timing:          tuple
    power:           tuple


@dataclass(frozen=True)
class Cell:
    name:      str
    area:      float
    leakage:   tuple
    inputs:    tuple
    outputs:   tuple
    footprint: str      = None
    dont_use:  bool     = False
    flipflop:  FlipFlop = None

    @property
    def cell_leakage(self):
        return float(np.mean([value for _, value in self.leakage]))


# clock_slews index the flip-flops' clock arcs and own power. constraint_slews are the
# data and the clock slews of their setup and hold tables.
@dataclass(frozen=True)
class Library:
    name:             str
    vdd:              float
    temperature:      float
    slews:            tuple
    loads:            tuple
    cells:            tuple
    clock_slews:      tuple = ()
    constraint_slews: tuple = ((), ())

    def indices(self, template):
        found = {DELAY_TEMPLATE:       (self.slews, self.loads),
                 POWER_TEMPLATE:       (self.slews, self.loads),
                 CLOCK_DELAY_TEMPLATE: (self.clock_slews, self.loads),
                 CLOCK_POWER_TEMPLATE: (self.clock_slews, self.loads),
                 PASSIVE_TEMPLATE:     (self.clock_slews,),
                 CONSTRAINT_TEMPLATE:  self.constraint_slews}
        if template not in found or not all(found[template]):
            raise LibertyError(f"the library has no indices for the template {template}")
        return found[template]


def library_path(build, corner):
    return Path(build) / "lib" / corner / f"identicalvoter_{corner}.lib"


# ------------------------------------------------------------------
# Values
# ------------------------------------------------------------------

def number(value):
    text = f"{float(value):.{DIGITS}g}"
    return "0" if text == "-0" else text


def row(values):
    return EscapedString(", ".join(number(value) for value in values))


def table(kind, template, slews, loads, values):
    values = np.asarray(values, dtype=float)
    if values.shape != (len(slews), len(loads)) or not np.isfinite(values).all():
        raise LibertyError(f"{kind}: a table of {values.shape} or with a value that is not finite")
    return Group(kind, [template], attributes=[
        Attribute("index_1", [row(slews)]),
        Attribute("index_2", [row(loads)]),
        Attribute("values",  [row(line) for line in values]),
    ])


def table_on(kind, template, library, values):
    indices = library.indices(template)
    if len(indices) == 2:
        return table(kind, template, *indices, values)
    values = np.asarray(values, dtype=float)
    if values.shape != (len(indices[0]),) or not np.isfinite(values).all():
        raise LibertyError(f"{kind}: a table of {values.shape} or with a value that is not finite")
    return Group(kind, [template], attributes=[
        Attribute("index_1", [row(indices[0])]),
        Attribute("values",  [row(values)]),
    ])


def scalar(kind, value):
    if not np.isfinite(value):
        raise LibertyError(f"{kind}: the value {value} is not finite")
    return Group(kind, [SCALAR], attributes=[Attribute("values", [row([value])])])


def quoted(text):
    return EscapedString(text)


# ------------------------------------------------------------------
# Groups
# ------------------------------------------------------------------

def header(library):
    name = library.name
    return [
        Attribute("comment",                       quoted(f"written by {GENERATOR}")),
        Attribute("delay_model",                   "table_lookup"),
        Attribute("capacitive_load_unit",          [1, "pf"]),
        Attribute("current_unit",                  quoted("1uA")),
        Attribute("leakage_power_unit",            quoted("1pW")),
        Attribute("pulling_resistance_unit",       quoted("1kohm")),
        Attribute("time_unit",                     quoted("1ns")),
        Attribute("voltage_unit",                  quoted("1V")),
        Attribute("default_cell_leakage_power",    0),
        Attribute("default_fanout_load",           1),
        Attribute("default_inout_pin_cap",         0.006),
        Attribute("default_input_pin_cap",         0.006),
        Attribute("default_leakage_power_density", 0),
        Attribute("default_max_capacitance",       number(library.loads[-1])),
        Attribute("default_max_fanout",            8),
        Attribute("default_max_transition",        number(library.slews[-1])),
        Attribute("default_output_pin_cap",        0),
        Attribute("input_threshold_pct_fall",      50),
        Attribute("input_threshold_pct_rise",      50),
        Attribute("nom_process",                   1),
        Attribute("nom_temperature",               number(library.temperature)),
        Attribute("nom_voltage",                   number(library.vdd)),
        Attribute("output_threshold_pct_fall",     50),
        Attribute("output_threshold_pct_rise",     50),
        Attribute("slew_derate_from_library",      1),
        Attribute("slew_lower_threshold_pct_fall", 20),
        Attribute("slew_lower_threshold_pct_rise", 20),
        Attribute("slew_upper_threshold_pct_fall", 80),
        Attribute("slew_upper_threshold_pct_rise", 80),
        Attribute("default_operating_conditions",  name),
        Attribute("voltage_map",                   ["VDD", number(library.vdd)]),
        Attribute("voltage_map",                   ["VSS", 0]),
    ]


def templates(library):
    conditions = Group("operating_conditions", [library.name], attributes=[
        Attribute("process",     1),
        Attribute("temperature", number(library.temperature)),
        Attribute("voltage",     number(library.vdd)),
    ])
    delay = Group("lu_table_template", [DELAY_TEMPLATE], attributes=[
        Attribute("variable_1", "input_net_transition"),
        Attribute("variable_2", "total_output_net_capacitance"),
        Attribute("index_1",    [row(library.slews)]),
        Attribute("index_2",    [row(library.loads)]),
    ])
    power = Group("power_lut_template", [POWER_TEMPLATE], attributes=[
        Attribute("variable_1", "input_transition_time"),
        Attribute("variable_2", "total_output_net_capacitance"),
        Attribute("index_1",    [row(library.slews)]),
        Attribute("index_2",    [row(library.loads)]),
    ])
    groups = [conditions, delay, power]
    if library.clock_slews:
        groups += sequential_templates(library)
    return groups


def sequential_templates(library):
    data, clock = library.constraint_slews
    return [
        Group("lu_table_template", [CLOCK_DELAY_TEMPLATE], attributes=[
            Attribute("variable_1", "input_net_transition"),
            Attribute("variable_2", "total_output_net_capacitance"),
            Attribute("index_1",    [row(library.clock_slews)]),
            Attribute("index_2",    [row(library.loads)]),
        ]),
        Group("power_lut_template", [CLOCK_POWER_TEMPLATE], attributes=[
            Attribute("variable_1", "input_transition_time"),
            Attribute("variable_2", "total_output_net_capacitance"),
            Attribute("index_1",    [row(library.clock_slews)]),
            Attribute("index_2",    [row(library.loads)]),
        ]),
        Group("power_lut_template", [PASSIVE_TEMPLATE], attributes=[
            Attribute("variable_1", "input_transition_time"),
            Attribute("index_1",    [row(library.clock_slews)]),
        ]),
        Group("lu_table_template", [CONSTRAINT_TEMPLATE], attributes=[
            Attribute("variable_1", "constrained_pin_transition"),
            Attribute("variable_2", "related_pin_transition"),
            Attribute("index_1",    [row(data)]),
            Attribute("index_2",    [row(clock)]),
        ]),
    ]


def supply_pins():
    return [
        Group("pg_pin", ["VDD"], attributes=[Attribute("pg_type", "primary_power"),
                                             Attribute("voltage_name", "VDD")]),
        Group("pg_pin", ["VSS"], attributes=[Attribute("pg_type", "primary_ground"),
                                             Attribute("voltage_name", "VSS")]),
    ]


def input_group(pin, library):
    rise, fall = pin.rise_capacitance, pin.fall_capacitance
    attributes = [Attribute("clock", "true")] if pin.clock else []
    attributes += [
        Attribute("direction",               "input"),
        Attribute("related_power_pin",       "VDD"),
        Attribute("related_ground_pin",      "VSS"),
        Attribute("capacitance",             number(pin.capacitance)),
        Attribute("rise_capacitance",        number(np.mean(rise))),
        Attribute("rise_capacitance_range",  [number(min(rise)), number(max(rise))]),
        Attribute("fall_capacitance",        number(np.mean(fall))),
        Attribute("fall_capacitance_range",  [number(min(fall)), number(max(fall))]),
        Attribute("max_transition",          number(pin.max_transition)),
    ]
    groups  = [check_group(check, library) for check in pin.timing]
    groups += [input_power_group(power, library) for power in pin.power]
    return Group("pin", [pin.name], attributes=attributes, groups=groups)


def check_group(check, library):
    if isinstance(check, PulseWidth):
        attributes = [Attribute("related_pin", quoted(check.related)),
                      Attribute("timing_type", "min_pulse_width")]
        tables = [scalar("rise_constraint", check.high), scalar("fall_constraint", check.low)]
    else:
        attributes = [Attribute("related_pin", quoted(check.related)),
                      Attribute("timing_type", check.timing_type)]
        tables = [table_on("rise_constraint", CONSTRAINT_TEMPLATE, library, check.rise),
                  table_on("fall_constraint", CONSTRAINT_TEMPLATE, library, check.fall)]
    return Group("timing", [], attributes=attributes, groups=tables)


def input_power_group(power, library):
    attributes = [Attribute("when", quoted(power.when))] if power.when else []
    tables = [table_on("rise_power", PASSIVE_TEMPLATE, library, power.rise),
              table_on("fall_power", PASSIVE_TEMPLATE, library, power.fall)]
    return Group("internal_power", [], attributes=attributes, groups=tables)


def timing_group(arc, library):
    attributes = [
        Attribute("related_pin",  quoted(arc.related)),
        Attribute("timing_sense", arc.sense),
        Attribute("timing_type",  arc.timing_type),
    ]
    if arc.when:
        attributes.append(Attribute("when", quoted(arc.when)))
    tables = [table_on(kind, arc.template, library, getattr(arc, kind))
              for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")]
    return Group("timing", [], attributes=attributes, groups=tables)


def power_group(arc, library):
    attributes = [Attribute("related_pin", quoted(arc.related))]
    if arc.when:
        attributes.append(Attribute("when", quoted(arc.when)))
    tables = [table_on("rise_power", arc.template, library, arc.rise),
              table_on("fall_power", arc.template, library, arc.fall)]
    return Group("internal_power", [], attributes=attributes, groups=tables)


def output_group(pin, library):
    attributes = [
        Attribute("direction",          "output"),
        Attribute("related_power_pin",  "VDD"),
        Attribute("related_ground_pin", "VSS"),
        Attribute("function",           quoted(pin.function)),
        Attribute("max_capacitance",    number(pin.max_capacitance)),
    ]
    groups = [timing_group(arc, library) for arc in pin.timing]
    groups += [power_group(arc, library) for arc in pin.power]
    return Group("pin", [pin.name], attributes=attributes, groups=groups)


def cell_group(cell, library):
    attributes = [
        Attribute("area",               number(cell.area)),
        Attribute("cell_leakage_power", number(cell.cell_leakage)),
    ]
    if cell.footprint:
        attributes.append(Attribute("cell_footprint", quoted(cell.footprint)))
    if cell.dont_use:
        attributes.append(Attribute("dont_use", "true"))
    leakage = [Group("leakage_power", [], attributes=[Attribute("value", number(value)),
                                                      Attribute("when", quoted(when))])
               for when, value in cell.leakage]
    pins = [input_group(pin, library) for pin in cell.inputs] + [output_group(pin, library) for pin in cell.outputs]
    return Group("cell", [cell.name], attributes=attributes, groups=supply_pins() + state_groups(cell) + leakage + pins)


def state_groups(cell):
    if cell.flipflop is None:
        return []
    flipflop = cell.flipflop
    return [Group("ff", [quoted(name) for name in flipflop.variables], attributes=[
        Attribute("clocked_on", quoted(flipflop.clocked_on)),
        Attribute("next_state", quoted(flipflop.next_state)),
    ])]


def library_group(library):
    groups = templates(library) + [cell_group(cell, library) for cell in library.cells]
    return Group("library", [library.name], attributes=header(library), groups=groups)


# ------------------------------------------------------------------
# Files
# ------------------------------------------------------------------

def library_text(library):
    banner = [
        "/* ------------------------------------------------------------------",
        f"   {library.name}.lib    timing and power at {number(library.vdd)} V, {number(library.temperature)} C",
        "   ------------------------------------------------------------------ */",
        "",
    ]
    return "\n".join(banner) + str(library_group(library)) + "\n"


def write(library, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(library_text(library))


def read(path):
    try:
        return parse_liberty(Path(path).read_text())
    except OSError as error:
        raise LibertyError(f"{path}: cannot be read: {error}") from None
