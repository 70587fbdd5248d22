# ------------------------------------------------------------------
# copies.py    copies bench: every copy's storage nodes judged
# ------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

from identicalvoter.models import spice
from identicalvoter.models.capture import HELD, STORAGE, level_of

# Storage nodes of one copy, with their latch and their sense against the value
# clocked in, which capture.STORAGE gives
LATCHES = {
    "m":  "master",
    "mb": "master",
    "s":  "slave",
    "sb": "slave",
}
NODES = {node: (LATCHES[node], true) for node, true in STORAGE}

# Each phase is judged this long before CLK crosses half of vdd to end it, so that
# the ramp of that edge, 50 ps at the source, has not yet moved a node.
GUARD = 100e-12


class CopiesError(Exception):
    pass


# ------------------------------------------------------------------
# Levels
# ------------------------------------------------------------------

def sample(waves, name, at):
    return float(np.interp(at, waves.time, waves[name]))


def driven(waves, name, at, vdd):
    volts = sample(waves, name, at)
    value = level_of(volts, vdd)
    if value is None:
        raise CopiesError(f"{name} is at {volts:.4g} V at {at:.4g} s, not within {HELD:.0%} of a rail")
    return value


def columns(copies):
    return ["clk", "d"] + [f"{copy}_{node}" for copy in copies for node in NODES]


# ------------------------------------------------------------------
# Phases
# ------------------------------------------------------------------

# Each rising CLK edge clocks in the value of D at the edge. The high phase after it
# ends at the next falling edge, and the low phase at the next rising edge or, after
# the last one, at the end of the waveform.
def phases(waves, vdd, edges):
    clk     = waves["clk"]
    rising  = spice.crossings(waves.time, clk, vdd / 2, True)
    falling = spice.crossings(waves.time, clk, vdd / 2, False)
    if len(rising) != edges:
        raise CopiesError(f"CLK rises {len(rising)} times, not {edges}")
    found = []
    for index, edge in enumerate(rising):
        fall = falling[falling > edge]
        if not len(fall):
            raise CopiesError(f"CLK does not fall after its rising edge at {edge:.4g} s")
        end = rising[index + 1] if index + 1 < len(rising) else waves.time[-1]
        if not edge + GUARD < fall[0] < end - GUARD:
            raise CopiesError(f"the CLK phases after {edge:.4g} s are shorter than {GUARD:.4g} s")
        found.append((edge, fall[0] - GUARD, end - GUARD))
    return found


# ------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------

# At the end of each high phase every node holds the value clocked in. At the end of
# the low phase after it the slave still holds that value and the master holds D.
def misses(waves, copies, vdd, edges):
    missed = {copy: [] for copy in copies}
    values = set()
    for edge, high_end, low_end in phases(waves, vdd, edges):
        clocked = driven(waves, "d", edge, vdd)
        next_d  = driven(waves, "d", low_end, vdd)
        values.add(clocked)
        for copy in copies:
            for node, (latch, true) in NODES.items():
                name = f"{copy}_{node}"
                for at, value in ((high_end, clocked), (low_end, clocked if latch == "slave" else next_d)):
                    expected = value if true else 1 - value
                    volts    = sample(waves, name, at)
                    if level_of(volts, vdd) != expected:
                        missed[copy].append((name, at, expected, volts))
    if values != {0, 1}:
        raise CopiesError(f"D clocks in only {' '.join(str(value) for value in sorted(values))}, not both values")
    return missed


def figures(waves, copies, vdd, edges):
    missed = misses(waves, copies, vdd, edges)
    result = {"following": sum(1 for copy in copies if not missed[copy])}
    result.update({f"misses_{copy}": len(missed[copy]) for copy in copies})
    return result, missed


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="identicalvoter.studies.copies")
    parser.add_argument("waves")
    parser.add_argument("--copies", nargs="+", required=True)
    parser.add_argument("--edges", type=int, required=True)
    parser.add_argument("--stop-ns", type=float, required=True)
    arguments = parser.parse_args(argv)

    try:
        vdd   = float(spice.signoff_variable("SIGNOFF_VDD"))
        path  = Path(spice.signoff_variable("SIGNOFF_DIR")) / arguments.waves
        waves = spice.read_waves(path, columns(arguments.copies), arguments.stop_ns * 1e-9)
        result, missed = figures(waves, arguments.copies, vdd, arguments.edges)
    except (CopiesError, spice.SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # first miss of each copy, then the figures
    for copy in arguments.copies:
        if missed[copy]:
            name, at, expected, volts = missed[copy][0]
            print(f"miss: {name} is at {volts:.4g} V at {at * 1e9:.3f} ns where {expected} was clocked in")
    for name, value in result.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
