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


@dataclass(frozen=True)
class PowerArc:
    related: str
    when:    str
    rise:    np.ndarray
    fall:    np.ndarray


@dataclass(frozen=True)
class InputPin:
    name:             str
    rise_capacitance: tuple
    fall_capacitance: tuple
    max_transition:   float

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
    footprint: str  = None
    dont_use:  bool = False

    @property
    def cell_leakage(self):
        return float(np.mean([value for _, value in self.leakage]))


@dataclass(frozen=True)
class Library:
    name:        str
    vdd:         float
    temperature: float
    slews:       tuple
    loads:       tuple
    cells:       tuple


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
    return [conditions, delay, power]


def supply_pins():
    return [
        Group("pg_pin", ["VDD"], attributes=[Attribute("pg_type", "primary_power"),
                                             Attribute("voltage_name", "VDD")]),
        Group("pg_pin", ["VSS"], attributes=[Attribute("pg_type", "primary_ground"),
                                             Attribute("voltage_name", "VSS")]),
    ]


def input_group(pin):
    rise, fall = pin.rise_capacitance, pin.fall_capacitance
    return Group("pin", [pin.name], attributes=[
        Attribute("direction",               "input"),
        Attribute("related_power_pin",       "VDD"),
        Attribute("related_ground_pin",      "VSS"),
        Attribute("capacitance",             number(pin.capacitance)),
        Attribute("rise_capacitance",        number(np.mean(rise))),
        Attribute("rise_capacitance_range",  [number(min(rise)), number(max(rise))]),
        Attribute("fall_capacitance",        number(np.mean(fall))),
        Attribute("fall_capacitance_range",  [number(min(fall)), number(max(fall))]),
        Attribute("max_transition",          number(pin.max_transition)),
    ])


def timing_group(arc, library):
    attributes = [
        Attribute("related_pin",  quoted(arc.related)),
        Attribute("timing_sense", arc.sense),
        Attribute("timing_type",  "combinational"),
    ]
    if arc.when:
        attributes.append(Attribute("when", quoted(arc.when)))
    tables = [table(kind, DELAY_TEMPLATE, library.slews, library.loads, getattr(arc, kind))
              for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")]
    return Group("timing", [], attributes=attributes, groups=tables)


def power_group(arc, library):
    attributes = [Attribute("related_pin", quoted(arc.related))]
    if arc.when:
        attributes.append(Attribute("when", quoted(arc.when)))
    tables = [table("rise_power", POWER_TEMPLATE, library.slews, library.loads, arc.rise),
              table("fall_power", POWER_TEMPLATE, library.slews, library.loads, arc.fall)]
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
    pins = [input_group(pin) for pin in cell.inputs] + [output_group(pin, library) for pin in cell.outputs]
    return Group("cell", [cell.name], attributes=attributes, groups=supply_pins() + leakage + pins)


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
