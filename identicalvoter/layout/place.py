# ------------------------------------------------------------------
# place.py    transistor ordering for shared diffusion
# ------------------------------------------------------------------

from dataclasses import dataclass, field, replace
import math

from ortools.sat.python import cp_model

CONFLICT_LIMIT = 200_000
SEED           = 1
WIDTH_WEIGHT   = 1000
SUPPLY_NETS    = ("VDD", "VSS")


class PlacementError(Exception):
    pass


@dataclass(frozen=True)
class Placed:
    device:  object
    column:  int
    flipped: bool

    @property
    def left(self):
        return self.device.drain if self.flipped else self.device.source

    @property
    def right(self):
        return self.device.source if self.flipped else self.device.drain


@dataclass
class Placement:
    cell:    str
    columns: int
    nmos:    dict = field(default_factory=dict)
    pmos:    dict = field(default_factory=dict)
    status:  str  = ""
    order:   dict = field(default_factory=dict)

    def row(self, pmos):
        return self.pmos if pmos else self.nmos

    def gate_net(self, column):
        nets = {placed.device.gate for placed in (self.nmos.get(column), self.pmos.get(column)) if placed}
        return nets.pop() if len(nets) == 1 else None

    def slot_net(self, slot, pmos):
        row   = self.row(pmos)
        left  = row.get(slot - 1)
        right = row.get(slot)
        if left is not None:
            return left.right
        if right is not None:
            return right.left
        return None

    def slot_width(self, slot, pmos):
        row    = self.row(pmos)
        widths = [placed.device.w for placed in (row.get(slot - 1), row.get(slot)) if placed]
        return min(widths) if widths else None


# ------------------------------------------------------------------
# Folding
# ------------------------------------------------------------------

def fold(devices, max_width_nmos, max_width_pmos, grid):
    folded = []
    for device in devices:
        limit   = max_width_pmos if device.is_pmos else max_width_nmos
        fingers = max(1, math.ceil(round(device.w * device.m / limit, 6)))
        if fingers == 1 and device.m == 1:
            folded.append(device)
            continue

        # Finger widths stay on the drawing grid, so their sum may differ from the schematic by a grid step.
        width = round(round(device.w * device.m / fingers / grid) * grid, 6)
        for index in range(fingers):
            folded.append(replace(device, name=f"{device.name}_f{index}", w=width, m=1, ng=1))
    return folded


# ------------------------------------------------------------------
# Solve
# ------------------------------------------------------------------

def place(cell, devices, conflict_limit=CONFLICT_LIMIT, max_columns=None, excluded=()):
    nmos = [device for device in devices if not device.is_pmos]
    pmos = [device for device in devices if device.is_pmos]
    if not nmos and not pmos:
        raise PlacementError(f"{cell}: no devices to place")
    limit = max_columns or len(nmos) + len(pmos)

    model   = cp_model.CpModel()
    column  = {device.name: model.NewIntVar(0, limit - 1, f"column_{device.name}") for device in devices}
    flipped = {device.name: model.NewBoolVar(f"flipped_{device.name}") for device in devices}

    # one device a column in each row
    for row in (nmos, pmos):
        if len(row) > 1:
            model.AddAllDifferent([column[device.name] for device in row])

    # shared gate lines only
    for first in nmos:
        for second in pmos:
            if first.gate != second.gate:
                model.Add(column[first.name] != column[second.name])

    # neighbours share diffusion
    for row in (nmos, pmos):
        for first in row:
            for second in row:
                if first is second:
                    continue
                adjacent = model.NewBoolVar(f"adjacent_{first.name}_{second.name}")
                model.Add(column[second.name] == column[first.name] + 1).OnlyEnforceIf(adjacent)
                model.Add(column[second.name] != column[first.name] + 1).OnlyEnforceIf(adjacent.Not())
                for first_flip in (False, True):
                    for second_flip in (False, True):
                        right = first.source if first_flip else first.drain
                        left  = second.drain if second_flip else second.source
                        if right == left:
                            continue
                        clause = [adjacent.Not()]
                        clause.append(flipped[first.name].Not() if first_flip else flipped[first.name])
                        clause.append(flipped[second.name].Not() if second_flip else flipped[second.name])
                        model.AddBoolOr(clause)

    # orders already tried
    for order in excluded:
        differs = []
        for device in devices:
            other = model.NewBoolVar(f"moved_{device.name}_{len(differs)}")
            model.Add(column[device.name] != order[device.name]).OnlyEnforceIf(other)
            model.Add(column[device.name] == order[device.name]).OnlyEnforceIf(other.Not())
            differs.append(other)
        model.AddBoolOr(differs)

    # width
    width = model.NewIntVar(1, limit, "width")
    for device in devices:
        model.Add(width >= column[device.name] + 1)

    # wire length estimate in half columns
    terminals = {}
    for device in devices:
        position = column[device.name]
        flip     = flipped[device.name]
        terminals.setdefault(device.gate, []).append(2 * position + 1)
        terminals.setdefault(device.source, []).append(2 * position + 2 * flip)
        terminals.setdefault(device.drain, []).append(2 * position + 2 - 2 * flip)
    spans = []
    for net, points in sorted(terminals.items()):
        if net in SUPPLY_NETS or len(points) < 2:
            continue
        low  = model.NewIntVar(0, 2 * limit, f"low_{net}")
        high = model.NewIntVar(0, 2 * limit, f"high_{net}")
        model.AddMinEquality(low, points)
        model.AddMaxEquality(high, points)
        spans.append(high - low)
    model.Minimize(WIDTH_WEIGHT * width + sum(spans))

    # solve
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = SEED
    solver.parameters.max_number_of_conflicts = conflict_limit
    status = solver.Solve(model)

    # A stopped search is a failure of the cell, never a reason to draw a fallback layout.
    if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        raise PlacementError(f"{cell}: placement {solver.StatusName(status)} after {conflict_limit} conflicts")

    placement = Placement(cell=cell, columns=solver.Value(width), status=solver.StatusName(status))
    placement.order = {device.name: solver.Value(column[device.name]) for device in devices}
    for device in devices:
        placed = Placed(device, solver.Value(column[device.name]), bool(solver.Value(flipped[device.name])))
        placement.row(device.is_pmos)[placed.column] = placed
    return placement
