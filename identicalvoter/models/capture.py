# ------------------------------------------------------------------
# capture.py    every-copy pass rule of constraint searches
# ------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from identicalvoter.models import spice

# A copy's output may settle this much later than its settled CLK to output delay.
LATE = 1.1

# A node holds a value within this share of vdd from its rail.
HELD = 0.1


# ------------------------------------------------------------------
# One copy in one run
# ------------------------------------------------------------------

# nodes: the storage nodes of the copy with their sense, True where the node takes the
# value itself. output: the node whose delay is judged, the slave output of a copy or Q,
# and sense: True where the output takes the value itself.
@dataclass(frozen=True)
class Copy:
    name:   str
    output: str
    nodes:  tuple
    sense:  bool = True


# The storage nodes of one copy of a flip-flop, as its layout labels them. Each copy
# takes D through an input inverter of its own, so every node holds the inverse of
# what the textbook's master-slave flip-flop holds there. The slave output s is the
# copy's output, and the inverting voter makes Q from the three.
STORAGE = (("m", False), ("mb", True), ("s", False), ("sb", True))


def copy_of(name):
    senses = dict(STORAGE)
    return Copy(name, f"{name}_s", tuple((f"{name}_{node}", true) for node, true in STORAGE), senses["s"])


@dataclass(frozen=True)
class Outcome:
    copy:    str
    held:    tuple
    missed:  tuple
    delay:   float

    @property
    def every_node(self):
        return not self.missed


def level_of(volts, vdd):
    if volts >= (1 - HELD) * vdd:
        return 1
    if volts <= HELD * vdd:
        return 0
    return None


# The copy's nodes are judged at the end of the run, and its output's delay is taken
# from the clock's crossing of half of vdd to the output's last crossing of it.
def outcome(waves, copy, value, clock_at, vdd):
    held, missed = [], []
    for node, true in copy.nodes:
        volts = float(waves[node][-1])
        if level_of(volts, vdd) == (value if true else 1 - value):
            held.append(node)
        else:
            missed.append(node)
    found = spice.crossings(waves.time, waves[copy.output], vdd / 2, bool(value) == copy.sense)
    found = found[found > clock_at]
    delay = float(found[-1] - clock_at) if len(found) else float("inf")
    return Outcome(copy.name, tuple(held), tuple(missed), delay)


# ------------------------------------------------------------------
# Pass rule
# ------------------------------------------------------------------

# A point passes only when every copy holds the new value on all its storage nodes
# and each copy's output settles at most LATE times its own settled delay. The voter
# hides one copy that missed, so Q alone is never enough.
def captured(outcomes, settled):
    if not outcomes:
        raise spice.MeasurementError("no copy to judge")
    for outcome in outcomes:
        if outcome.copy not in settled:
            raise spice.MeasurementError(f"copy {outcome.copy} has no settled delay")
        if not np.isfinite(settled[outcome.copy]) or settled[outcome.copy] <= 0:
            raise spice.MeasurementError(f"copy {outcome.copy} has a settled delay of {settled[outcome.copy]}")
    return all(outcome.every_node and outcome.delay <= LATE * settled[outcome.copy] for outcome in outcomes)

