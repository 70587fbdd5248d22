# ------------------------------------------------------------------
# spice.py    ngspice decks, runs and measurements
# ------------------------------------------------------------------

import math
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

MODEL_FOLDER = "ihp-sg13g2/libs.tech/ngspice/models"
OSDI_FOLDER  = "ihp-sg13g2/libs.tech/ngspice/osdi"
PROCESSES    = ("tt", "ss", "ff", "sf", "fs")
PASSIVES     = ("typ", "bcs", "wcs")

# ngspice settings of signoff's arcs decks, with one thread a run
SPICEINIT = (
    "set num_threads=1",
    "set ng_nomodcheck",
    "set norefvalue",
    "set numdgt=10",
)

# Transient options of signoff's arcs decks. A different time step moves a delay
# by more than the 5 % that the arcs check allows, so these are not tuned here.
TRANSIENT_OPTIONS = "noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"

# signoff sets abstol to a thousandth of the current that charges its 2 fF probe
# load to vdd within its settling step of 2 ns.
PROBE_LOAD    = 2e-15
SETTLING_STEP = 2e-9

# operating-point options of signoff's leakage decks
OPERATING_POINT_OPTIONS = "klu abstol=1e-9 vntol=1e-5 itl1=1000"

ERROR_LINE = re.compile(
    r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|interrupted due to error|timestep too small"
    r"|no such command|undefined parameter|unable to open|cannot compute substitute|could not find"
    r"|singular matrix|is not a valid .* line, ignored|too (few|many) parameters for subcircuit"
    r"|unknown subckt|no such vector|doanalyses: iteration limit",
    re.IGNORECASE | re.MULTILINE,
)

PRINTED = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(.*?)\s*$")
TITLE   = re.compile(r"^\s*Circuit:")


class SimulationError(Exception):
    pass


class MeasurementError(Exception):
    pass


# ------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name:        str
    process:     str
    vdd:         float
    temperature: float
    res:         str = "typ"
    cap:         str = "typ"
    hbt:         str = "typ"


def read_corners(path):
    try:
        with open(path, "rb") as file:
            limits = tomllib.load(file)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SimulationError(f"{path}: cannot be read: {error}") from None

    corners = {}
    for entry in limits.get("corner", []):
        name = entry.get("name")
        if not name or "process" not in entry or "vdd" not in entry or "temp" not in entry:
            raise SimulationError(f"{path}: a corner needs name, process, vdd and temp")
        corner = Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]),
                        entry.get("res", "typ"), entry.get("cap", "typ"), entry.get("hbt", "typ"))
        if corner.process not in PROCESSES:
            raise SimulationError(f"{path}: corner {name} has process {corner.process}, not one of {PROCESSES}")
        if any(part not in PASSIVES for part in (corner.res, corner.cap, corner.hbt)):
            raise SimulationError(f"{path}: corner {name} takes res, cap and hbt from {PASSIVES}")
        corners[name] = corner
    return corners


# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------

# The kit's sections are loaded in the order that signoff's arcs decks load them,
# so that both simulate the same devices.
def model_lines(corner, pdk_root):
    folder = Path(pdk_root) / MODEL_FOLDER
    diode  = corner.process if corner.process in ("ss", "ff") else "tt"
    sections = (
        ("cornerMOSlv.lib", f"mos_{corner.process}"),
        ("cornerMOShv.lib", f"mos_{corner.process}"),
        ("cornerRES.lib",   f"res_{corner.res}"),
        ("cornerCAP.lib",   f"cap_{corner.cap}"),
        ("cornerHBT.lib",   f"hbt_{corner.hbt}"),
        ("cornerDIO.lib",   f"dio_{diode}"),
    )
    lines = [f".lib {folder / file} {section}" for file, section in sections]
    return lines + [f".include {folder / 'sg13g2_bondpad.lib'}"]


def transient_options(vdd):
    abstol = PROBE_LOAD * vdd / SETTLING_STEP / 1000
    return f".option {TRANSIENT_OPTIONS} abstol={abstol:.3g}"


def deck(title, corner, pdk_root, body, control):
    lines = [f"* {title}", *model_lines(corner, pdk_root),
             ".option seed=1", f".temp {corner.temperature:g}", f".param vdd={corner.vdd:g}",
             *body, ".control", *control, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pwl(points):
    return "pwl(" + " ".join(f"{time:.12g} {volts:.9g}" for time, volts in points) + ")"


def write_spiceinit(folder, pdk_root):
    osdi = sorted((Path(pdk_root) / OSDI_FOLDER).glob("*.osdi"))
    if not osdi:
        raise SimulationError(f"no OSDI model in {Path(pdk_root) / OSDI_FOLDER}")
    lines = [*SPICEINIT, *(f"osdi {path}" for path in osdi)]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------

# A bench command takes its corner, folder and netlists from signoff's variables.
def signoff_variable(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set; the bench runs under signoff")
    return value


@dataclass(frozen=True)
class Run:
    log:         str
    cpu_seconds: float


# The title line echoes the deck's own words, so it is never read as an error.
def log_errors(text):
    return [line.strip()[:200] for line in text.splitlines() if ERROR_LINE.search(line) and not TITLE.match(line)]


def run(text, folder, stem):
    folder  = Path(folder)
    deck    = folder / f"{stem}.sp"
    out     = folder / f"{stem}.log"
    err     = folder / f"{stem}.err"
    deck.write_text(text)
    if not (folder / ".spiceinit").is_file():
        raise SimulationError(f"{folder} has no .spiceinit, so ngspice would load no OSDI model")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()))

    # The child is reaped with wait4 so that its own processor time is known.
    try:
        with open(out, "w") as stdout, open(err, "w") as stderr:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                       stdin=subprocess.DEVNULL, stdout=stdout, stderr=stderr)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
    except FileNotFoundError:
        raise SimulationError("ngspice is not installed") from None

    log    = out.read_text(errors="replace")
    errors = log_errors(err.read_text(errors="replace") + log)
    if process.returncode != 0 or errors:
        first = errors[0] if errors else "no error line"
        raise SimulationError(f"ngspice exit {process.returncode}, {first}; see {out} and {err.name}")
    return Run(log, usage.ru_utime + usage.ru_stime)


