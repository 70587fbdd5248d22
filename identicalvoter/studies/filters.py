# ------------------------------------------------------------------
# filters.py    transient filter bench: blocked, passed and width
# ------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

from identicalvoter.models import spice

# Judged pulses, as shares of the stated width, and the levels that judge them as
# shares of vdd away from the idle level of X
SHORT   = 0.9
LONG    = 1.1
HELD    = 0.1
REACHED = 0.9

# The search counts a pulse as passed once X crosses half of vdd. Its bracket runs
# from a pulse as short as its own edges to three times the stated width.
THRESHOLD     = 0.5
SEARCH_HIGH   = 3.0
RESOLUTION_PS = 1.0

# stimulus timing
EDGE_PS   = 20.0
START_PS  = 1000.0
SETTLE_PS = 2000.0
STEP_PS   = 2.0

POLARITIES = ("high", "low")
LOAD_FF    = 5.0


class FilterError(Exception):
    pass


# ------------------------------------------------------------------
# Pulses
# ------------------------------------------------------------------

def idle_level(polarity):
    if polarity not in POLARITIES:
        raise FilterError(f"pulse polarity {polarity!r} is not one of {POLARITIES}")
    return 0 if polarity == "high" else 1


def excursion(waves, polarity, vdd, start):
    idle   = idle_level(polarity) * vdd
    before = waves.time <= start
    after  = waves.time >= start
    if not before.any() or not after.any():
        raise FilterError(f"the waveform does not span the pulse start at {start:.4g} s")
    if abs(waves["x"][before][-1] - idle) > HELD * vdd:
        raise FilterError(f"X is at {waves['x'][before][-1]:.4g} V before the pulse, not at its idle level {idle:.4g} V")
    return float(np.max(np.abs(waves["x"][after] - idle)) / vdd)


# ------------------------------------------------------------------
# Search
# ------------------------------------------------------------------

def search(passes, low, high, resolution):
    if not low < high:
        raise FilterError(f"the search bracket {low:.4g} to {high:.4g} ps is empty")
    if passes(low):
        raise FilterError(f"the search never brackets: a pulse of {low:.4g} ps already passes")
    if not passes(high):
        raise FilterError(f"the search never brackets: a pulse of {high:.4g} ps is still blocked")
    low, high = spice.halve(passes, low, high, resolution)
    return (low + high) / 2


# ------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------

# simulate(width_ps, polarity) returns the waveform of X
def measure(simulate, stated_ps, vdd):
    start = START_PS * 1e-12

    def share(width, polarity):
        return excursion(simulate(width, polarity), polarity, vdd, start)

    # judged pulses, printed before the search so that a failed search still shows them
    short = [share(SHORT * stated_ps, polarity) for polarity in POLARITIES]
    long  = [share(LONG * stated_ps, polarity) for polarity in POLARITIES]
    figures = {"blocked": int(max(short) < HELD), "passed": int(min(long) > REACHED)}
    yield figures

    # filter width of each polarity
    for polarity in POLARITIES:
        width = search(lambda value: share(value, polarity) >= THRESHOLD, EDGE_PS, SEARCH_HIGH * stated_ps,
                       RESOLUTION_PS)
        yield {f"width_{polarity}_ps": round(width, 1)}


def pulse_source(width_ps, polarity):
    idle  = idle_level(polarity)
    level = (f"{{{idle}*vdd}}", f"{{{1 - idle}*vdd}}")
    times = (0, START_PS, START_PS + EDGE_PS, START_PS + width_ps, START_PS + width_ps + EDGE_PS)
    if not times[3] >= times[2]:
        raise FilterError(f"a pulse of {width_ps:.4g} ps is shorter than its edges of {EDGE_PS:.4g} ps")
    points = [(times[0], level[0]), (times[1], level[0]), (times[2], level[1]),
              (times[3], level[1]), (times[4], level[0])]
    return "VA A 0 pwl(" + " ".join(f"{time:.6g}p {volts}" for time, volts in points) + ")"


def bench_lines(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise FilterError(f"{path}: cannot be read: {error}") from None
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    if not any(line.split()[:1] and line.split()[0].upper() == "XDUT" for line in body):
        raise FilterError(f"{path} has no instance XDUT")
    return body


def deck_text(bench, header, netlist, width_ps, polarity, vdd):
    stop = START_PS + width_ps + EDGE_PS + SETTLE_PS
    lines = [
        f"* filter run: {polarity} pulse of {width_ps:.6g} ps",
        f".include {header}",
        f".include {netlist}",
        spice.transient_options(vdd),
        *bench,
        pulse_source(width_ps, polarity),
        f"CX X 0 {LOAD_FF}f",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {STEP_PS}p {stop}p",
        "let x = v(x)",
        "wrdata waves.txt x",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", stop * 1e-12


def read_pulse(path, stop):
    return spice.read_waves(path, ["x"], stop)


class Runner:

    def __init__(self, bench, header, netlist, folder, vdd, pdk_root):
        self.bench   = bench_lines(bench)
        self.header  = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.folder  = Path(folder)
        self.vdd     = vdd
        self.runs    = 0
        self.folder.mkdir(parents=True, exist_ok=True)
        spice.write_spiceinit(self.folder, pdk_root)

    def __call__(self, width_ps, polarity):
        text, stop = deck_text(self.bench, self.header, self.netlist, width_ps, polarity, self.vdd)
        waves = self.folder / "waves.txt"
        waves.unlink(missing_ok=True)
        spice.run(text, self.folder, "pulse")
        self.runs += 1
        return read_pulse(waves, stop)


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="identicalvoter.studies.filters")
    parser.add_argument("bench")
    parser.add_argument("--width-parameter", required=True)
    arguments = parser.parse_args(argv)

    variable = spice.signoff_variable
    try:
        stated = float(variable(f"SIGNOFF_{arguments.width_parameter.upper()}"))
        vdd    = float(variable("SIGNOFF_VDD"))
        runner = Runner(arguments.bench, variable("SIGNOFF_HEADER"), variable("SIGNOFF_NETLIST"),
                        Path(variable("SIGNOFF_DIR")) / "runs", vdd, variable("PDK_ROOT"))
        for figures in measure(runner, stated, vdd):
            for name, value in figures.items():
                print(f"{name} = {value}", flush=True)
        print(f"runs = {runner.runs}")
    except (FilterError, spice.SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
