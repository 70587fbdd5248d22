# ------------------------------------------------------------------
# build.py    one cell from schematic to GDS and LEF
# ------------------------------------------------------------------

import argparse
import sys
import time
from pathlib import Path

from identicalvoter.layout import netlist, route, template
from identicalvoter.layout.draw import draw, write_gds
from identicalvoter.layout.floorplan import make_floorplan, make_problem
from identicalvoter.layout.grid import build_grid
from identicalvoter.layout.lef import write_lef
from identicalvoter.layout.place import CONFLICT_LIMIT, PlacementError, fold, place
from identicalvoter.layout.recipe import RecipeError, load_recipe
from identicalvoter.layout.rules import Rules

# Each order that CP-SAT proposes is routed in turn, best first; the count bounds the search.
PLACEMENT_CANDIDATES = 40


class BuildError(Exception):
    pass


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

    # devices whose own active holds no contact row
    narrow = {device.name for device in devices if not grid.holds_contact(device.is_pmos, device.w)}

    # placements in turn until one routes
    tried    = []
    failures = []
    solves   = []
    for candidate in range(candidates):
        start = time.process_time()
        try:
            placement = place(cell, devices, max_columns=getattr(recipe, "MAX_COLUMNS", None), excluded=tried,
                              split_widths=grid.split_widths,
                              conflict_limit=getattr(recipe, "CONFLICT_LIMIT", CONFLICT_LIMIT),
                              linearization=getattr(recipe, "LINEARIZATION_LEVEL", None), narrow=narrow)
        except PlacementError as error:
            failures.append(str(error))
            break
        solves.append((f"order {candidate + 1} placement", time.process_time() - start))
        tried.append(placement.order)
        plan    = make_floorplan(cell, grid, placement, schematic.ports)
        problem = make_problem(plan, band=getattr(recipe, "METAL2_BAND", False))
        start   = time.process_time()
        try:
            routing, attempts = route.route(problem, rlimit=rlimit)
        except route.RoutingError as error:
            solves.append((f"order {candidate + 1} routing, failed", time.process_time() - start))
            failures.append(f"order {candidate}: {error}")
            continue
        solves.append((f"order {candidate + 1} routing", time.process_time() - start))
        return plan, routing, recipe, candidate, attempts, solves
    raise BuildError(f"{cell}: no placement of {len(tried)} routed; last: {failures[-1] if failures else 'none'}")


# CPU times are printed for the budget of the plan and are never compared or gated.
def report(cell, plan, routing, candidate, attempts, solves):
    rows = [
        f"cell        {cell}",
        f"width       {plan.width:.2f} um ({round(plan.width / template.SITE_WIDTH)} sites)",
        f"area        {plan.width * template.HEIGHT:.4f} um2",
        f"placement   order {candidate + 1} of at most {PLACEMENT_CANDIDATES}, {plan.placement.columns} device columns, "
        f"{plan.placement.crossing} nets at most across a column, {len(plan.placement.split_columns())} split "
        f"gate columns, CP-SAT {plan.placement.status}",
        f"routed by   {routing.solve}, rlimit {routing.rlimit}, cost {routing.cost}",
    ]
    rows += [f"not routed  {attempt}" for attempt in attempts]
    rows += [f"cpu time    {name:<32} {seconds:7.1f} s" for name, seconds in solves]
    rows += [f"cpu time    {'all solves':<32} {sum(seconds for _, seconds in solves):7.1f} s"]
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
            plan, routing, recipe, candidate, attempts, solves = generate(cell, Path(arguments.cells_folder), rules)
        except (BuildError, RecipeError, netlist.NetlistError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1

        drawing = draw(plan, routing, rules)
        for path in outputs.values():
            path.parent.mkdir(parents=True, exist_ok=True)
        write_gds(drawing, outputs["gds"])
        write_lef(drawing, recipe.DIRECTIONS, outputs["lef"])
        text = report(cell, plan, routing, candidate, attempts, solves)
        outputs["report"].write_text(text)
        print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
