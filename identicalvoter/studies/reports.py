# ------------------------------------------------------------------
# reports.py    shared parts of the comparisons with the kit
# ------------------------------------------------------------------

import argparse
import multiprocessing
import os
import shlex
import shutil
import subprocess
import sys
import time
from pathlib import Path

from identicalvoter.layout import template
from identicalvoter.models import spice

KIT_LEF = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef")


class CompareError(Exception):
    pass


# ------------------------------------------------------------------
# Corners, netlists and areas
# ------------------------------------------------------------------

def chosen_corners(limits, names):
    corners = spice.read_corners(limits)
    missing = [name for name in names if name not in corners]
    if missing:
        raise CompareError(f"{limits} has no corner {', '.join(missing)}")
    return tuple(corners[name] for name in names)


def pdk_folder(pdk_root):
    return str(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))


def worker_count(workers, jobs):
    return min(workers or len(os.sched_getaffinity(0)), len(jobs))


def subcircuit_ports(path, cell):
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"{path} is missing; run signoff extract for {cell} first")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise CompareError(f"{path} holds no subcircuit {cell}")


def lef_size(path, macro):
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"{path} is missing")
    inside = False
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == ["MACRO", macro]:
            inside = True
        elif inside and words[:2] == ["END", macro]:
            break
        elif inside and len(words) >= 4 and words[0] == "SIZE" and words[2] == "BY":
            return float(words[1]), float(words[3])
    raise CompareError(f"{path} gives no SIZE for {macro}")


# A kit cell's size is read from the kit's LEF and a project cell's from its own.
def cell_area(cell, kit, project_lef, pdk_root):
    path = Path(pdk_root) / KIT_LEF if kit else Path(project_lef) / f"{cell}.lef"
    width, height = lef_size(path, cell)
    if abs(height - template.HEIGHT) > 1e-6:
        raise CompareError(f"{cell} is {height:g} um tall, not one row of {template.HEIGHT:g} um")
    return width * height


# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------

# Each worker process keeps one run folder of its own for all its jobs.
worker_folder = None


def start_worker(folders, pdk_root):
    global worker_folder
    worker_folder = folders.get()
    worker_folder.mkdir(parents=True, exist_ok=True)
    spice.write_spiceinit(worker_folder, pdk_root)


def run_in_folder(call):
    function, job = call
    return function(job, worker_folder)


def run_pool(function, jobs, workers, run_folder, pdk_root):
    shutil.rmtree(run_folder, ignore_errors=True)
    folders = multiprocessing.Queue()
    for number in range(workers):
        folders.put(Path(run_folder) / f"worker_{number}")
    with multiprocessing.Pool(workers, initializer=start_worker, initargs=(folders, pdk_root)) as pool:
        return pool.map(run_in_folder, [(function, job) for job in jobs], chunksize=1)


# ------------------------------------------------------------------
# Report text
# ------------------------------------------------------------------

def commit_name(root, report):
    def git(*arguments):
        try:
            result = subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True)
        except FileNotFoundError:
            raise CompareError("git is not installed") from None
        if result.returncode != 0:
            raise CompareError(f"git {' '.join(arguments)}: {result.stderr.strip()}")
        return result.stdout.strip()

    # The folder of reports is left out, so that writing a report again, or the one that
    # make compare writes before it, does not mark the tree dirty. A report written in
    # the root leaves out only itself, since the root's exclusion would hide every change.
    folder = Path(report).resolve().parent
    left   = report if folder == Path(root).resolve() else folder
    head   = git("rev-parse", "--short", "HEAD")
    dirty  = git("status", "--porcelain", "--", ".", f":(exclude){left}")
    return f"{head} + changes" if dirty else head


def figure(value):
    if abs(value) >= 100:
        return f"{value:.0f}"
    if abs(value) >= 10:
        return f"{value:.1f}"
    if abs(value) >= 1:
        return f"{value:.2f}"
    return f"{value:.3f}"


def corner_table(corners):
    return markdown_table(["corner", "process", "supply", "temperature"],
                          [[corner.name, corner.process, f"{corner.vdd:g} V", f"{corner.temperature:g} C"]
                           for corner in corners])


def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


def write_report(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text)
    partial.replace(path)


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

# compare(workers) returns a comparison with runs, cpu_seconds and workers, and
# render(comparison, command, commit) its report.
def report_command(module, report, compare, render, arguments=None):
    parser = argparse.ArgumentParser(prog=f"python -m {module}")
    parser.add_argument("--report", type=Path, default=report)
    parser.add_argument("--workers", type=int)
    options = parser.parse_args(arguments)

    name    = module.rsplit(".", 1)[-1]
    command = shlex.join(["python", "-m", module, *(sys.argv[1:] if arguments is None else arguments)])
    start   = time.monotonic()
    try:
        commit     = commit_name(Path.cwd(), options.report)
        comparison = compare(workers=options.workers)
    except (CompareError, spice.SimulationError, spice.MeasurementError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    wall = time.monotonic() - start

    write_report(options.report, render(comparison, command, commit))
    print(f"{name}: {comparison.runs} runs, {comparison.cpu_seconds:.1f} core seconds in ngspice, "
          f"{wall:.1f} s wall on {comparison.workers} workers")
    print(f"{name}: wrote {options.report}")
    return 0
