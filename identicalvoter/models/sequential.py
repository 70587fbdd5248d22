# ------------------------------------------------------------------
# sequential.py    flip-flop tables from ngspice
# ------------------------------------------------------------------

import dataclasses
import functools
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from identicalvoter.models import capture, liberty, spice
from identicalvoter.models.tasks import (LOADS, LOWER, MIDDLE, UPPER, Done, OneDeck, alter_pwl, circuit,
                                         load_name, node, source, tran)

# Clock slews end at the clock pin's max_transition of 0.5 ns (design review U3), and
# the data pin's slews end there too. The constraint tables take the two ends.
CLOCK_SLEWS            = (0.0186, 0.04, 0.09, 0.22, 0.35, 0.5)   # ns, 20 % to 80 %
DATA_SLEWS             = (0.0186, 0.5)                           # ns
CONSTRAINT_CLOCK_SLEWS = (0.0186, 0.5)                           # ns
CONSTRAINT_LOAD        = 0.004                                   # pF
PULSE_SLEW             = 0.05                                    # ns

# The pulse width is a scalar, so it is searched at the slew of 50 ps at which the
# arcs check of signoff judges it. Searched with edges of 0.0186 ns, the least CLK
# high pulse of idv_dfftmr_1 came out at 75 ps, and with 50 ps edges the cell still
# failed at 80 ps. A pulse narrower than the 83 ps of a whole ramp is drawn with its
# edges cut where they meet.

# The starting state is written by a clock pulse with fast edges. No other edge
# starts before WRITTEN, and a measured edge starts GAP after the last edge before it.
FAST       = 20e-12     # s, whole ramp
WRITE_AT   = 50e-12     # s
WRITE_HIGH = 0.6e-9     # s
WRITTEN    = WRITE_AT + WRITE_HIGH + FAST + 0.1e-9
GAP        = 0.3e-9     # s

# run length after an edge
SETTLE         = 1.2e-9    # s at no load
SETTLE_PER_PF  = 40e-9     # s more for each pF of load
STEPS_PER_EDGE = 20        # longest time step, as a share of the edge's window
SETTLED        = 0.02      # share of vdd from its rail that counts as settled

# The stored state stands for LEAKAGE_HOLD before its power is read. Nodes that float
# while a clocked inverter is off settle slowly: the power of the idv_dfftmr_1 state
# with CLK, D and Q low fell from 4.1 nW at 20 ns to 0.98 nW at 1 us and 0.93 nW at
# 4 us at tt, so the hold is long and its time step coarse.
LEAKAGE_HOLD = 4e-6     # s
LEAKAGE_STEP = 0.1e-6   # s

# Constraint searches. Each bracket is halved a fixed count of times to RESOLUTION.
# In a hold run D takes the captured value HOLD_LEAD before CLK. The input buffer and
# each copy's input inverter delay D by three inverter stages, so the brackets reach
# further down for hold and further up for setup. HOLD_LEAD keeps the two D edges of
# a hold run at the slowest data slew apart at the bottom of the bracket.
SETUP_BRACKET = (-0.3e-9, 0.7e-9)
HOLD_BRACKET  = (-0.45e-9, 0.55e-9)
PULSE_BRACKET = (0.04e-9, 0.6e-9)
RESOLUTION    = 2e-12
HOLD_LEAD     = 1.5e-9


def ramp(slew):
    return slew * 1e-9 / (UPPER - LOWER)


# ------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------

# The copies of a flip-flop are found by their storage labels in the extracted netlist,
# x1_m to x1_sb and so on. A copy with only some of its labels is an error.
@functools.lru_cache(maxsize=None)
def copies_in(netlist, name):
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise spice.SimulationError(f"{name}: the extracted netlist cannot be read: {error}") from None
    nets  = set(re.findall(r"\b(\w+)_(m|mb|s|sb)\b", text))
    found = []
    for copy in sorted({copy for copy, _ in nets}):
        missing = [suffix for suffix, _ in capture.STORAGE if (copy, suffix) not in nets]
        if missing:
            raise spice.SimulationError(f"{name}: copy {copy} has no storage node {', '.join(missing)}")
        found.append(capture.copy_of(copy))
    if not found:
        raise spice.SimulationError(f"{name}: the extracted netlist has no labelled storage nodes")
    return tuple(found)


