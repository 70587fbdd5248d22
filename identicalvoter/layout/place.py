# ------------------------------------------------------------------
# place.py    transistor ordering for shared diffusion
# ------------------------------------------------------------------

from dataclasses import dataclass, field, replace
import math
import re

from ortools.sat.python import cp_model

from identicalvoter.layout.route import PIN_ROWS, reach

CONFLICT_LIMIT = 200_000
SEED           = 1
SUPPLY_NETS    = ("VDD", "VSS")
FINGER         = re.compile(r"_f\d+$")


class PlacementError(Exception):
    pass


# Tracks that the last solve of the routing sequence offers at a column, and the
# resources that take them there. A supply contact takes its rows down to the rail,
# a pin takes PIN_ROWS rows, and a tap takes the rows beside its Via1 landing and a
# Metal2 track or two at both columns of its pad. Each tap entry is a net and, for
# each of its taps, the rows beside the landing and the Metal2 tracks of the pad.
@dataclass(frozen=True)
class Capacity:
    rows:          int
    metal2_tracks: int
    vss_rows:      int
    vdd_rows:      int
    columns:       int
    ports:         tuple = ()
    pins:          tuple = ()
    taps:          tuple = ()


# A conflict of the last routing solve over some columns: the cell width, the device of
# each row at every device column that touches them (None where the column is empty)
# and the span of every net that reaches them. An order that repeats all of it is
# excluded.
@dataclass(frozen=True)
class Learnt:
    width:   int
    devices: tuple
    spans:   tuple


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
    cell:     str
    columns:  int
    nmos:     dict = field(default_factory=dict)
    pmos:     dict = field(default_factory=dict)
    status:   str  = ""
    order:    dict = field(default_factory=dict)
    crossing: int  = 0

    def row(self, pmos):
        return self.pmos if pmos else self.nmos

    def gate_net(self, column):
        nets = {placed.device.gate for placed in (self.nmos.get(column), self.pmos.get(column)) if placed}
        return nets.pop() if len(nets) == 1 else None

    def split(self, column):
        return column in self.nmos and column in self.pmos and self.gate_net(column) is None

    def split_columns(self):
        return [column for column in range(self.columns) if self.split(column)]

    def slot_net(self, slot, pmos):
        row   = self.row(pmos)
        left  = row.get(slot - 1)
        right = row.get(slot)
        if left is not None:
            return left.right
        if right is not None:
            return right.left
        return None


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
# Split gate lines
# ------------------------------------------------------------------

# A transmission gate's NMOS and PMOS join the same two nets and take complementary
# gates, so they may share a column on two gate lines, each with its own contact.
def is_switch_pair(nmos, pmos, split_widths):
    if split_widths is None or nmos.gate == pmos.gate:
        return False
    if {nmos.drain, nmos.source} != {pmos.drain, pmos.source}:
        return False
    return nmos.w <= split_widths[0] + 1e-9 and pmos.w <= split_widths[1] + 1e-9


# ------------------------------------------------------------------
# Solve
# ------------------------------------------------------------------

