# ------------------------------------------------------------------
# early_drc.py    routing violations at register pins, third pass
# ------------------------------------------------------------------

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

# A violation this close to a register's pin shape, on any layer, counts as one at
# the pin: a via's landing and its space to the next wire fit inside it.
REACH = 0.5

# The rerun is judged only if its passes left as many violations as the flow's own.
PASSES = 3

TYPE   = re.compile(r"^violation type:\s*(?P<kind>.+?)\s*$")
SOURCE = re.compile(r"^\s*srcs:\s*(?P<sources>.*?)\s*$")
COUNT  = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (?P<count>\d+)\.\s*$", re.MULTILINE)
BOUNDS = re.compile(r"^\s*bbox\s*=\s*\(\s*(?P<x1>[-\d.]+),\s*(?P<y1>[-\d.]+)\s*\)\s*-\s*"
                    r"\(\s*(?P<x2>[-\d.]+),\s*(?P<y2>[-\d.]+)\s*\)\s*on Layer\s+(?P<layer>\S+)\s*$")


class EarlyError(Exception):
    pass


@dataclass(frozen=True)
class Shape:
    owner: str
    pin:   str
    layer: str
    box:   tuple


@dataclass(frozen=True)
class Violation:
    kind:    str
    sources: tuple
    layer:   str
    box:     tuple


# ------------------------------------------------------------------
# Files
# ------------------------------------------------------------------

def read_pins(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise EarlyError(f"{path}: cannot be read: {error}") from None
    shapes = []
    for number, line in enumerate(lines, 1):
        fields = line.split("\t")
        try:
            owner, _, pin, layer, *box = fields
            box = tuple(float(value) for value in box)
        except ValueError:
            raise EarlyError(f"{path}:{number}: not a pin shape: {line!r}") from None
        if len(box) != 4 or box[0] > box[2] or box[1] > box[3]:
            raise EarlyError(f"{path}:{number}: not a pin shape: {line!r}")
        shapes.append(Shape(owner, pin, layer, box))
    if not shapes:
        raise EarlyError(f"{path} holds no register pin, so the block has no register")
    return shapes


# Each violation is three lines: its type, its sources and its box with the layer.
def read_report(path):
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise EarlyError(f"{path}: cannot be read: {error}") from None
    if len(lines) % 3:
        raise EarlyError(f"{path}: {len(lines)} lines, not three for each violation")
    found = []
    for start in range(0, len(lines), 3):
        kind, sources, bounds = (pattern.match(line) for pattern, line in zip((TYPE, SOURCE, BOUNDS),
                                                                            lines[start:start + 3]))
        if not (kind and sources and bounds):
            raise EarlyError(f"{path}:{start + 1}: not a violation: {' | '.join(lines[start:start + 3])}")
        box = tuple(float(bounds[name]) for name in ("x1", "y1", "x2", "y2"))
        found.append(Violation(kind["kind"], tuple(sources["sources"].split()), bounds["layer"], box))
    return found


# violations after each of the first passes that a detailed-routing log reports
def pass_counts(path, passes=PASSES):
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise EarlyError(f"{path}: cannot be read: {error}") from None
    counts = [int(found["count"]) for found in COUNT.finditer(text)]
    if len(counts) < passes:
        raise EarlyError(f"{path} reports {len(counts)} passes, not {passes}")
    return counts[:passes]


# The rerun stands for the flow's routing only while both took the same passes.
def same_passes(flow_log, early_log, passes=PASSES):
    flow, early = pass_counts(flow_log, passes), pass_counts(early_log, passes)
    if flow != early:
        raise EarlyError(f"the rerun left {early} violations after its passes, the flow {flow}")
    return flow


# ------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------

def gap(one, other):
    dx = max(other[0] - one[2], one[0] - other[2], 0.0)
    dy = max(other[1] - one[3], one[1] - other[3], 0.0)
    return (dx * dx + dy * dy) ** 0.5


# A violation is at a register's pins when the register is one of its sources, or
# when it lies within REACH of one of the register's pin shapes.
def at_pins(violations, shapes, reach=REACH):
    owners = {shape.owner for shape in shapes}
    found  = []
    for violation in violations:
        named = {source.split(":", 1)[1] for source in violation.sources if source.startswith("inst:")}
        near  = [shape for shape in shapes if gap(violation.box, shape.box) <= reach + 1e-9]
        if named & owners or near:
            found.append((violation, sorted(named & owners) or sorted({shape.owner for shape in near})))
    return found


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="identicalvoter.block.early_drc")
    parser.add_argument("report")
    parser.add_argument("pins")
    parser.add_argument("--flow-log", required=True)
    parser.add_argument("--early-log", required=True)
    arguments = parser.parse_args(arguments)
    try:
        counts     = same_passes(arguments.flow_log, arguments.early_log)
        violations = read_report(arguments.report)
        shapes     = read_pins(arguments.pins)
    except EarlyError as error:
        print(f"early_drc: {error}", file=sys.stderr)
        return 1
    found = at_pins(violations, shapes)
    registers = len({shape.owner for shape in shapes})
    print(f"{len(violations)} violations after the third pass, {len(found)} of them at the pins of "
          f"{registers} registers; the flow and the rerun left {', '.join(map(str, counts))} after their passes")
    for violation, owners in found:
        x1, y1, x2, y2 = violation.box
        print(f"  {violation.kind} on {violation.layer} at ({x1:g}, {y1:g}) to ({x2:g}, {y2:g}), "
              f"{' '.join(owners)}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
