# ------------------------------------------------------------------
# build.py    one cell from schematic to GDS and LEF
# ------------------------------------------------------------------

import argparse
import itertools
import sys
import time
from pathlib import Path

from identicalvoter.layout import netlist, route, slices, spacing, template
from identicalvoter.layout.draw import draw, write_gds
from identicalvoter.layout.floorplan import make_floorplan, make_problem
from identicalvoter.layout.grid import build_grid
from identicalvoter.layout.lef import write_lef
from identicalvoter.layout.place import CONFLICT_LIMIT, Capacity, PlacementError, fold, learn, place
from identicalvoter.layout.recipe import RecipeError, load_recipe
from identicalvoter.layout.rules import Rules
from identicalvoter.layout.slices import SliceError

# Each order that CP-SAT proposes is routed in turn, best first; the count bounds the search.
PLACEMENT_CANDIDATES = 40


class BuildError(Exception):
    pass


# ------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------

def generate(cell, schematic, recipe, rules, candidates=PLACEMENT_CANDIDATES, rlimit=route.RLIMIT):
    settings = {name: getattr(recipe, name) for name in SETTINGS if hasattr(recipe, name)}
    return solve(cell, schematic.devices, schematic.ports, settings, rules, candidates=candidates, rlimit=rlimit)


# Generator settings that a recipe may give for a cell, or for each slice of a flip-flop.
SETTINGS = ("MAX_COLUMNS", "CONFLICT_LIMIT", "LINEARIZATION_LEVEL", "METAL2_BAND", "SPLIT_GATE_LINES", "EDGES",
            "SOLVES")


# The solves of the routing sequence that a recipe names, in the sequence's order.
def solve_sequence(name, settings):
    names = settings.get("SOLVES")
    if names is None:
        return route.SOLVES
    known   = [solve for solve, _ in route.SOLVES]
    unknown = sorted(set(names) - set(known))
    if unknown or not names:
        raise BuildError(f"{name}: SOLVES {' '.join(names)} must name solves of {' '.join(known)}")
    return tuple(solve for solve in route.SOLVES if solve[0] in names)


def solve(name, schematic_devices, ports, settings, rules, pins=None, taps=None, tap_apart=(),
          tap_order=(), tap_groups=(), candidates=PLACEMENT_CANDIDATES, rlimit=route.RLIMIT):
    grid     = build_grid(rules)
    sequence = solve_sequence(name, settings)
    devices  = fold(schematic_devices, grid.nmos_top_max - grid.nmos_bottom, grid.pmos_top_max - grid.pmos_bottom,
                    rules["grid"])
    split_widths = grid.split_widths if settings.get("SPLIT_GATE_LINES", True) else None

    # devices whose own active holds no contact row
    narrow = {device.name for device in devices if not grid.holds_contact(device.is_pmos, device.w)}
    band   = settings.get("METAL2_BAND", False)
    signal = [port for port in ports if port not in route.SUPPLIES]
    capacity = tracks(grid, devices, settings.get("MAX_COLUMNS"), band, signal, signal if pins is None else pins,
                      taps)

    # placements in turn until one routes
    tried    = []
    learnt   = []
    failures = []
    solves   = []
    for candidate in range(candidates):
        start = time.process_time()
        try:
            placement = place(name, devices, max_columns=settings.get("MAX_COLUMNS"), excluded=tried,
                              split_widths=split_widths,
                              conflict_limit=settings.get("CONFLICT_LIMIT", CONFLICT_LIMIT),
                              linearization=settings.get("LINEARIZATION_LEVEL"), narrow=narrow,
                              edges=settings.get("EDGES", ()), capacity=capacity, learnt=learnt)
        except PlacementError as error:
            failures.append(str(error))
            break
        solves.append((f"order {candidate + 1} placement", time.process_time() - start))
        tried.append(placement.order)

        plan    = make_floorplan(name, grid, placement, ports)
        problem = make_problem(plan, band=settings.get("METAL2_BAND", False), pins=pins, taps=taps,
                               tap_apart=tap_apart, tap_order=tap_order, tap_groups=tap_groups)
        start   = time.process_time()
        try:
            routing, attempts = route.route(problem, solves=sequence, rlimit=rlimit)
        except route.RoutingError as error:
            solves.append((f"order {candidate + 1} routing, failed", time.process_time() - start))
            failures.append(f"order {candidate}: {error}")
            if error.core is not None:
                learnt.append(learn(placement, problem, error.core))
            continue
        solves.append((f"order {candidate + 1} routing", time.process_time() - start))
        return plan, routing, candidate, attempts, solves, learnt
    raise BuildError(f"{name}: no placement of {len(tried)} routed; last: {failures[-1] if failures else 'none'}")


# ------------------------------------------------------------------
# Capacity
# ------------------------------------------------------------------