# ------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------

# An edge is given by its 50 % point, its new level and its whole ramp.
@dataclass(frozen=True)
class Edge:
    at:    float
    level: int
    ramp:  float


# With narrow set, an edge that starts before the ramp of the opposite edge before it
# has ended cuts that ramp where the two lines meet, as a pulse narrower than its
# edges does. The 50 % points stay at the edges' own.
def points(start, edges, vdd, name, narrow=False):
    found, level = [(0.0, start * vdd)], start
    for edge in edges:
        begin, end = edge.at - edge.ramp / 2, edge.at + edge.ramp / 2
        if begin <= found[-1][0]:
            if not (narrow and len(found) > 2 and edge.level != level and begin > found[-2][0]):
                raise spice.SimulationError(f"{name} edges overlap at {begin:.4g} s")
            (t0, v0), (t1, v1) = found[-2], found[-1]
            before = (v1 - v0) / (t1 - t0)
            after  = (edge.level * vdd - v1) / (end - begin)
            meet   = (v1 - v0 + before * t0 - after * begin) / (before - after)
            found[-1] = (meet, v0 + before * (meet - t0))
            found.append((end, edge.level * vdd))
        else:
            found += [(begin, level * vdd), (end, edge.level * vdd)]
        level = edge.level
    return found


def writing(stays_high=False):
    rise = Edge(WRITE_AT + FAST / 2, 1, FAST)
    fall = Edge(WRITE_AT + WRITE_HIGH + FAST / 2, 0, FAST)
    return (rise,) if stays_high else (rise, fall)


# One transient: the data pin starts at old, the clock starts low, and both move at
# their edges. clock_at is the 50 % point of the judged clock edge.
@dataclass(frozen=True)
class Drive:
    old:      int
    clock:    tuple
    data:     tuple
    load:     float
    stop:     float
    clock_at: float
    longest:  float
    narrow:   bool = False


# The run ends settle after the last edge, and its longest time step is a share of
# the last edge's ramp and settling time, as in the combinational decks.
def drive_of(old, clock, data, load, settle, clock_at, narrow=False):
    last = max(clock + data, key=lambda edge: edge.at + edge.ramp / 2)
    stop = last.at + last.ramp / 2 + settle
    return Drive(old, clock, data, load, stop, clock_at, (last.ramp + settle) / STEPS_PER_EDGE, narrow)


def vectors(subject, copies):
    register = subject.model
    names = [f"v({node(register.clock)})", f"v({node(register.data)})", f"v({node(register.outputs[0])})",
             f"i({source('VDD')})", f"i({source(register.clock)})", f"i({source(register.data)})"]
    return names + [f"v(xdut.{name})" for copy in copies for name, _ in copy.nodes]


def deck(subject, corner, pdk_root, drives, names, title):
    register = subject.model
    vdd      = corner.vdd
    copies   = copies_in(subject.netlist, subject.name)
    probes   = vectors(subject, copies)
    body     = circuit(subject, corner)
    body    += [f"{source(pin)} {node(pin)} 0 pwl(0 0 1 0)" for pin in (register.clock, register.data)]
    body    += [spice.transient_options(vdd)]

    control = ["set wr_singlescale", "set wr_vecnames", f"save {' '.join(probes)}"]
    for drive, name in zip(drives, names):
        control += [alter_pwl(register.clock, points(0, drive.clock, vdd, register.clock, drive.narrow)),
                    alter_pwl(register.data, points(drive.old, drive.data, vdd, register.data)),
                    f"alter {load_name(register.outputs[0])} = {drive.load:g}p",
                    tran(drive),
                    f"wrdata {name} {' '.join(probes)}",
                    "destroy all"]
    return spice.deck(f"{subject.name} at {corner.name}, {title}", corner, pdk_root, body, control)


# ------------------------------------------------------------------
# Readings
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Probes:
    clock:  str
    data:   str
    output: str
    supply: str
    clock_current: str
    data_current:  str


def probes_of(subject):
    register = subject.model
    return Probes(f"v({node(register.clock)})", f"v({node(register.data)})", f"v({node(register.outputs[0])})",
                  f"i({source('VDD')})", f"i({source(register.clock)})", f"i({source(register.data)})")


