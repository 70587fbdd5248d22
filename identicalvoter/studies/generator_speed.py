# ------------------------------------------------------------------
# generator_speed.py    generator of the tree against a baseline commit
# ------------------------------------------------------------------

import argparse
import os
import re
import shlex
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from identicalvoter.studies.reports import CompareError, commit_name, markdown_table, write_report

CELLS    = ("idv_dfftmr_1", "idv_mai3_1", "idv_maj3_1", "idv_tfilt_s_1")

# CPU time of all solves that each cell is to keep within, in seconds
TARGETS  = {"idv_dfftmr_1": 120, "idv_mai3_1": 20, "idv_maj3_1": 20, "idv_tfilt_s_1": 40}
BASELINE = "b028d98"
FOLDER   = Path("build/bench_generate")
REPORT   = Path("doc/reports/generator_speed.md")
MODULE   = "identicalvoter.studies.generator_speed"

ORDER = re.compile(r"^cpu time\s+(?:slice \d+ )?order \d+ placement\s", re.MULTILINE)
COST  = re.compile(r"\bcost (\d+)\b")
SOLVES = re.compile(r"^cpu time\s+all solves\s+(\S+) s\s*$", re.MULTILINE)
WIDTH  = re.compile(r"^width\s+(\S+) um", re.MULTILINE)
FIRST  = re.compile(r"^first cost\s+(\d+)\b", re.MULTILINE)


# ------------------------------------------------------------------
# Build reports
# ------------------------------------------------------------------

# orders: placement orders tried over all slices. costs: the routing cost of the cell
# or the sum over its slices, first where the report gives it, and final.
@dataclass(frozen=True)
class Build:
    cell:       str
    width:      float
    orders:     int
    seconds:    float
    first_cost: int
    final_cost: int


def number(pattern, text, what, kind=float):
    found = pattern.findall(text)
    if len(found) != 1:
        raise CompareError(f"the build report gives {len(found)} values of {what}, not one")
    try:
        return kind(found[0])
    except ValueError:
        raise CompareError(f"the build report gives {what} as {found[0]!r}") from None


def read_report(path, cell):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CompareError(f"{cell}: the build report cannot be read: {error}") from None
    routed = [line for line in text.splitlines() if line.startswith(("routed by", "slice "))]
    costs  = [int(cost) for line in routed for cost in COST.findall(line)]
    orders = len(ORDER.findall(text))
    if not costs or not orders:
        raise CompareError(f"{cell}: the build report gives no routing cost or no placement order")
    first = FIRST.findall(text)
    return Build(cell, number(WIDTH, text, "the width"), orders, number(SOLVES, text, "the CPU time of all solves"),
                 int(first[0]) if len(first) == 1 else None, sum(costs))


# ------------------------------------------------------------------
# Builds
# ------------------------------------------------------------------

def export(commit, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    archive = subprocess.run(["git", "archive", commit], capture_output=True)
    if archive.returncode != 0:
        raise CompareError(f"git archive {commit}: {archive.stderr.decode(errors='replace').strip()}")
    unpack = subprocess.run(["tar", "-x", "-C", str(folder)], input=archive.stdout, capture_output=True)
    if unpack.returncode != 0:
        raise CompareError(f"the tree of {commit} cannot be unpacked: {unpack.stderr.decode(errors='replace').strip()}")
    return folder


# Each build runs in its tree, so that it takes that tree's package, recipes and schematics.
def build(cell, tree, folder):
    tree, folder = Path(tree).resolve(), Path(folder).resolve()
    environment = dict(os.environ, PYTHONPATH=str(tree))
    done = subprocess.run([sys.executable, "-m", "identicalvoter.layout.build", cell, "--build", str(folder)],
                          cwd=tree, env=environment, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (folder / f"{cell}.log").parent.mkdir(parents=True, exist_ok=True)
    (folder / f"{cell}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise CompareError(f"{cell} did not build in {tree}; see {folder / f'{cell}.log'}")
    return read_report(folder / "reports" / f"{cell}.txt", cell)


# The folder is emptied first, so that no report of an earlier run is read.
def run(cells, baseline, folder, workers):
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    trees  = {"tree": Path.cwd(), "baseline": export(baseline, folder / "baseline_tree")}
    jobs   = [(cell, name) for cell in cells for name in trees]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {job: pool.submit(build, job[0], trees[job[1]], folder / job[1]) for job in jobs}
        return {job: future.result() for job, future in futures.items()}


# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------

def cost_text(value):
    return "not reported" if value is None else str(value)


def render(results, cells, baseline, command, commit):
    lines = [
        "# Generator speed against a baseline",
        "",
        "## 1. Design",
        "",
        f"Every cell is built by the generator of this tree and by that of commit {baseline}, each from its own "
        "recipes and schematics, and the figures are taken from the build reports. The orders are the placement "
        "orders tried over all slices of a cell, and the CPU time is that of all its solves. The routing cost is "
        "the cost of the cell or the sum over its slices. A first cost is the cost of the first routing before "
        "improvement, where the build report gives it.",
        "",
        f"This report was written by `{command}` at commit {commit}.",
        "",
        "## 2. Results",
        "",
        f"The figures are listed below, with the ratio of this tree's CPU time to that of {baseline} and the "
        "target of each cell for this tree's CPU time.",
        "",
    ]
    header = ["cell", "width (um)", "orders", "CPU time of solves (s)", "ratio", "target (s)", "met",
              "first cost", "final cost"]
    rows = []
    for cell in cells:
        tree, base = results[cell, "tree"], results[cell, "baseline"]
        if cell not in TARGETS:
            raise CompareError(f"{cell} has no target CPU time")
        rows.append([cell, f"{tree.width:.2f} / {base.width:.2f}", f"{tree.orders} / {base.orders}",
                     f"{tree.seconds:.1f} / {base.seconds:.1f}", f"{tree.seconds / base.seconds:.2f}",
                     str(TARGETS[cell]), "yes" if tree.seconds <= TARGETS[cell] else "no",
                     f"{cost_text(tree.first_cost)} / {cost_text(base.first_cost)}",
                     f"{tree.final_cost} / {base.final_cost}"])
    lines += [f"Each pair of figures is this tree's and then {baseline}'s.", ""]
    lines += markdown_table(header, rows)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python -m {MODULE}")
    parser.add_argument("--baseline", default=BASELINE)
    parser.add_argument("--report", type=Path, default=REPORT)
    parser.add_argument("--cells", nargs="+", default=list(CELLS))
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    arguments = parser.parse_args(argv)
    command = shlex.join(["python", "-m", MODULE, *(sys.argv[1:] if argv is None else argv)])

    try:
        commit  = commit_name(Path.cwd(), arguments.report)
        results = run(arguments.cells, arguments.baseline, FOLDER, arguments.workers)
    except CompareError as error:
        print(f"generator_speed: {error}", file=sys.stderr)
        return 1
    write_report(arguments.report, render(results, arguments.cells, arguments.baseline, command, commit))
    print(f"generator_speed: wrote {arguments.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