def place(cell, devices, conflict_limit=CONFLICT_LIMIT, max_columns=None, excluded=(), split_widths=None,
          linearization=None, narrow=(), edges=(), capacity=None, learnt=(), given=None):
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

    # shared gate lines, or split lines under a switch
    for first in nmos:
        for second in pmos:
            if first.gate != second.gate and not is_switch_pair(first, second, split_widths):
                model.Add(column[first.name] != column[second.name])

    # neighbours share diffusion
    adjacency = {}
    for row in (nmos, pmos):
        for first in row:
            for second in row:
                if first is second:
                    continue
                adjacent = model.NewBoolVar(f"adjacent_{first.name}_{second.name}")
                adjacency[(first.name, second.name)] = adjacent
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

    # A device too narrow to hold a contact of its own shares both of its diffusions
    # with a device that can, so that the contacts stand in the wider active.
    for row in (nmos, pmos):
        wide = [device for device in row if device.name not in narrow]
        for device in row:
            if device.name not in narrow:
                continue
            for pairs in ([(other.name, device.name) for other in wide], [(device.name, other.name) for other in wide]):
                if not pairs:
                    raise PlacementError(f"{cell}: {device.name} is too narrow to hold a contact, and no wider device "
                                         f"of its row can share its diffusion")
                model.AddBoolOr([adjacency[pair] for pair in pairs])

    # Edge groups: the first group holds a device of the first column, the second one
    # of the last, so that a slice shows those devices to its neighbours.
    names = {}
    for device in devices:
        names.setdefault(FINGER.sub("", device.name), []).append(device.name)
    last = []
    for side, group in zip(("first", "last"), edges):
        members = [name for base in group for name in names.get(base, [])]
        if not members:
            raise PlacementError(f"{cell}: edge group {' '.join(group)} names no device")
        choices = []
        for name in members:
            choice = model.NewBoolVar(f"{side}_edge_{name}")
            if side == "first":
                model.Add(column[name] == 0).OnlyEnforceIf(choice)
            else:
                last.append((name, choice))
            choices.append(choice)
        model.AddBoolOr(choices)

    # orders already tried
    for order in excluded:
        differs = []
        for device in devices:
            other = model.NewBoolVar(f"moved_{device.name}_{len(differs)}")
            model.Add(column[device.name] != order[device.name]).OnlyEnforceIf(other)
            model.Add(column[device.name] == order[device.name]).OnlyEnforceIf(other.Not())
            differs.append(other)
        model.AddBoolOr(differs)

    # an order given in full
    for name, (position, flip) in (given or {}).items():
        model.Add(column[name] == position)
        model.Add(flipped[name] == int(flip))

    # width
    width = model.NewIntVar(1, limit, "width")
    for device in devices:
        model.Add(width >= column[device.name] + 1)
    for name, choice in last:
        model.Add(column[name] + 1 == width).OnlyEnforceIf(choice)

    # wire length estimate in half columns
    terminals = {}
    for device in devices:
        position = column[device.name]
        flip     = flipped[device.name]
        terminals.setdefault(device.gate, []).append(2 * position + 1)
        terminals.setdefault(device.source, []).append(2 * position + 2 * flip)
        terminals.setdefault(device.drain, []).append(2 * position + 2 - 2 * flip)
    spans  = []
    bounds = {}
    for net, points in sorted(terminals.items()):
        if net in SUPPLY_NETS or len(points) < 2:
            continue
        low  = model.NewIntVar(0, 2 * limit, f"low_{net}")
        high = model.NewIntVar(0, 2 * limit, f"high_{net}")
        model.AddMinEquality(low, points)
        model.AddMaxEquality(high, points)
        spans.append(high - low)
        bounds[net] = (low, high)

    if capacity is not None:
        add_capacity(model, capacity, devices, column, flipped, terminals, bounds, limit)
    for index, conflict in enumerate(learnt):
        add_learnt(model, conflict, index, nmos, pmos, column, flipped, width, bounds)

    # routability: the most nets that pass any half column
    crossing = model.NewIntVar(0, len(bounds), "crossing")
    for position in range(1, 2 * limit):
        passing = []
        for net, (low, high) in bounds.items():
            before = model.NewBoolVar(f"before_{net}_{position}")
            after  = model.NewBoolVar(f"after_{net}_{position}")
            passes = model.NewBoolVar(f"passes_{net}_{position}")
            model.Add(low < position).OnlyEnforceIf(before)
            model.Add(low >= position).OnlyEnforceIf(before.Not())
            model.Add(high > position).OnlyEnforceIf(after)
            model.Add(high <= position).OnlyEnforceIf(after.Not())
            model.AddBoolOr([before.Not(), after.Not(), passes])
            passing.append(passes)
        model.Add(crossing >= sum(passing))

    # Width first, the crossing count second and wire length third: each weight
    # exceeds the largest value that every term after it can take.
    length_weight   = 1
    crossing_weight = length_weight * (2 * limit * len(bounds) + 1)
    width_weight    = crossing_weight * (len(bounds) + 1)
    model.Minimize(width_weight * width + crossing_weight * crossing + length_weight * sum(spans))

    # solve
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = SEED
    solver.parameters.max_number_of_conflicts = conflict_limit
    if linearization is not None:
        solver.parameters.linearization_level = linearization
    status = solver.Solve(model)

    # A stopped search is a failure of the cell, never a reason to draw a fallback layout.
    if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        raise PlacementError(f"{cell}: placement {solver.StatusName(status)} after {conflict_limit} conflicts")

    placement = Placement(cell=cell, columns=solver.Value(width), status=solver.StatusName(status),
                          crossing=solver.Value(crossing))
    placement.order = {device.name: solver.Value(column[device.name]) for device in devices}
    for device in devices:
        placed = Placed(device, solver.Value(column[device.name]), bool(solver.Value(flipped[device.name])))
        placement.row(device.is_pmos)[placed.column] = placed
    return placement