# The storage nodes of the copies are renamed to their plain names for capture.
def read_drive(subject, folder, name, drive):
    copies = copies_in(subject.netlist, subject.name)
    waves  = spice.read_waves(Path(folder) / name, vectors(subject, copies), drive.stop)
    plain  = {vector[len("v(xdut."):-1]: values for vector, values in waves.vectors.items()
              if vector.startswith("v(xdut.")}
    return spice.Waves(waves.time, waves.vectors | plain), copies


def outcomes(waves, copies, value, clock_at, vdd):
    return [capture.outcome(waves, copy, value, clock_at, vdd) for copy in copies]


def every_copy_holds(waves, copies, value, clock_at, vdd, what):
    for outcome in outcomes(waves, copies, value, clock_at, vdd):
        if not outcome.every_node:
            raise spice.MeasurementError(f"{what}: copy {outcome.copy} misses {' '.join(outcome.missed)}")


# Energy drawn from VDD over a window, less the standing current at its end. The
# load's C V^2 is left out of an edge on which the output rises.
def drawn(waves, probes, start, end, vdd):
    return -vdd * spice.charge(waves, probes.supply, start, end)


# A task of one session whose runs() yields tuples that end in a drive and its file.
class DriveDeck(OneDeck):
    def deck(self, corner, pdk_root):
        runs = list(self.runs())
        return deck(self.subject, corner, pdk_root, [run[-2] for run in runs], [run[-1] for run in runs], self.arc)

    def outputs(self):
        return [run[-1] for run in self.runs()]


def capacitance(charge, rising, vdd, what):
    farads = charge / vdd if rising else -charge / vdd
    if farads <= 0:
        raise spice.MeasurementError(f"{what} draws no charge")
    return farads


# ------------------------------------------------------------------
# CLK to Q
# ------------------------------------------------------------------

EDGES = (1, 0)


# one clock slew, every load and both output edges
@dataclass(frozen=True)
class ClockRow(DriveDeck):
    subject:    object
    slew_index: int

    @property
    def stem(self):
        return f"{self.subject.name}.clock.slew{self.slew_index}"

    @property
    def arc(self):
        return f"arc {self.subject.model.clock} to Q, clock slew {CLOCK_SLEWS[self.slew_index]:g} ns"

    @property
    def analyses(self):
        return len(LOADS) * len(EDGES)

    # Q must settle from the writing pulse at its load before the measured edge starts.
    def runs(self):
        ramp_clock = ramp(CLOCK_SLEWS[self.slew_index])
        for index, load in enumerate(LOADS):
            clock_at = WRITTEN + FAST + GAP + SETTLE_PER_PF * load + ramp_clock / 2
            for value in EDGES:
                clock = writing() + (Edge(clock_at, 1, ramp_clock),)
                data  = (Edge(WRITTEN + FAST / 2, value, FAST),)
                drive = drive_of(1 - value, clock, data, load, SETTLE + SETTLE_PER_PF * load, clock_at)
                yield value, load, drive, f"{self.stem}.load{index}.{'rise' if value else 'fall'}.txt"

    def read(self, folder, log, corner):
        vdd    = corner.vdd
        probes = probes_of(self.subject)
        found  = {edge: {"delay": [], "transition": [], "energy": []} for edge in ("rise", "fall")}
        for value, load, drive, name in self.runs():
            waves, copies = read_drive(self.subject, folder, name, drive)
            start = drive.clock[-1].at - drive.clock[-1].ramp / 2
            what  = f"Q {'rising' if value else 'falling'}, load {load:g} pF"
            try:
                spice.settled(waves, probes.output, start, (1 - value) * vdd, SETTLED * vdd)
                spice.settled(waves, probes.output, drive.stop, value * vdd, SETTLED * vdd)
                every_copy_holds(waves, copies, value, drive.clock_at, vdd, what)
                edge = spice.measure_edge(waves, probes.clock, probes.output, vdd, start, drive.stop,
                                          LOWER, MIDDLE, UPPER)
            except spice.MeasurementError as error:
                raise spice.MeasurementError(f"{what}: {error}") from None
            energy = drawn(waves, probes, start, drive.stop, vdd) - (load * 1e-12 * vdd ** 2 if value else 0.0)
            found["rise" if value else "fall"]["delay"].append(edge.delay)
            found["rise" if value else "fall"]["transition"].append(edge.transition)
            found["rise" if value else "fall"]["energy"].append(energy)
        return found