def printed_values(text, names):
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match and match.group(1).lower() in names:
            name = match.group(1).lower()
            try:
                value = float(match.group(2))
            except ValueError:
                raise SimulationError(f"{name} is printed as {match.group(2)!r}, which is no number") from None
            if name in found:
                raise SimulationError(f"{name} is printed twice")
            found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"ngspice printed no value for {', '.join(missing)}")
    if not all(np.isfinite(list(found.values()))):
        raise SimulationError("ngspice printed a value that is not finite")
    return found


# ------------------------------------------------------------------
# Searches
# ------------------------------------------------------------------

# A bracket whose low end fails and whose high end passes is halved a fixed count of
# times, set by the bracket and the resolution, and the last bracket is returned.
def halve(passes, low, high, resolution):
    for _ in range(max(0, math.ceil(math.log2((high - low) / resolution)))):
        middle = (low + high) / 2
        if passes(middle):
            high = middle
        else:
            low = middle
    return low, high


# The least value in the bracket that passes, by a fixed count of halvings. The high
# end is tried first, so that its run can serve as the search's reference.
def least_passing(passes, low, high, resolution):
    if not passes(high):
        raise MeasurementError(f"the search never brackets: {high * 1e12:.4g} ps still fails")
    if passes(low):
        raise MeasurementError(f"the search never brackets: {low * 1e12:.4g} ps already passes")
    return halve(passes, low, high, resolution)[1]


# ------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Waves:
    time:    np.ndarray
    vectors: dict

    def __getitem__(self, name):
        return self.vectors[name]


def read_waves(path, names, until):
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"ngspice wrote no waveform {path.name}")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise SimulationError(f"{path.name} is empty")

    # header from wr_vecnames
    expected = ["time", *names]
    header   = lines[0].split()
    if header != expected:
        raise SimulationError(f"{path.name} has columns {' '.join(header)}, not {' '.join(expected)}")

    # rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(expected):
            raise SimulationError(f"{path.name}:{number} has {len(words)} columns, not {len(expected)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise SimulationError(f"{path.name}:{number} holds a word that is no number") from None
    if len(rows) < 2:
        raise SimulationError(f"{path.name} holds fewer than two time points")

    data = np.array(rows).T
    if not np.isfinite(data).all():
        raise SimulationError(f"{path.name} holds a value that is not finite")
    if (np.diff(data[0]) < 0).any():
        raise SimulationError(f"{path.name}: time runs backwards")
    if data[0, -1] < until * (1 - 1e-9):
        raise SimulationError(f"{path.name} stops at {data[0, -1]:.4g} s, short of {until:.4g} s")
    return Waves(data[0], dict(zip(names, data[1:])))


def window(time, values, start, end):
    inside = (time > start) & (time < end)
    times  = np.concatenate([[start], time[inside], [end]])
    return times, np.interp(times, time, values)


def crossings(time, values, level, rising):
    over = values - level if rising else level - values
    at   = np.flatnonzero((over[:-1] < 0) & (over[1:] >= 0))
    return time[at] + (time[at + 1] - time[at]) * over[at] / (over[at] - over[at + 1])


def one_crossing(time, values, level, rising, name):
    found = crossings(time, values, level, rising)
    if len(found) != 1:
        way = "rising" if rising else "falling"
        raise MeasurementError(f"{name} crosses {level:.4g} V {way} {len(found)} times, not once")
    return float(found[0])


# ------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Edge:
    delay:      float
    transition: float
    rising:     bool


def measure_edge(waves, stimulus, response, vdd, start, end, lower=0.2, middle=0.5, upper=0.8):
    time, source = window(waves.time, waves[stimulus], start, end)
    _, target    = window(waves.time, waves[response], start, end)

    # directions, from the ends of the window
    if abs(source[-1] - source[0]) < 0.5 * vdd:
        raise MeasurementError(f"{stimulus} does not switch between {start:.4g} s and {end:.4g} s")
    if abs(target[-1] - target[0]) < 0.5 * vdd:
        raise MeasurementError(f"{response} does not switch between {start:.4g} s and {end:.4g} s")
    source_rising = bool(source[-1] > source[0])
    rising        = bool(target[-1] > target[0])

    # thresholds
    reference = one_crossing(time, source, middle * vdd, source_rising, stimulus)
    half      = one_crossing(time, target, middle * vdd, rising, response)
    low       = one_crossing(time, target, lower * vdd, rising, response)
    high      = one_crossing(time, target, upper * vdd, rising, response)
    transition = high - low if rising else low - high
    if transition <= 0:
        raise MeasurementError(f"{response} passes its slew thresholds out of order")
    return Edge(half - reference, transition, rising)


def charge(waves, current, start, end):
    time, amperes = window(waves.time, waves[current], start, end)
    standing = amperes[-1]
    return float(np.trapezoid(amperes - standing, time))


def settled(waves, name, at, level, tolerance):
    volts = float(np.interp(at, waves.time, waves[name]))
    if abs(volts - level) > tolerance:
        raise MeasurementError(f"{name} is at {volts:.4g} V at {at:.4g} s, not settled at {level:.4g} V")