# Tracks of the last solve of the sequence. Its Metal2 holds a passing net only where
# the band is open, on every second row, since Metal2 of two nets keeps a row apart.
# A tap's Via1 landing keeps both rows beside it clear, or one where it may stand on
# the row next to a rail and lie flat. Its pad keeps other Metal2 a row away, so a pad
# that may only lie on an odd row takes the Metal2 tracks on both sides of it.
def tracks(grid, devices, max_columns, band, ports, pins, taps):
    rows    = len(grid.rows)
    top     = rows - 1
    nmos    = grid.rows_within(grid.nmos_bottom, grid.nmos_top_max)
    pmos    = grid.rows_within(grid.pmos_bottom, grid.pmos_top_max)
    if not nmos or not pmos:
        raise BuildError("the device rows hold no contact row")
    strap   = 2
    vss     = min(min(nmos) + 1, strap if max(nmos) >= route.STRAP_ROWS else rows)
    vdd     = min(top - max(pmos) + 1, strap if top - min(pmos) >= route.STRAP_ROWS else rows)
    columns = grid.columns_for(max_columns or len(devices))[1]
    costs   = tuple((net, tuple(tap_costs(count, covers, rows)))
                    for net, (count, covers) in sorted((taps or {}).items()))
    return Capacity(rows=rows, metal2_tracks=(rows + 1) // 2 if band else 0, vss_rows=vss, vdd_rows=vdd,
                    columns=columns, ports=tuple(ports), pins=tuple(pins), taps=costs)


# Rows beside the landing and Metal2 tracks of the pad of each tap of a net. Sets of
# rows that do not meet each take a tap of their own, so each tap is then held to
# its own set. Otherwise every tap may take any row of any set.
def tap_costs(count, covers, rows):
    top      = rows - 1
    disjoint = all(not set(first) & set(second) for first, second in itertools.combinations(covers, 2))
    any_row  = set().union(*covers) if covers else set(range(rows))
    for index in range(count):
        allowed = set(covers[index]) if disjoint and index < len(covers) else any_row
        landing = 1 if allowed & {0, top} else 2
        yield landing, min(pad_tracks(row, rows) for row in allowed)


# Metal2 tracks that a pad on a row takes from other nets, which keep a row away
def pad_tracks(row, rows):
    def fit(count):
        return (count + 1) // 2 if count > 0 else 0
    return (rows + 1) // 2 - fit(row - 1) - fit(rows - row - 2)


# CPU times are printed for the budget of the plan and are never compared or gated.
def report(cell, plan, routing, candidate, attempts, solves, learnt):
    rows = [
        f"cell        {cell}",
        f"width       {plan.width:.2f} um ({round(plan.width / template.SITE_WIDTH)} sites)",
        f"area        {plan.width * template.HEIGHT:.4f} um2",
        f"placement   order {candidate + 1} of at most {PLACEMENT_CANDIDATES}, {plan.placement.columns} device columns, "
        f"{plan.placement.crossing} nets at most across a column, {len(plan.placement.split_columns())} split "
        f"gate columns, CP-SAT {plan.placement.status}",
        f"routed by   {routing.solve}, rlimit {routing.rlimit}, cost {routing.cost}",
        f"first cost  {routing.first}, {routing.improved} of at most {route.IMPROVEMENTS} improvements within rlimit "
        f"{route.IMPROVEMENT_RLIMIT}",
    ]
    rows += [f"not routed  {attempt}" for attempt in attempts]
    rows += [f"learnt      {len(learnt)} conflicts from failed orders"]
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
            drawing, recipe, text, copies = generate_cell(cell, Path(arguments.cells_folder), rules)
        except (BuildError, RecipeError, SliceError, netlist.NetlistError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1

        for path in outputs.values():
            path.parent.mkdir(parents=True, exist_ok=True)
        write_gds(drawing, outputs["gds"])

        # copy spacing, measured from the GDS just written
        if copies:
            try:
                text += spacing.measure(outputs["gds"], cell, copies).report()
            except spacing.SpacingError as error:
                outputs["gds"].unlink()
                print(f"error: {error}", file=sys.stderr)
                return 1
        write_lef(drawing, recipe.DIRECTIONS, outputs["lef"])
        outputs["report"].write_text(text)
        print(text, end="")
    return 0


# A cell whose schematic holds instances is a flip-flop, drawn from slices. The
# storage labels of its copies are returned for the spacing measurement.
def generate_cell(cell, cells_folder, rules):
    schematic, subckts = netlist.read_all(cells_folder / f"{cell}.spice", cell)
    recipe = load_recipe(cells_folder / f"{cell}.py")
    signal = [port for port in schematic.ports if port not in route.SUPPLIES]
    if sorted(signal) != sorted(recipe.DIRECTIONS):
        raise BuildError(f"{cell}: recipe directions {sorted(recipe.DIRECTIONS)} differ from ports {sorted(signal)}")
    if not schematic.instances:
        plan, routing, candidate, attempts, solves, learnt = generate(cell, schematic, recipe, rules)
        text = report(cell, plan, routing, candidate, attempts, solves, learnt)
        return draw(plan, routing, rules), recipe, text, {}
    if schematic.devices:
        raise BuildError(f"{cell}: devices beside instances in the top subckt")
    drawing, band, band_time, pieces, solved = slices.build_slices(cell, schematic, subckts, recipe, rules, solve,
                                                                   SETTINGS, build_grid(rules))
    text   = slices.report(cell, drawing, band, band_time, pieces, solved, PLACEMENT_CANDIDATES)
    copies = spacing.storage_labels(getattr(recipe, "LABELS", {}), schematic, subckts)
    return drawing, recipe, text, copies


if __name__ == "__main__":
    sys.exit(main())