# ------------------------------------------------------------------
# Power of the input pins
# ------------------------------------------------------------------

# Clock pulses at one slew. With D at the stored value, a pulse leaves Q unchanged and
# both of its edges are measured. With D moved away from Q while CLK is high, only the
# falling edge is measured, which opens the master to the other value.
@dataclass(frozen=True)
class ClockPower(DriveDeck):
    subject:    object
    slew_index: int

    @property
    def stem(self):
        return f"{self.subject.name}.clockpower.slew{self.slew_index}"

    @property
    def arc(self):
        return f"power of {self.subject.model.clock}, slew {CLOCK_SLEWS[self.slew_index]:g} ns"

    @property
    def analyses(self):
        return 4

    def runs(self):
        ramp_clock = ramp(CLOCK_SLEWS[self.slew_index])
        rise_at    = WRITTEN + GAP + ramp_clock / 2
        fall_at    = rise_at + ramp_clock + SETTLE
        for value in (0, 1):
            clock = writing() + (Edge(rise_at, 1, ramp_clock), Edge(fall_at, 0, ramp_clock))
            drive = drive_of(value, clock, (), LOADS[0], SETTLE, rise_at)
            yield "pulse", value, value, drive, f"{self.stem}.pulse{value}.txt"
        for stored in (0, 1):
            clock = writing(stays_high=True) + (Edge(rise_at, 0, ramp_clock),)
            data  = (Edge(WRITTEN + FAST / 2, 1 - stored, FAST),)
            drive = drive_of(stored, clock, data, LOADS[0], SETTLE, rise_at)
            yield "fall", 1 - stored, stored, drive, f"{self.stem}.fall{stored}.txt"

    # energy and input charge of each measured edge, by the state (D, Q) before it
    def read(self, folder, log, corner):
        vdd    = corner.vdd
        probes = probes_of(self.subject)
        found  = {}
        for kind, data, stored, drive, name in self.runs():
            waves, _ = read_drive(self.subject, folder, name, drive)
            edges = drive.clock[len(writing(stays_high=kind == "fall")):]
            for number, edge in enumerate(edges):
                start = edge.at - edge.ramp / 2
                end   = edges[number + 1].at - edges[number + 1].ramp / 2 if number + 1 < len(edges) else drive.stop
                spice.settled(waves, probes.output, end, stored * vdd, SETTLED * vdd)
                charge = -spice.charge(waves, probes.clock_current, start, end)
                what   = f"CLK {'rising' if edge.level else 'falling'} when D={data} and Q={stored}"
                found[data, stored, "rise" if edge.level else "fall"] = {
                    "energy":      drawn(waves, probes, start, end, vdd),
                    "capacitance": capacitance(charge, edge.level, vdd, what),
                }
        return found


# D edges at one slew with CLK held low or high, and the stored value 0
@dataclass(frozen=True)
class DataPower(DriveDeck):
    subject:    object
    slew_index: int

    @property
    def stem(self):
        return f"{self.subject.name}.datapower.slew{self.slew_index}"

    @property
    def arc(self):
        return f"power of {self.subject.model.data}, slew {CLOCK_SLEWS[self.slew_index]:g} ns"

    @property
    def analyses(self):
        return 2

    def runs(self):
        ramp_data = ramp(CLOCK_SLEWS[self.slew_index])
        rise_at   = WRITTEN + GAP + ramp_data / 2
        fall_at   = rise_at + ramp_data + SETTLE
        for level in (0, 1):
            data  = (Edge(rise_at, 1, ramp_data), Edge(fall_at, 0, ramp_data))
            drive = drive_of(0, writing(stays_high=bool(level)), data, LOADS[0], SETTLE, rise_at)
            yield level, drive, f"{self.stem}.clock{level}.txt"

    def read(self, folder, log, corner):
        vdd    = corner.vdd
        probes = probes_of(self.subject)
        found  = {}
        for level, drive, name in self.runs():
            waves, _ = read_drive(self.subject, folder, name, drive)
            for number, edge in enumerate(drive.data):
                start = edge.at - edge.ramp / 2
                end   = drive.data[1].at - drive.data[1].ramp / 2 if number == 0 else drive.stop
                spice.settled(waves, probes.output, end, 0.0, SETTLED * vdd)
                charge = -spice.charge(waves, probes.data_current, start, end)
                what   = f"D {'rising' if edge.level else 'falling'} when CLK={level}"
                found[level, "rise" if edge.level else "fall"] = {
                    "energy":      drawn(waves, probes, start, end, vdd),
                    "capacitance": capacitance(charge, edge.level, vdd, what),
                }
        return found


