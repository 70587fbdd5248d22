# ------------------------------------------------------------------
# tasks.py    shared deck parts and worker pool of characterisation
# ------------------------------------------------------------------

import queue
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from identicalvoter.models import spice

# Table indices, fixed before any block exists. They span the kit's range and are
# dense at the low end, where the ring and most short nets work.
SLEWS = (0.0186, 0.04, 0.09, 0.22, 0.7, 2.5074)   # ns, 20 % to 80 %
LOADS = (0.001, 0.004, 0.012, 0.035, 0.1, 0.3)    # pF, for a drive of one

# thresholds of the library, as shares of vdd
LOWER  = 0.2
MIDDLE = 0.5
UPPER  = 0.8

SUPPLIES = ("VDD", "VSS")


class CharacterisationError(Exception):
    pass


# ------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------

# model is a verilog.Model, or a verilog.Register for a flip-flop
@dataclass(frozen=True, eq=False)
class Subject:
    name:      str
    model:     object
    netlist:   Path
    ports:     tuple
    area:      float
    footprint: str  = None
    dont_use:  bool = False


# ------------------------------------------------------------------
# Deck parts
# ------------------------------------------------------------------

def node(pin):
    return pin.lower()


def source(pin):
    return f"v{node(pin)}"


def load_name(pin):
    return f"cload_{node(pin)}"


def circuit(subject, corner):
    lines = [f'.include "{subject.netlist}"',
             f"xdut {' '.join(node(port) for port in subject.ports)} {subject.name}",
             f"{source('VDD')} {node('VDD')} 0 {corner.vdd:g}",
             f"{source('VSS')} {node('VSS')} 0 0"]
    lines += [f"{load_name(pin)} {node(pin)} 0 {LOADS[0]:g}p" for pin in subject.model.outputs]
    return lines


def alter_pwl(pin, points):
    return f"alter @{source(pin)}[pwl] = [ " + " ".join(f"{time:.12g} {volts:.9g}" for time, volts in points) + " ]"


def tran(timing):
    return f"tran {timing.longest / 10:.6g} {timing.stop:.12g} 0 {timing.longest:.6g}"


# ------------------------------------------------------------------
# Pool
# ------------------------------------------------------------------

# A run is one analysis, a transient or an operating point. A session is one ngspice
# process, which loads the models once for its runs.
@dataclass(frozen=True)
class Done:
    result:      object
    cpu_seconds: float
    sessions:    int
    runs:        int


# A task of one ngspice session: its deck, the files that the deck writes, and the
# reading of its results.
class OneDeck:
    def execute(self, corner, pdk_root, folder):
        for name in self.outputs():
            (folder / name).unlink(missing_ok=True)
        run = spice.run(self.deck(corner, pdk_root), folder, self.stem)
        return Done(self.read(folder, run.log, corner), run.cpu_seconds, 1, self.analyses)


def perform(task, corner, pdk_root, folders):
    folder = folders.get()
    try:
        return task.execute(corner, pdk_root, folder)
    except (spice.SimulationError, spice.MeasurementError) as error:
        raise CharacterisationError(f"{task.subject.name} at corner {corner.name}, {task.arc}: {error}") from None
    finally:
        folders.put(folder)


def run_tasks(tasks, corner, pdk_root, run_folder, workers):
    folders = queue.Queue()
    for index in range(workers):
        folder = Path(run_folder) / f"worker{index}"
        folder.mkdir(parents=True, exist_ok=True)
        spice.write_spiceinit(folder, pdk_root)
        folders.put(folder)

    # The first failure in task order is reported, and the tasks not started are dropped.
    pool = ThreadPoolExecutor(max_workers=workers)
    try:
        futures = [pool.submit(perform, task, corner, pdk_root, folders) for task in tasks]
        return {task: future.result() for task, future in zip(tasks, futures)}
    finally:
        pool.shutdown(wait=True, cancel_futures=True)


def budget(subjects, tasks, done, corner):
    lines = [f"{'cell':<16}{'corner':<8}{'sessions':>9}{'runs':>7}{'core-min':>10}"]
    total = [0, 0, 0.0]
    for subject in subjects:
        own   = [done[task] for task in tasks if task.subject == subject]
        count = [sum(item.sessions for item in own), sum(item.runs for item in own),
                 sum(item.cpu_seconds for item in own) / 60]
        total = [a + b for a, b in zip(total, count)]
        lines.append(f"{subject.name:<16}{corner.name:<8}{count[0]:>9}{count[1]:>7}{count[2]:>10.2f}")
    lines.append(f"{'total':<16}{corner.name:<8}{total[0]:>9}{total[1]:>7}{total[2]:>10.2f}")
    return lines