# ------------------------------------------------------------------
# Capacity
# ------------------------------------------------------------------

# Every net that reaches a column holds one of its tracks, on Metal1 or, where the
# band is open, on Metal2. A net with a pin reaches from its terminals to the pin, and
# a tap stands on its net's Metal1 within that reach. Supplies, pins and taps hold
# more. Each term counts what any routing must use, so the test never excludes an
# order that routes.
def add_capacity(model, capacity, devices, column, flipped, terminals, bounds, limit):
    positions = range(max(2 * limit + 1, capacity.columns))
    last      = len(positions) - 1
    demand    = {position: [] for position in positions}
    features  = {}
    tracked   = {}

    def indicators(name):
        return [model.NewBoolVar(f"{name}_{position}") for position in positions]

    # Rows that a pin or a tap landing holds past its net's own track. Those of one net
    # may overlap in a column, so only the greatest is counted there.
    def hold(net, rows, at):
        features.setdefault(net, []).append((rows, at))

    # pins, each with the columns its net reaches
    reaches = {}
    for net in capacity.pins:
        points = terminals.get(net)
        if not points:
            raise PlacementError(f"the pin {net} reaches no device")
        at  = indicators(f"pin_{net}")
        pin = model.NewIntVar(0, last, f"pin_column_{net}")
        model.AddElement(pin, at, 1)
        low  = model.NewIntVar(0, last, f"reach_low_{net}")
        high = model.NewIntVar(0, last, f"reach_high_{net}")
        model.AddMinEquality(low, [pin, *points])
        model.AddMaxEquality(high, [pin, *points])
        reaches[net] = (low, high)
        hold(net, PIN_ROWS - 1, at)

    # nets across a column, or at their one terminal
    for net, points in sorted(terminals.items()):
        if net in SUPPLY_NETS or (len(points) < 2 and net not in capacity.ports):
            continue
        if net in reaches or net in bounds:
            low, high = reaches.get(net, bounds.get(net))
            for position in positions:
                reached = model.NewBoolVar(f"reached_{net}_{position}")
                left    = model.NewBoolVar(f"from_{net}_{position}")
                right   = model.NewBoolVar(f"to_{net}_{position}")
                model.Add(low >= position + 1).OnlyEnforceIf(left.Not())
                model.Add(high <= position - 1).OnlyEnforceIf(right.Not())
                model.AddBoolOr([left.Not(), right.Not(), reached])
                demand[position].append(reached)
                tracked[(net, position)] = reached
            continue
        present = indicators(f"at_{net}")
        model.AddElement(points[0], present, 1)
        for position in positions:
            demand[position].append(present[position])
            tracked[(net, position)] = present[position]

    # supply contacts, NMOS to VSS and PMOS to VDD
    for supply, pmos, rows in (("VSS", False, capacity.vss_rows), ("VDD", True, capacity.vdd_rows)):
        present = indicators(f"contact_{supply}")
        for device in devices:
            if device.is_pmos != pmos:
                continue
            position = column[device.name]
            flip     = flipped[device.name]
            if device.source == supply:
                model.AddElement(2 * position + 2 * flip, present, 1)
            if device.drain == supply:
                model.AddElement(2 * position + 2 - 2 * flip, present, 1)
        for position in positions:
            demand[position].append(rows * present[position])

    # Taps. A tap's Via1 landing keeps rows beside it clear of other nets, and its
    # Metal2 pad covers its own column and one beside it. A pad keeps other Metal2 a
    # row away, so on a row between two Metal2 tracks it takes both. The pads of one
    # net are counted once in a column where they meet, at the greatest cost, and
    # they may hold the net's own track there, since its band trunk may run on them.
    tracks = capacity.rows
    if capacity.metal2_tracks:
        tracks += capacity.metal2_tracks
        for net, costs in capacity.taps:
            if net not in terminals:
                raise PlacementError(f"the tap {net} reaches no device")
            low, high = reaches.get(net) or bounds.get(net) or (terminals[net][0], terminals[net][0])
            most = max((pad for _, pad in costs), default=0)
            pads = [model.NewIntVar(0, most, f"pad_{net}_{position}") for position in positions]
            for index, (landing, pad) in enumerate(costs):
                tap  = model.NewIntVar(0, last, f"tap_column_{net}_{index}")
                side = model.NewIntVar(0, last, f"pad_column_{net}_{index}")
                model.Add(tap >= low)
                model.Add(tap <= high)
                model.AddAbsEquality(1, side - tap)
                at     = indicators(f"tap_{net}_{index}")
                beside = indicators(f"pad_{net}_{index}")
                model.AddElement(tap, at, 1)
                model.AddElement(side, beside, 1)
                for position in positions:
                    model.Add(pads[position] >= pad).OnlyEnforceIf(at[position])
                    model.Add(pads[position] >= pad).OnlyEnforceIf(beside[position])
                hold(net, landing, at)
            for position in positions:
                demand[position].append(pads[position])
                if (net, position) in tracked:
                    held = model.NewBoolVar(f"pad_holds_{net}_{position}")
                    model.Add(pads[position] >= 1).OnlyEnforceIf(held)
                    model.AddImplication(held, tracked[(net, position)])
                    demand[position].append(-held)

    # the rows held past each net's track
    for net, held in sorted(features.items()):
        if len(held) == 1:
            rows, at = held[0]
            for position in positions:
                demand[position].append(rows * at[position])
            continue
        for position in positions:
            greatest = model.NewIntVar(0, max(rows for rows, _ in held), f"held_{net}_{position}")
            for rows, at in held:
                model.Add(greatest >= rows).OnlyEnforceIf(at[position])
            demand[position].append(greatest)

    for position in positions:
        model.Add(sum(demand[position]) <= tracks)