# ------------------------------------------------------------------
# Leakage
# ------------------------------------------------------------------

# Each stored value with CLK and D at each level. With CLK high the writing pulse
# stays high, and D moves afterwards, so the stored value stands.
@dataclass(frozen=True)
class Leakage(DriveDeck):
    subject: object

    @property
    def stem(self):
        return f"{self.subject.name}.leakage"

    @property
    def arc(self):
        return "leakage"

    @property
    def analyses(self):
        return len(self.states())

    @staticmethod
    def states():
        return [(clock, data, stored) for clock in (0, 1) for data in (0, 1) for stored in (0, 1)]

    def runs(self):
        for clock, data, stored in self.states():
            moves = (Edge(WRITTEN + FAST / 2, data, FAST),) if data != stored else ()
            drive = drive_of(stored, writing(stays_high=bool(clock)), moves, LOADS[0], LEAKAGE_HOLD, 0.0)
            drive = dataclasses.replace(drive, longest=LEAKAGE_STEP)
            yield (clock, data, stored), drive, f"{self.stem}.{clock}{data}{stored}.txt"

    # The power that every source delivers at the end of the run, inputs included.
    def read(self, folder, log, corner):
        vdd    = corner.vdd
        probes = probes_of(self.subject)
        found  = []
        for state, drive, name in self.runs():
            waves, _ = read_drive(self.subject, folder, name, drive)
            for probe, level in zip((probes.clock, probes.data, probes.output), state):
                if capture.level_of(float(waves[probe][-1]), vdd) != level:
                    raise spice.MeasurementError(f"{probe} is at {waves[probe][-1]:.4g} V, not {level}, "
                                                 f"in state {state_name(self.subject, state)}")
            power = -sum(float(waves[volts][-1]) * float(waves[current][-1]) for volts, current in
                         ((probes.clock, probes.clock_current), (probes.data, probes.data_current)))
            power += vdd * -float(waves[probes.supply][-1])
            found.append((state, power))
        return found


def state_name(subject, state):
    register = subject.model
    pins = (register.clock, register.data, register.outputs[0])
    return "&".join(pin if level else f"!{pin}" for pin, level in zip(pins, state))


# ------------------------------------------------------------------
# Constraint searches
# ------------------------------------------------------------------

