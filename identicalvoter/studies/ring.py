# ------------------------------------------------------------------
# ring.py    ring bench: extracted period against the Liberty
# ------------------------------------------------------------------

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from identicalvoter.block import spef
from identicalvoter.block.slack import KIT_LIBERTY
from identicalvoter.models import spice

STAGE_CELL  = "idv_mai3_1"
SIDE_STATE  = "B&!C"
KIT_SPICE   = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
KIT_LIB     = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"

# The enable rises at ENABLE_AT. The period is the mean of the last PERIODS whole
# periods of the first stage's output, by its rising crossings of half of vdd.
ENABLE_AT = 0.5e-9
EDGE      = 20e-12
STOP      = 30e-9
TIME_STEP = 5e-12
PERIODS   = 4

# The fixed point of the slews is reached when no slew moves by more than TOLERANCE,
# within ITERATIONS passes round the ring.
TOLERANCE  = 1e-6    # ns
ITERATIONS = 200


class RingError(Exception):
    pass


# ------------------------------------------------------------------
# Ring from the parasitics
# ------------------------------------------------------------------

# A stage drives the net that its Y is on and takes A from the net before it. loads
# are the pins on the stage's output net other than its own Y, as INSTANCE:PIN with
# their masters.
@dataclass(frozen=True)
class Stage:
    name:   str
    net:    str
    loads:  tuple


def ring_of(nets, prefix, first):
    ring = {name: net for name, net in nets.items() if re.fullmatch(rf"{re.escape(prefix)}\[\d+\]", name)}
    if not ring:
        raise RingError(f"the parasitics hold no net {prefix}[N]")

    driver, taker = {}, {}
    for name, net in ring.items():
        drivers = [item for item in net.connections if item.direction == "O"]
        if len(drivers) != 1 or drivers[0].master != STAGE_CELL or not drivers[0].node.endswith(":Y"):
            raise RingError(f"net {name} is not driven by the Y of one {STAGE_CELL}")
        driver[name] = drivers[0].node.rsplit(":", 1)[0]
        for item in net.connections:
            if item.direction == "I" and item.master == STAGE_CELL and item.node.endswith(":A"):
                if name in taker:
                    raise RingError(f"net {name} drives A of two stages")
                taker[name] = item.node.rsplit(":", 1)[0]
        if name not in taker:
            raise RingError(f"net {name} drives A of no stage")

    # round the ring from the first stage
    output = {stage: name for name, stage in driver.items()}
    if first not in output:
        raise RingError(f"stage {first} drives no net {prefix}[N]")
    stages, stage = [], first
    while True:
        name = output[stage]
        loads = tuple((item.node, item.master) for item in ring[name].connections if item.direction == "I")
        stages.append(Stage(stage, name, loads))
        stage = taker[name]
        if stage == first:
            break
        if stage not in output or len(stages) > len(ring):
            raise RingError(f"the nets {prefix}[N] do not close into one ring through {first}")
    if len(stages) != len(ring) or len(stages) % 2 == 0:
        raise RingError(f"the ring has {len(stages)} stages of {len(ring)} nets, not an odd number of all")
    return stages


# ------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------

# Each node of the parasitics gets a SPICE name of its own, numbered so that two nodes
# whose names differ only in punctuation stay apart.
class NodeNames:
    def __init__(self):
        self.names = {}

    def __call__(self, node):
        if node not in self.names:
            self.names[node] = f"n{len(self.names)}_" + re.sub(r"\W", "_", node)
        return self.names[node]


# Each ring net's resistors and grounded capacitors, and its coupling capacitors,
# which join two ring nets or else go to ground. A coupling capacitor between two
# ring nets is listed under both, and is drawn once.
def wires(nets, stages, spice_node):
    inside = {stage.net for stage in stages}
    owner  = {}
    for name in inside:
        for item in nets[name].connections:
            owner[item.node] = name

    def net_of(node):
        return owner.get(node, node.rsplit(":", 1)[0])

    lines, drawn = [], set()
    for name in sorted(inside):
        net = nets[name]
        joined(net)
        for one, other, ohms in net.resistors:
            lines.append(f"r{len(lines)} {spice_node(one)} {spice_node(other)} {ohms:.6g}")
        for one, farads in net.grounded:
            lines.append(f"c{len(lines)} {spice_node(one)} 0 {farads:.6g}")
        for one, other, farads in net.coupled:
            pair = frozenset((one, other))
            if farads == 0 or pair in drawn:
                continue
            drawn.add(pair)
            ends = [spice_node(item) if net_of(item) in inside else "0" for item in (one, other)]
            lines.append(f"c{len(lines)} {ends[0]} {ends[1]} {farads:.6g}")
    return lines