# ------------------------------------------------------------------
# Learnt conflicts
# ------------------------------------------------------------------

def add_learnt(model, conflict, index, nmos, pmos, column, flipped, width, bounds):
    differs = []

    def literal(name):
        return model.NewBoolVar(f"learnt_{index}_{name}_{len(differs)}")

    changed = literal("width")
    model.Add(width != conflict.width).OnlyEnforceIf(changed)
    differs.append(changed)

    rows = {False: nmos, True: pmos}
    for pmos_row, position, held in conflict.devices:
        if held is None:
            for device in rows[pmos_row]:
                there = literal(device.name)
                model.Add(column[device.name] == position).OnlyEnforceIf(there)
                differs.append(there)
            continue
        name, flip = held
        moved = literal(name)
        model.Add(column[name] != position).OnlyEnforceIf(moved)
        differs.append(moved)
        turned = literal(name)
        model.Add(flipped[name] != int(flip)).OnlyEnforceIf(turned)
        differs.append(turned)

    for net, (low, high) in conflict.spans:
        if net not in bounds:
            raise PlacementError(f"a learnt conflict names the net {net}, which has no span in this model")
        for bound, value in zip(bounds[net], (low, high)):
            other = literal(net)
            model.Add(bound != value).OnlyEnforceIf(other)
            differs.append(other)
    model.AddBoolOr(differs)


# The conflict that an unsat core over routing columns stands for in this placement.
# A net of one terminal has no span in the model, so its device is held instead.
def learn(placement, problem, core):
    points  = {}
    holders = {}
    for row in (placement.nmos, placement.pmos):
        for placed in row.values():
            for net in (placed.device.gate, placed.device.source, placed.device.drain):
                points[net] = points.get(net, 0) + 1
                holders[net] = placed
    held = set()
    for net in problem.spans:
        if net not in SUPPLY_NETS and points.get(net, 0) < 2 and set(core) & set(reach(problem, net)):
            held.add(holders[net].column)

    touched = {column // 2 for column in core} | {column // 2 - 1 for column in core if column % 2 == 0} | held
    devices = []
    for position in sorted(touched):
        if 0 <= position < placement.columns:
            for pmos in (False, True):
                placed = placement.row(pmos).get(position)
                devices.append((pmos, position, (placed.device.name, placed.flipped) if placed else None))
    spans = tuple((net, problem.spans[net]) for net in sorted(problem.spans)
                  if net not in SUPPLY_NETS and points.get(net, 0) >= 2 and set(core) & set(reach(problem, net)))
    return Learnt(width=placement.columns, devices=tuple(devices), spans=spans)