# kind is setup or hold of the data edge to value (1 rising), or high or low for the
# least clock pulse that captures value. Each search is a run of sessions, one a step.
@dataclass(frozen=True)
class Search:
    subject:     object
    kind:        str
    value:       int
    data_index:  int = 0
    clock_index: int = 0

    @property
    def stem(self):
        return f"{self.subject.name}.{self.kind}{self.value}.data{self.data_index}.clock{self.clock_index}"

    @property
    def arc(self):
        if self.kind in ("high", "low"):
            return f"CLK {self.kind} pulse width capturing {self.value}"
        return (f"{self.kind} of D {'rising' if self.value else 'falling'}, data slew "
                f"{DATA_SLEWS[self.data_index]:g} ns, clock slew {CONSTRAINT_CLOCK_SLEWS[self.clock_index]:g} ns")

    @property
    def bracket(self):
        return {"setup": SETUP_BRACKET, "hold": HOLD_BRACKET, "high": PULSE_BRACKET, "low": PULSE_BRACKET}[self.kind]

    # the value that every copy must hold at the end of a run
    @property
    def captured(self):
        return 1 - self.value if self.kind == "hold" else self.value

    def drive(self, trial):
        ramp_data  = ramp(DATA_SLEWS[self.data_index])
        ramp_clock = ramp(CONSTRAINT_CLOCK_SLEWS[self.clock_index])
        ramp_pulse = ramp(PULSE_SLEW)
        top = self.bracket[1]

        if self.kind == "setup":
            clock_at = WRITTEN + max(ramp_clock / 2, top + ramp_data / 2)
            clock = writing() + (Edge(clock_at, 1, ramp_clock),)
            data  = (Edge(clock_at - trial, self.value, ramp_data),)
            return drive_of(1 - self.value, clock, data, CONSTRAINT_LOAD, SETTLE, clock_at)
        if self.kind == "hold":
            clock_at = WRITTEN + max(ramp_clock / 2, HOLD_LEAD + ramp_data / 2)
            clock = writing() + (Edge(clock_at, 1, ramp_clock),)
            data  = (Edge(clock_at - HOLD_LEAD, 1 - self.value, ramp_data), Edge(clock_at + trial, self.value, ramp_data))
            return drive_of(self.value, clock, data, CONSTRAINT_LOAD, SETTLE, clock_at)
        if self.kind == "high":
            clock_at = WRITTEN + HOLD_LEAD
            clock = writing() + (Edge(clock_at, 1, ramp_pulse), Edge(clock_at + trial, 0, ramp_pulse))
            data  = (Edge(WRITTEN + FAST / 2, self.value, FAST),)
            return drive_of(1 - self.value, clock, data, CONSTRAINT_LOAD, SETTLE, clock_at, narrow=True)
        clock_at = WRITTEN + GAP + top + ramp_pulse
        clock = writing(stays_high=True) + (Edge(clock_at - trial, 0, ramp_pulse), Edge(clock_at, 1, ramp_pulse))
        data  = (Edge(WRITTEN + FAST / 2, self.value, FAST),)
        return drive_of(1 - self.value, clock, data, CONSTRAINT_LOAD, SETTLE, clock_at, narrow=True)

    # The first run is at the top of the bracket, far from the window, and gives each
    # copy's settled delay. Every later run is judged against it by the every-copy rule.
    def execute(self, corner, pdk_root, folder):
        vdd       = corner.vdd
        reference = {}
        count     = [0, 0.0]

        def passes(trial):
            drive = self.drive(trial)
            name  = f"{self.stem}.{count[0]}"
            (Path(folder) / f"{name}.txt").unlink(missing_ok=True)
            run = spice.run(deck(self.subject, corner, pdk_root, [drive], [f"{name}.txt"], self.arc), folder, name)
            count[0] += 1
            count[1] += run.cpu_seconds
            waves, copies = read_drive(self.subject, folder, f"{name}.txt", drive)
            found = outcomes(waves, copies, self.captured, drive.clock_at, vdd)
            if not reference:
                for outcome in found:
                    if not outcome.every_node or not np.isfinite(outcome.delay):
                        raise spice.MeasurementError(f"at {trial * 1e12:.4g} ps, far from the window, copy "
                                                     f"{outcome.copy} misses {' '.join(outcome.missed)}")
                reference.update({outcome.copy: outcome.delay for outcome in found})
            return capture.captured(found, reference)

        value = spice.least_passing(passes, *self.bracket, RESOLUTION)
        return Done(value, count[1], count[0], count[0])


# ------------------------------------------------------------------
# Tasks and assembly
# ------------------------------------------------------------------

def searches(subject):
    found = [Search(subject, kind, value, data_index, clock_index)
             for kind in ("setup", "hold") for value in EDGES
             for data_index in range(len(DATA_SLEWS)) for clock_index in range(len(CONSTRAINT_CLOCK_SLEWS))]
    return found + [Search(subject, kind, value) for kind in ("high", "low") for value in EDGES]


def tasks_of(subject):
    rows = [task(subject, index) for task in (ClockRow, ClockPower, DataPower) for index in range(len(CLOCK_SLEWS))]
    return searches(subject) + rows + [Leakage(subject)]


def constraint_table(subject, done, kind, value):
    return np.array([[done[Search(subject, kind, value, data_index, clock_index)].result * 1e9
                      for clock_index in range(len(CONSTRAINT_CLOCK_SLEWS))]
                     for data_index in range(len(DATA_SLEWS))])


# The least pulse must capture either value, so the greater of the two is published.
def pulse_width(subject, done, kind):
    return max(done[Search(subject, kind, value)].result for value in EDGES) * 1e9


