# ------------------------------------------------------------------
# strikes.py    particle strikes on storage nodes of a flip-flop
# ------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from identicalvoter.models import spice
from identicalvoter.models.capture import STORAGE, level_of
from identicalvoter.studies.reports import CompareError, chosen_corners, pdk_folder

LIMITS    = Path("signoff/identicalvoter.limits.toml")
NETLIST   = Path("build/extracted/idv_dfftmr_1.spice")
RUN       = Path("build/strikes")
CELL      = "idv_dfftmr_1"
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
CORNERS   = ("tt", "ss")

# double-exponential strike current
TAU_RISE = 10e-12
TAU_FALL = 100e-12

# The charge and time of the shared-input case of design review F1, where 80 fC on
# x1_m 100 ps before CLK rose flipped Q at tt when D drove the three master switches.
# The library's copies store the inverse of D on m, as capture.STORAGE gives.
CHARGE       = 80e-15
BEFORE       = 100e-12
MASTER_SENSE = dict(STORAGE)["m"]

# Clock and data timing. The first edge writes D into every copy, CLK falls so that
# every master follows D, and the strike comes just before the second edge.
EDGE        = 50e-12
FIRST_EDGE  = 0.5e-9
FALLS       = 1.5e-9
SECOND_EDGE = 3.0e-9
STOP        = 4.5e-9
TIME_STEP   = 5e-12


class StrikeError(Exception):
    pass


# ------------------------------------------------------------------
# Strike
# ------------------------------------------------------------------

# A B-source that carries the strike current from the node towards the rail of the
# opposite value: out of a node at 1 into VSS, into a node at 0 from VDD.
@dataclass(frozen=True)
class Strike:
    node:   str
    charge: float
    at:     float
    value:  int

    def line(self, name="bstrike"):
        scale   = self.charge / (TAU_FALL - TAU_RISE)
        elapsed = f"(time - {self.at:.12g})"
        current = (f"{elapsed} > 0 ? {scale:.9g} * (exp(-{elapsed} / {TAU_FALL:.6g}) "
                   f"- exp(-{elapsed} / {TAU_RISE:.6g})) : 0")
        ends = f"{self.node} 0" if self.value else f"vdd {self.node}"
        return f"{name} {ends} i = {current}"


# ------------------------------------------------------------------
# Case of the shared input
# ------------------------------------------------------------------

# Storage nodes that must keep the value written: the masters and slave outputs of
# the copies not struck, and Q. A slave output is a net of the cell in the schematic
# too, so its name has no hierarchy.
def watched(flat):
    join = "_" if flat else "."
    return [name for copy in (2, 3) for name in (f"x{copy}{join}m", f"x{copy}_s")]


# The strike pushes x1_m towards the rail of the value that it does not hold, which
# is D itself or its inverse by the master's sense.
def deck(netlist, kit_cells, corner, pdk_root, value, flat, strike=True, cell=CELL, sense=MASTER_SENSE):
    vdd   = corner.vdd
    level = vdd * value
    held  = value if sense else 1 - value
    join  = "_" if flat else "."
    clock = [(0, 0), (FIRST_EDGE - EDGE / 2, 0), (FIRST_EDGE + EDGE / 2, vdd), (FALLS - EDGE / 2, vdd),
             (FALLS + EDGE / 2, 0), (SECOND_EDGE - EDGE / 2, 0), (SECOND_EDGE + EDGE / 2, vdd)]
    nodes = [f"x1{join}m", *watched(flat)]
    body  = [
        f".include {Path(netlist).resolve()}",
        f".include {Path(pdk_root) / kit_cells}",
        f"vd d_source 0 {level}",
        f"vclk clk_source 0 {spice.pwl(clock)}",
        "xbuffer_d   d   d_source   vdd vss sg13g2_buf_1",
        "xbuffer_clk clk clk_source vdd vss sg13g2_buf_1",
        f"xdut d clk q vdd vss {cell}",
        "cq q 0 10f",
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        spice.transient_options(vdd),
    ]
    if strike:
        body.append(Strike(f"xdut.x1{join}m", CHARGE, SECOND_EDGE - BEFORE, held).line())
    control = ["set wr_singlescale", "set wr_vecnames", f"tran {TIME_STEP:.6g} {STOP:.12g}",
               "let q = v(q)", "let d = v(d)",
               *(f"let {node.replace('.', '_')} = v(xdut.{node})" for node in nodes),
               f"wrdata strike.txt q d {' '.join(node.replace('.', '_') for node in nodes)}"]
    return spice.deck(f"strike on x1_m before the clock edge, D = {value}", corner, pdk_root, body, control)