# Every pin of a net must be joined to the others through its resistors.
def joined(net):
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for one, other, _ in net.resistors:
        parent[root(one)] = root(other)
    pins = {root(item.node) for item in net.connections}
    if len(pins) != 1:
        raise RingError(f"the pins of net {net.name} are not joined by its resistors")


def deck_text(stages, nets, header, netlist, kit_spice, enable_stage, vdd):
    spice_node = NodeNames()
    taker = {stage.net: next(node for node, master in stage.loads if master == STAGE_CELL and node.endswith(":A"))
             for stage in stages}
    lines = [f"* ring of {len(stages)} {STAGE_CELL} stages",
             f".include {header}", f".include {netlist}", f".include {kit_spice}",
             f"vdd vdd 0 {vdd:g}",
             f"venable enable 0 pwl(0 0 {ENABLE_AT:.6g} 0 {ENABLE_AT + EDGE:.6g} {vdd:g})"]
    previous = stages[-1].net
    for stage in stages:
        side = "enable" if stage.name == enable_stage else "vdd"
        lines.append(f"x{len(lines)} {spice_node(taker[previous])} {side} 0 "
                     f"{spice_node(stage.name + ':Y')} vdd 0 {STAGE_CELL}")
        for node, master in stage.loads:
            if master != STAGE_CELL:
                if master != "sg13g2_buf_1" or not node.endswith(":A"):
                    raise RingError(f"{node} of {master} on net {stage.net} is no load that the bench models")
                lines.append(f"x{len(lines)} {spice_node(node + ':X')} {spice_node(node)} vdd 0 sg13g2_buf_1")
        previous = stage.net
    lines += wires(nets, stages, spice_node)
    lines += [spice.transient_options(vdd),
              ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {TIME_STEP:.6g} {STOP:.6g} 0 {TIME_STEP:.6g}",
              f"let first = v({spice_node(stages[0].name + ':Y')})",
              "wrdata ring.txt first", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def period_of(waves, vdd):
    found = spice.crossings(waves.time, waves["first"], vdd / 2, True)
    found = found[found > ENABLE_AT]
    if len(found) < PERIODS + 2:
        raise RingError(f"the ring does not oscillate: its first stage rises {len(found)} times after the enable, "
                        f"fewer than {PERIODS + 2}")
    if waves["first"].max() < 0.9 * vdd or waves["first"].min() > 0.1 * vdd:
        raise RingError("the ring's first stage does not swing from rail to rail")
    return float(np.mean(np.diff(found[-PERIODS - 1:])))


# ------------------------------------------------------------------
# Prediction from the Liberty
# ------------------------------------------------------------------

def unquoted(value):
    return str(getattr(value, "value", value)).strip('"')


@dataclass(frozen=True)
class Table:
    slews:  np.ndarray
    loads:  np.ndarray
    values: np.ndarray

    # bilinear, and linear beyond the grid, as an STA reads it
    def __call__(self, slew, load):
        i = int(np.clip(np.searchsorted(self.slews, slew) - 1, 0, len(self.slews) - 2))
        j = int(np.clip(np.searchsorted(self.loads, load) - 1, 0, len(self.loads) - 2))
        x = (slew - self.slews[i]) / (self.slews[i + 1] - self.slews[i])
        y = (load - self.loads[j]) / (self.loads[j + 1] - self.loads[j])
        corners = self.values[i:i + 2, j:j + 2]
        return float((1 - x) * (1 - y) * corners[0, 0] + x * (1 - y) * corners[1, 0]
                     + (1 - x) * y * corners[0, 1] + x * y * corners[1, 1])


@dataclass(frozen=True)
class Arc:
    cell_rise:       Table
    rise_transition: Table
    cell_fall:       Table
    fall_transition: Table


def cell_group(library, name, path):
    found = [group for group in library.get_groups("cell") if unquoted(group.args[0]) == name]
    if len(found) != 1:
        raise RingError(f"{path} holds {len(found)} cells {name}, not one")
    return found[0]


def read_liberty(path):
    try:
        return parse_liberty(Path(path).read_text())
    except OSError as error:
        raise RingError(f"{path}: cannot be read: {error}") from None


def stage_arc(path):
    cell = cell_group(read_liberty(path), STAGE_CELL, path)
    pins = [pin for pin in cell.get_groups("pin") if unquoted(pin.args[0]) == "Y"]
    arcs = [timing for pin in pins for timing in pin.get_groups("timing")
            if unquoted(timing["related_pin"]) == "A" and "when" in timing and unquoted(timing["when"]) == SIDE_STATE]
    if len(arcs) != 1:
        raise RingError(f"{path}: {STAGE_CELL} has {len(arcs)} arcs from A to Y when {SIDE_STATE}, not one")
    tables = {}
    for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        group = arcs[0].get_group(kind)
        tables[kind] = Table(group.get_array("index_1")[0], group.get_array("index_2")[0], group.get_array("values"))
    return Arc(**tables)


def pin_capacitance(path, cell, pin):
    group = cell_group(read_liberty(path), cell, path)
    found = [item for item in group.get_groups("pin") if unquoted(item.args[0]) == pin]
    if len(found) != 1 or "capacitance" not in found[0]:
        raise RingError(f"{path}: {cell} has no capacitance of pin {pin}")
    return float(found[0]["capacitance"])


# Period in ns from each stage's load in pF. A stage's output rises when its input
# falls, so its rise takes the fall slew of the stage before it.
def predicted_period(arc, loads):
    count = len(loads)
    rise_slew = np.full(count, arc.cell_rise.slews[0])
    fall_slew = np.full(count, arc.cell_fall.slews[0])
    for _ in range(ITERATIONS):
        new_rise = np.array([arc.rise_transition(fall_slew[i - 1], loads[i]) for i in range(count)])
        new_fall = np.array([arc.fall_transition(rise_slew[i - 1], loads[i]) for i in range(count)])
        moved = max(np.abs(new_rise - rise_slew).max(), np.abs(new_fall - fall_slew).max())
        rise_slew, fall_slew = new_rise, new_fall
        if moved < TOLERANCE:
            break
    else:
        raise RingError(f"the slews round the ring do not settle within {ITERATIONS} passes")
    rises = [arc.cell_rise(fall_slew[i - 1], loads[i]) for i in range(count)]
    falls = [arc.cell_fall(rise_slew[i - 1], loads[i]) for i in range(count)]
    return float(sum(rises) + sum(falls))


def stage_loads(stages, nets, liberty_path, kit_liberty_path):
    capacitance = {STAGE_CELL: pin_capacitance(liberty_path, STAGE_CELL, "A"),
                   "sg13g2_buf_1": pin_capacitance(kit_liberty_path, "sg13g2_buf_1", "A")}
    loads = []
    for stage in stages:
        unknown = [node for node, master in stage.loads if master not in capacitance]
        if unknown:
            raise RingError(f"{', '.join(unknown)} on net {stage.net} is no load that the bench models")
        pins = [capacitance[master] for _, master in stage.loads]
        loads.append(nets[stage.net].wire_capacitance * 1e12 + sum(pins))
    return loads


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="identicalvoter.studies.ring")
    parser.add_argument("spef")
    parser.add_argument("--nets", default="ring")
    parser.add_argument("--enable-stage", default="ring_0")
    parser.add_argument("--build", default="build")
    arguments = parser.parse_args(argv)

    try:
        variable = spice.signoff_variable
        corner   = variable("SIGNOFF_CORNER")
        vdd      = float(variable("SIGNOFF_VDD"))
        pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
        folder   = Path(variable("SIGNOFF_DIR")) / "ring"
        if corner not in KIT_LIBERTY:
            raise RingError(f"no kit Liberty is set for corner {corner}")
        liberty_path = Path(arguments.build) / "lib" / corner / f"identicalvoter_{corner}.lib"

        # prediction
        nets   = spef.read(arguments.spef)
        stages = ring_of(nets, arguments.nets, arguments.enable_stage)
        loads  = stage_loads(stages, nets, liberty_path, pdk_root / KIT_LIB / KIT_LIBERTY[corner])
        predicted = predicted_period(stage_arc(liberty_path), loads) * 1e-9

        # simulation
        folder.mkdir(parents=True, exist_ok=True)
        spice.write_spiceinit(folder, pdk_root)
        text = deck_text(stages, nets, Path(variable("SIGNOFF_HEADER")).resolve(),
                         Path(variable("SIGNOFF_NETLIST")).resolve(), pdk_root / KIT_SPICE, arguments.enable_stage, vdd)
        (folder / "ring.txt").unlink(missing_ok=True)
        spice.run(text, folder, "ring")
        simulated = period_of(spice.read_waves(folder / "ring.txt", ["first"], STOP), vdd)
    except (RingError, spef.SpefError, spice.SimulationError, spice.MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"stages = {len(stages)}")
    print(f"period_ns = {simulated * 1e9:.6g}")
    print(f"predicted_ns = {predicted * 1e9:.6g}")
    print(f"period_error_pct = {abs(predicted - simulated) / simulated * 100:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