def when_of(pins, levels):
    return "&".join(pin if level else f"!{pin}" for pin, level in zip(pins, levels))


# Power of the clock pin by the state (D, Q) before its edge. An edge that toggles Q
# has its whole energy in Q's own table, so the clock pin's rise power is zero there.
# The group without a when is the mean of the two states that leave Q unchanged.
def clock_power(register, rows):
    pins  = (register.data, register.outputs[0])
    zeros = np.zeros(len(rows))

    def energies(data, stored, edge):
        return np.array([row[data, stored, edge]["energy"] for row in rows]) * 1e12

    groups = []
    for data, stored in ((1, 1), (0, 0), (1, 0), (0, 1)):
        rise = energies(data, stored, "rise") if data == stored else zeros
        groups.append(liberty.InputPower(when_of(pins, (data, stored)), rise, energies(data, stored, "fall")))
    default = liberty.InputPower("", (groups[0].rise + groups[1].rise) / 2, (groups[0].fall + groups[1].fall) / 2)
    return tuple(groups) + (default,)


def data_power(register, rows):
    groups = []
    for level in (1, 0):
        rise = np.array([row[level, "rise"]["energy"] for row in rows]) * 1e12
        fall = np.array([row[level, "fall"]["energy"] for row in rows]) * 1e12
        groups.append(liberty.InputPower(register.clock if level else f"!{register.clock}", rise, fall))
    return tuple(groups)


def capacitances(found, edge):
    return tuple(item["capacitance"] * 1e12 for key, item in found.items() if key[-1] == edge)


def assemble(subject, done):
    register = subject.model
    clock, data, (output,) = register.clock, register.data, register.outputs

    # CLK to Q
    rows = [done[ClockRow(subject, index)].result for index in range(len(CLOCK_SLEWS))]

    def grid(edge, kind, scale):
        return np.array([row[edge][kind] for row in rows]) * scale

    arc = liberty.TimingArc(clock, "non_unate", "", cell_rise=grid("rise", "delay", 1e9),
                            rise_transition=grid("rise", "transition", 1e9),
                            cell_fall=grid("fall", "delay", 1e9), fall_transition=grid("fall", "transition", 1e9),
                            timing_type="rising_edge", template=liberty.CLOCK_DELAY_TEMPLATE)
    power = liberty.PowerArc(clock, "", rise=grid("rise", "energy", 1e12), fall=grid("fall", "energy", 1e12),
                             template=liberty.CLOCK_POWER_TEMPLATE)

    # input pins
    clock_rows = [done[ClockPower(subject, index)].result for index in range(len(CLOCK_SLEWS))]
    data_rows  = [done[DataPower(subject, index)].result for index in range(len(CLOCK_SLEWS))]
    unchanged  = {key: item for key, item in clock_rows[0].items() if key[0] == key[1]}
    checks = (liberty.Constraint(clock, "setup_rising", constraint_table(subject, done, "setup", 1),
                                 constraint_table(subject, done, "setup", 0)),
              liberty.Constraint(clock, "hold_rising", constraint_table(subject, done, "hold", 1),
                                 constraint_table(subject, done, "hold", 0)))
    pins = {
        clock: liberty.InputPin(clock, capacitances(unchanged, "rise"), capacitances(unchanged, "fall"),
                                CLOCK_SLEWS[-1], clock=True,
                                timing=(liberty.PulseWidth(clock, pulse_width(subject, done, "high"),
                                                           pulse_width(subject, done, "low")),),
                                power=clock_power(register, clock_rows)),
        data:  liberty.InputPin(data, capacitances(data_rows[0], "rise"), capacitances(data_rows[0], "fall"),
                                DATA_SLEWS[-1], timing=checks, power=data_power(register, data_rows)),
    }
    inputs  = tuple(pins[pin] for pin in register.inputs)
    outputs = (liberty.OutputPin(output, "IQ", LOADS[-1], (arc,), (power,)),)

    # leakage
    leakage = tuple((state_name(subject, state), watts * 1e12) for state, watts in done[Leakage(subject)].result)
    return liberty.Cell(subject.name, subject.area, leakage, inputs, outputs, footprint=subject.footprint,
                        dont_use=subject.dont_use, flipflop=liberty.FlipFlop(clock, data))