@dataclass(frozen=True)
class Outcome:
    corner:  str
    value:   int
    flipped: tuple

    @property
    def holds(self):
        return not self.flipped


# Q must hold the value written, and every watched node the level it had before the
# strike, from the strike to the end of the run. The buffered D must hold its level.
# A strike that does not move x1_m itself past half of vdd proves nothing, so it
# fails the case.
def judge(waves, corner, value, flat, vdd, strike=True):
    names = ["q", *(node.replace(".", "_") for node in watched(flat))]
    start = SECOND_EDGE - BEFORE
    after = waves.time >= start
    if level_of(float(waves["d"][-1]), vdd) != value:
        raise StrikeError(f"D is at {waves['d'][-1]:.4g} V at {corner}, not {value}")
    flipped = []
    for name in ["x1_m", *names]:
        before = level_of(float(np.interp(start, waves.time, waves[name])), vdd)
        if before is None or (name == "q" and before != value):
            raise StrikeError(f"{name} does not hold its value at {corner} before the strike")
        trace = waves[name][after]
        wrong = trace < vdd / 2 if before else trace > vdd / 2
        if name == "x1_m":
            if strike and not wrong.any():
                raise StrikeError(f"the strike does not move x1_m past half of vdd at {corner}")
        elif wrong.any():
            flipped.append(name)
    return Outcome(corner, value, tuple(flipped))


def run_case(netlist, corner, value, folder, pdk_root, flat=True, kit_cells=KIT_CELLS, strike=True, cell=CELL,
             sense=MASTER_SENSE):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spice.write_spiceinit(folder, pdk_root)
    (folder / "strike.txt").unlink(missing_ok=True)
    spice.run(deck(netlist, kit_cells, corner, pdk_root, value, flat, strike, cell, sense), folder, "strike")
    names = ["q", "d", "x1_m", *(node.replace(".", "_") for node in watched(flat))]
    waves = spice.read_waves(folder / "strike.txt", names, STOP)
    return judge(waves, corner.name, value, flat, corner.vdd, strike)


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="identicalvoter.studies.strikes")
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--run", default=str(RUN))
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--pdk-root", default=None)
    arguments = parser.parse_args(arguments)
    try:
        pdk_root = pdk_folder(arguments.pdk_root)
        if not Path(arguments.netlist).is_file():
            raise StrikeError(f"{arguments.netlist} is missing; make compare-netlists writes it")
        outcomes = []
        for corner in chosen_corners(arguments.limits, CORNERS):
            for value in (1, 0):
                folder = Path(arguments.run) / f"{corner.name}_{value}"
                outcomes.append(run_case(arguments.netlist, corner, value, folder, pdk_root))
    except (StrikeError, CompareError, spice.SimulationError, spice.MeasurementError) as error:
        print(f"strikes: {error}", file=sys.stderr)
        return 1
    print(f"{CHARGE * 1e15:g} fC on x1_m {BEFORE * 1e12:g} ps before CLK rises, D and CLK from sg13g2_buf_1")
    for outcome in outcomes:
        verdict = "holds" if outcome.holds else f"fails, {' '.join(outcome.flipped)} flipped"
        print(f"  {outcome.corner}  D = {outcome.value}  {verdict}")
    return 0 if all(outcome.holds for outcome in outcomes) else 1


if __name__ == "__main__":
    sys.exit(main())
