# ------------------------------------------------------------------
# build.py    one cell from schematic to GDS and LEF
# ------------------------------------------------------------------

import argparse
import importlib.util
import sys
from pathlib import Path

from identicalvoter.layout import netlist, route, template
from identicalvoter.layout.draw import draw, write_gds
from identicalvoter.layout.floorplan import make_floorplan, make_problem
from identicalvoter.layout.grid import build_grid
from identicalvoter.layout.lef import write_lef
from identicalvoter.layout.place import PlacementError, fold, place
from identicalvoter.layout.rules import Rules

# Each order that CP-SAT proposes is routed in turn, best first; the count bounds the search.
PLACEMENT_CANDIDATES = 40


class BuildError(Exception):
    pass


def load_recipe(path):
    spec = importlib.util.spec_from_file_location(path.stem.replace(".", "_"), path)
    if spec is None or not path.exists():
        raise BuildError(f"no recipe {path}")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    if not isinstance(getattr(module, "DIRECTIONS", None), dict):
        raise BuildError(f"{path}: recipe has no DIRECTIONS table")
    return module


# ------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------

def generate(cell, cells_folder, rules, candidates=PLACEMENT_CANDIDATES, rlimit=route.RLIMIT):
    schematic = netlist.read(cells_folder / f"{cell}.spice", cell)
    recipe    = load_recipe(cells_folder / f"{cell}.py")
    signal    = [port for port in schematic.ports if port not in route.SUPPLIES]
    if sorted(signal) != sorted(recipe.DIRECTIONS):
        raise BuildError(f"{cell}: recipe directions {sorted(recipe.DIRECTIONS)} differ from ports {sorted(signal)}")

    grid    = build_grid(rules)
    devices = fold(schematic.devices, grid.nmos_top_max - grid.nmos_bottom, grid.pmos_top_max - grid.pmos_bottom,
                   rules["grid"])

    # placements in turn until one routes
    tried    = []
    failures = []
    for candidate in range(candidates):
        try:
            placement = place(cell, devices, max_columns=getattr(recipe, "MAX_COLUMNS", None), excluded=tried)
        except PlacementError as error:
            failures.append(str(error))
            break
        tried.append(placement.order)
        plan    = make_floorplan(cell, grid, placement, schematic.ports)
        problem = make_problem(plan)
        try:
            routing, attempts = route.route(problem, rlimit=rlimit)
        except route.RoutingError as error:
            failures.append(f"order {candidate}: {error}")
            continue
        return plan, routing, recipe, candidate, attempts
    raise BuildError(f"{cell}: no placement of {len(tried)} routed; last: {failures[-1] if failures else 'none'}")


def report(cell, plan, routing, candidate, attempts):
    rows = [
        f"cell        {cell}",
        f"width       {plan.width:.2f} um ({round(plan.width / template.SITE_WIDTH)} sites)",
        f"area        {plan.width * template.HEIGHT:.4f} um2",
        f"placement   order {candidate + 1} of at most {PLACEMENT_CANDIDATES}, {plan.placement.columns} device columns, "
        f"CP-SAT {plan.placement.status}",
        f"routed by   {routing.solve}, rlimit {routing.rlimit}, cost {routing.cost}",
    ]
    rows += [f"not routed  {attempt}" for attempt in attempts]
    return "\n".join(rows) + "\n"


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="identicalvoter.layout.build")
    # One cell a process: z3 keeps global state between solves, so a cell routed after
    # another in the same process may take a different path to its answer.
    parser.add_argument("cell")
    parser.add_argument("--build", default="build")
    parser.add_argument("--cells-folder", default="cells")
    arguments = parser.parse_args(argv)

    build = Path(arguments.build)
    rules = Rules.load()
    for cell in [arguments.cell]:
        outputs = {"gds": build / "gds" / f"{cell}.gds", "lef": build / "lef" / f"{cell}.lef",
                   "report": build / "reports" / f"{cell}.txt"}

        # a failed cell leaves no stale view behind
        for path in outputs.values():
            path.unlink(missing_ok=True)
        try:
            plan, routing, recipe, candidate, attempts = generate(cell, Path(arguments.cells_folder), rules)
        except (BuildError, netlist.NetlistError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1

        drawing = draw(plan, routing, rules)
        for path in outputs.values():
            path.parent.mkdir(parents=True, exist_ok=True)
        write_gds(drawing, outputs["gds"])
        write_lef(drawing, recipe.DIRECTIONS, outputs["lef"])
        outputs["report"].write_text(report(cell, plan, routing, candidate, attempts))
        print(report(cell, plan, routing, candidate, attempts), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
