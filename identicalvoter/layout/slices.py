# ------------------------------------------------------------------
# slices.py    flip-flops composed from routed slices
# ------------------------------------------------------------------

from dataclasses import dataclass, field
import itertools
import math
import time
from types import SimpleNamespace

import klayout.db as db
import z3

from identicalvoter.layout import template
from identicalvoter.layout.draw import DBU, Drawing, draw, draw_template
from identicalvoter.layout.route import PIN_ROWS, SUPPLIES

SEED         = 1
BAND_RLIMIT  = 20_000_000
IMPROVEMENTS = 8


class SliceError(Exception):
    pass


@dataclass
class Tap:
    net:   str
    row:   int
    x:     float
    y:     float
    via_x: float
    reach: float = 0.0
    flat:  bool  = False


@dataclass
class Solved:
    subckt:    str
    pins:      tuple
    plan:      object
    routing:   object
    candidate: int
    attempts:  list
    solves:    list
    drawing:   object
    taps:      dict = field(default_factory=dict)
    clashes:   set  = field(default_factory=set)
    learnt:    list = field(default_factory=list)


@dataclass
class Piece:
    instance: str
    subckt:   str
    nets:     dict
    solved:   object
    offset:   float = 0.0
    mirrored: bool  = False

    @property
    def width(self):
        return self.solved.plan.width

    def x(self, local):
        return self.offset + (self.width - local if self.mirrored else local)

    def trans(self):
        shift = round(self.offset / DBU)
        if self.mirrored:
            return db.Trans(db.Trans.M90, db.Vector(shift + round(self.width / DBU), 0))
        return db.Trans(db.Vector(shift, 0))


@dataclass
class Band:
    rows:     dict
    mirrored: dict
    taps:     dict
    length:   float
    status:   str


# ------------------------------------------------------------------
# Taps
# ------------------------------------------------------------------

def box(x1, y1, x2, y2):
    return db.Region(db.Box(round(min(x1, x2) / DBU), round(min(y1, y2) / DBU),
                            round(max(x1, x2) / DBU), round(max(y1, y2) / DBU)))


# The kit's deck measures space with the Euclidean metric, so corners facing across a
# diagonal are measured as the deck does.
def too_close(shape, others, space):
    if not (shape & others).is_empty():
        return True
    return not shape.separation_check(others, round(space / DBU)).is_empty()


def tap_shapes(tap, plan, rules):
    landing = rules["V1_a"] / 2 + rules["V1_c"]
    endcap  = rules["V1_a"] / 2 + rules["V1_c1"]
    via     = rules["V1_a"] / 2
    via2    = rules["Vn_a"] / 2
    half    = rules["Mn_a"] / 2
    pad_end = max(via + rules["V1_c1"], via2 + rules["Vn_c1"],
                  math.ceil(round((rules["Mn_d"] / rules["Mn_a"] - plan.grid.pitch_x) / 2 / rules["grid"], 6))
                  * rules["grid"])
    low, high = sorted((tap.x, tap.via_x))
    reach = max(endcap, tap.reach)
    across, along = (reach, landing) if tap.flat else (landing, reach)
    return {
        "Metal1": box(tap.x - across, tap.y - along, tap.x + across, tap.y + along),
        "Via1":   box(tap.x - via, tap.y - via, tap.x + via, tap.y + via),
        "Metal2": box(low - pad_end, tap.y - half, high + pad_end, tap.y + half),
        "Via2":   box(tap.via_x - via2, tap.y - via2, tap.via_x + via2, tap.y + via2),
    }


def too_small(landing, metal1, rules):
    piece = (metal1 + landing).merged().interacting(landing)
    return piece.area() * DBU * DBU < rules["M1_d"] - 1e-9


# A tap is a Via1 on the net's own Metal1, a Metal2 pad over two columns and a Via2 up
# to the band. It is kept where its shapes keep every space rule to the slice. Where
# the net's Metal1 is a lone contact landing, the via landing runs along the column
# until it holds the Metal1 area, as a strap's does. A landing may also lie flat along
# the row, which keeps its space to a rail.
def find_taps(solved, nets, rules):
    plan, routing, drawing = solved.plan, solved.routing, solved.drawing
    empty  = db.Region()
    metal2 = drawing.shapes.get("Metal2.drawing", empty).merged()
    via1   = drawing.shapes.get("Via1.drawing", empty).merged()
    inside = box(rules["Mn_b"] / 2, -1, plan.width - rules["Mn_b"] / 2, template.HEIGHT + 1)
    spaces = {"Metal1": rules["M1_b"], "Via1": rules["V1_b"], "Metal2": rules["Mn_b"], "Via2": rules["Vn_b"]}
    rails  = {"VSS": box(0, -template.RAIL_WIDTH / 2, plan.width, template.RAIL_WIDTH / 2),
              "VDD": box(0, template.HEIGHT - template.RAIL_WIDTH / 2, plan.width, template.HEIGHT + template.RAIL_WIDTH / 2)}
    landing = rules["V1_a"] / 2 + rules["V1_c"]
    tall    = math.ceil(round(rules["M1_d"] / (4 * landing) / rules["grid"], 6)) * rules["grid"]
    taps    = {}
    for net in nets:
        others = db.Region()
        for other, region in list(drawing.nets.items()) + list(rails.items()):
            if other != net:
                others.insert(region)
        others.merge()
        found = []
        for (column, row), owner in sorted(routing.metal1.items()):
            if owner != net:
                continue
            for side in (1, -1):
                if not 0 <= column + side < plan.columns:
                    continue
                # landing along the column, along it and tall, or flat along the row
                for reach, flat in ((0.0, False), (tall, False), (0.0, True)):
                    tap    = Tap(net=net, row=row, x=plan.x[column], y=plan.y[row], via_x=plan.x[column + side],
                                 reach=reach, flat=flat)
                    shapes = tap_shapes(tap, plan, rules)
                    if too_small(shapes["Metal1"], drawing.nets[net], rules):
                        continue
                    if not (shapes["Metal2"] - inside).is_empty() or not (shapes["Metal1"] - inside).is_empty():
                        continue
                    if too_close(shapes["Metal1"], others, spaces["Metal1"]):
                        continue
                    if too_close(shapes["Via1"], via1, spaces["Via1"]) or too_close(shapes["Metal2"], metal2, spaces["Metal2"]):
                        continue
                    found.append(tap)
                    break
        if not found:
            raise SliceError(f"{solved.subckt}: no tap fits on net {net}")
        taps[net] = found

    # pairs of taps of different nets in one slice that break a space rule
    clashes = set()
    for first, second in itertools.combinations(sorted(taps), 2):
        for one, one_tap in enumerate(taps[first]):
            one_shapes = tap_shapes(one_tap, plan, rules)
            for two, two_tap in enumerate(taps[second]):
                two_shapes = tap_shapes(two_tap, plan, rules)
                if any(too_close(one_shapes[layer], two_shapes[layer], spaces[layer]) for layer in spaces):
                    clashes.add(((first, one), (second, two)))
    return taps, clashes


# ------------------------------------------------------------------
# Band
# ------------------------------------------------------------------

# z3 picks a tap for every band net in every slice, the mirroring of each slice and
# one Metal3 row for each net. Nets on rows closer than the Metal3 pitch keep their
# spans apart, and the Metal3 length is then shortened by a fixed number of solves.
def solve_band(pieces, tapped, rules, rlimit=BAND_RLIMIT, improvements=IMPROVEMENTS):
    solver = z3.Solver()
    solver.set("random_seed", SEED)
    solver.set("rlimit", rlimit)
    end     = round((rules["Vn_a"] / 2 + rules["Vn_c1"]) / DBU)
    space   = round(rules["Mn_b"] / DBU)
    pitch   = rules["Mn_a"] + rules["Mn_b"]
    row_y   = {}

    mirrored = {piece.instance: z3.Bool(f"mirrored_{piece.instance}") for piece in pieces}
    choice   = {}
    row      = {}
    low, high = {}, {}
    ends     = {}
    nets = sorted({net for piece in pieces for net in tapped[piece.instance]})
    for net in nets:
        row[net]  = z3.Int(f"row_{net}")
        low[net]  = z3.Int(f"low_{net}")
        high[net] = z3.Int(f"high_{net}")
    for piece in pieces:
        local = {net: port for port, net in piece.nets.items()}
        for net in sorted(tapped[piece.instance]):
            port  = local[net]
            picks = []
            for index, tap in enumerate(piece.solved.taps[port]):
                pick = z3.Bool(f"tap_{piece.instance}_{net}_{index}")
                picks.append(pick)
                choice[(piece.instance, net, index)] = pick
                row_y[tap.row] = tap.y
                plain   = round((piece.offset + tap.via_x) / DBU)
                flipped = round((piece.offset + piece.width - tap.via_x) / DBU)
                x = z3.If(mirrored[piece.instance], flipped, plain)
                solver.add(z3.Implies(pick, z3.And(row[net] == tap.row, low[net] <= x, high[net] >= x)))
                ends.setdefault(net, []).append((pick, x))
            solver.add(z3.PbEq([(pick, 1) for pick in picks], 1))
        for (first, one), (second, two) in sorted(piece.solved.clashes):
            a = choice.get((piece.instance, piece.nets[first], one))
            b = choice.get((piece.instance, piece.nets[second], two))
            if a is not None and b is not None:
                solver.add(z3.Not(z3.And(a, b)))

    # each span ends at a chosen tap
    for net in nets:
        solver.add(z3.Or(*[z3.And(pick, low[net] == x) for pick, x in ends[net]]))
        solver.add(z3.Or(*[z3.And(pick, high[net] == x) for pick, x in ends[net]]))

    # nets whose Metal3 rows are closer than the pitch keep their spans apart
    for first, second in itertools.combinations(nets, 2):
        close = [z3.And(row[first] == a, row[second] == b) for a in row_y for b in row_y
                 if abs(row_y[a] - row_y[b]) < pitch - 1e-9]
        apart = z3.Or(high[first] + 2 * end + space <= low[second], high[second] + 2 * end + space <= low[first])
        solver.add(z3.Implies(z3.Or(*close), apart))

    length = z3.Sum(*[high[net] - low[net] for net in nets])
    result = solver.check()
    if result != z3.sat:
        return None, "unsat" if result == z3.unsat else solver.reason_unknown()
    best = solver.model()
    for _ in range(improvements):
        bound = best.eval(length, model_completion=True).as_long()
        solver.add(length < bound)
        if solver.check() != z3.sat:
            break
        best = solver.model()

    def value(expression):
        return best.eval(expression, model_completion=True)

    taps = {}
    for (instance, net, index), pick in choice.items():
        if z3.is_true(value(pick)):
            taps[(instance, net)] = index
    band = Band(rows={net: value(row[net]).as_long() for net in nets},
                mirrored={instance: z3.is_true(value(flag)) for instance, flag in mirrored.items()},
                taps=taps, length=value(length).as_long() * DBU, status="sat")
    return band, "sat"


# ------------------------------------------------------------------
# Composition
# ------------------------------------------------------------------

def top_net(piece, net):
    if net in SUPPLIES:
        return net
    return piece.nets.get(net, f"{piece.instance}_{net}")


def inside_point(region):
    best = None
    for polygon in region.each():
        for part in polygon.decompose_trapezoids():
            bounds = part.bbox()
            if best is None or bounds.area() > best.area():
                best = bounds
    if best is None:
        raise SliceError("no Metal1 to hold a label")
    return best.center().x * DBU, best.center().y * DBU


def compose(cell, pieces, band, rules, labels):
    width   = round(sum(piece.width for piece in pieces), 6)
    drawing = Drawing(cell=cell, width=width)
    draw_template(drawing, rules)
    nets = {}
    band_points = {}
    for piece in pieces:
        part  = piece.solved.drawing
        trans = piece.trans()
        for layer, region in part.shapes.items():
            if layer != "Metal1.drawing":
                drawing.shapes.setdefault(layer, db.Region()).insert(region.transformed(trans))
        for net, region in part.nets.items():
            nets.setdefault(top_net(piece, net), db.Region()).insert(region.transformed(trans))
        for net, region in part.pins.items():
            drawing.pins[top_net(piece, net)] = region.transformed(trans)
        for net, layers in part.wires.items():
            for layer, region in layers.items():
                drawing.wires.setdefault(top_net(piece, net), {}).setdefault(layer, db.Region()).insert(
                    region.transformed(trans))
        for net, x, y in part.labels:
            drawing.labels.append((top_net(piece, net), piece.x(x), y))

        # taps of the band nets
        local = {net: port for port, net in piece.nets.items()}
        for (instance, net), index in sorted(band.taps.items()):
            if instance != piece.instance:
                continue
            tap = piece.solved.taps[local[net]][index]
            for layer, region in tap_shapes(tap, piece.solved.plan, rules).items():
                region = region.transformed(trans)
                if layer == "Metal1":
                    nets.setdefault(net, db.Region()).insert(region)
                else:
                    drawing.shapes.setdefault(f"{layer}.drawing", db.Region()).insert(region)
                if layer == "Metal2":
                    drawing.wires.setdefault(net, {}).setdefault(layer, db.Region()).insert(region)
            band_points.setdefault(net, []).append((piece.x(tap.via_x), tap.y))

        # storage labels on the slice's own Metal1 of each node
        for net in labels.get(piece.subckt, ()):
            if net not in part.nets:
                raise SliceError(f"{cell}: {piece.instance} has no Metal1 of storage node {net}")
            x, y = inside_point(part.nets[net].merged())
            drawing.labels.append((top_net(piece, net), piece.x(x), y))

    # band tracks on Metal3
    half = rules["Mn_a"] / 2
    end  = rules["Vn_a"] / 2 + rules["Vn_c1"]
    for net, points in sorted(band_points.items()):
        if len(points) < 2 or len({round(y, 6) for _, y in points}) != 1:
            raise SliceError(f"{cell}: band net {net} has taps {points}")
        y  = points[0][1]
        xs = [x for x, _ in points]
        drawing.wire("Metal3", net, min(xs) - end, y - half, max(xs) + end, y + half)

    # Metal1 of each net, closed as the slices close theirs
    closing = round(rules["M1_b"] / 2 / DBU)
    for net, region in nets.items():
        nets[net] = region.merged().sized(closing).sized(-closing)
        drawing.shapes.setdefault("Metal1.drawing", db.Region()).insert(nets[net])
    drawing.nets = nets
    return drawing


# ------------------------------------------------------------------
# Band nets and slice order
# ------------------------------------------------------------------

PIN_SLICE = "pins"


# A pin of one instance is drawn in that instance's slice. A pin that several instances
# share is drawn in a slice of pins of its own, and all those nets run on the band.
def pin_homes(top):
    homes = {}
    for port in top.ports:
        if port in SUPPLIES:
            continue
        users = [instance.name for instance in top.instances if port in instance.nets]
        homes[port] = users[0] if len(users) == 1 else PIN_SLICE
    return homes


def band_nets(top, homes):
    users = {}
    for instance in top.instances:
        for net in instance.nets:
            if net not in SUPPLIES:
                users.setdefault(net, set()).add(instance.name)
    names  = [instance.name for instance in top.instances]
    tapped = {name: set() for name in names}
    if PIN_SLICE in homes.values():
        tapped[PIN_SLICE] = set()
    for net, owners in users.items():
        if homes.get(net) == PIN_SLICE:
            owners = owners | {PIN_SLICE}
        if len(owners) > 1:
            for name in owners:
                tapped[name].add(net)
    return tapped


# The order with the shortest crossing comes first: the sum over band nets of the
# slices that each net passes. Ties keep the schematic's order.
def orders_by_length(instances, tapped):
    scored = []
    for order in itertools.permutations(instances):
        if order[0] > order[-1]:
            continue
        length = 0
        for net in {net for names in tapped.values() for net in names}:
            places = [index for index, name in enumerate(order) if net in tapped[name]]
            length += places[-1] - places[0]
        scored.append((length, order))
    return [order for _, order in sorted(scored)]


# Two band nets of a slice pass each other there unless one leaves it only to the left
# and the other only to the right. Such a pair may share a row, the left one first.
def slice_pairs(order, tapped, name):
    where = order.index(name)
    sides = {}
    for net in tapped[name]:
        sides[net] = {"left" if index < where else "right" for index, other in enumerate(order)
                      if other != name and net in tapped[other]}
    apart, ordered = [], []
    for first, second in itertools.combinations(sorted(tapped[name]), 2):
        if sides[first] == {"left"} and sides[second] == {"right"}:
            ordered.append((first, second))
        elif sides[first] == {"right"} and sides[second] == {"left"}:
            ordered.append((second, first))
        else:
            apart.append((first, second))
    return apart, ordered


# Pairs of ports over all instances of a subckt, so that they make one slice problem.
# A pair may share a row only where every instance lets it, in the same order.
def port_pairs(order, tapped, pieces, subckt):
    kinds = {}
    for name, piece in pieces.items():
        if piece.subckt != subckt:
            continue
        local = {net: port for port, net in piece.nets.items()}
        apart, ordered = slice_pairs(order, tapped, name)
        for first, second in apart:
            kinds.setdefault(tuple(sorted((local[first], local[second]))), set()).add("apart")
        for first, second in ordered:
            pair = (local[first], local[second])
            kinds.setdefault(tuple(sorted(pair)), set()).add(pair)
    apart, ordered = [], []
    for pair, seen in sorted(kinds.items()):
        if len(seen) == 1 and "apart" not in seen:
            ordered.append(next(iter(seen)))
        else:
            apart.append(pair)
    return tuple(apart), tuple(ordered)


# ------------------------------------------------------------------
# Band rows
# ------------------------------------------------------------------

# z3 gives every band net a row from those its routed slices offer. Nets whose spans
# meet keep a band pitch apart, and taps in one slice take ranks, so that two nets
# may share a row when one ends before the other begins. The nets that one port of a
# subckt meets in its instances take no more rows than the port has taps. The rows
# that a net can take in some solution are returned, with one solution.
def feasible_rows(order, tapped, offered, step, rows, groups=(), rlimit=BAND_RLIMIT):
    solver = z3.Solver()
    solver.set("random_seed", SEED)
    solver.set("rlimit", rlimit)
    nets   = sorted({net for name in order for net in tapped[name]})
    stride = max(len(tapped[name]) for name in order)
    row    = {net: z3.Int(f"row_{net}") for net in nets}
    rank   = {}
    domain = {net: sorted(offered.get(net, set(range(rows)))) for net in nets}
    for name in order:
        names = sorted(tapped[name])
        for net in names:
            rank[(name, net)] = z3.Int(f"rank_{name}_{net}")
            solver.add(rank[(name, net)] >= 0, rank[(name, net)] < stride)
        if len(names) > 1:
            solver.add(z3.Distinct(*[rank[(name, net)] for net in names]))
    for net in nets:
        if not domain[net]:
            raise SliceError(f"the slices offer band net {net} no common row")
        solver.add(z3.Or(*[row[net] == value for value in domain[net]]))
    # the nets of one port of a subckt share the rows of that port's taps
    for index, (members, count) in enumerate(groups):
        shared = [z3.Int(f"group_{index}_{tap}") for tap in range(count)]
        for net in members:
            solver.add(z3.Or(*[row[net] == value for value in shared]))

    spans = {}
    for net in nets:
        places = [(index, name) for index, name in enumerate(order) if net in tapped[name]]
        first, last = places[0], places[-1]
        spans[net] = (first[0] * stride + rank[(first[1], net)], last[0] * stride + rank[(last[1], net)])
    for first, second in itertools.combinations(nets, 2):
        apart = z3.Or(spans[first][1] < spans[second][0], spans[second][1] < spans[first][0])
        solver.add(z3.Or(apart, row[first] - row[second] >= step, row[second] - row[first] >= step))

    def check(*assumptions):
        result = solver.check(*assumptions)
        if result == z3.unknown:
            raise SliceError(f"band rows undecided: {solver.reason_unknown()}")
        return result == z3.sat

    if not check():
        raise SliceError(f"the band nets {' '.join(nets)} find no rows a pitch apart")
    solution = {net: solver.model().eval(row[net], model_completion=True).as_long() for net in nets}
    feasible = {net: {value for value in domain[net] if check(row[net] == value)} for net in nets}
    return feasible, solution


# ------------------------------------------------------------------
# Slice of pins
# ------------------------------------------------------------------

# Each pin stands on a column of its own, four rows tall about its tap row, with the
# tap's pad to its right.
def draw_pins(nets, rows, grid, rules):
    width, columns, origin = grid.columns_for(len(nets))
    x = [round(origin + column * grid.pitch_x, 6) for column in range(columns)]
    plan = SimpleNamespace(width=width, columns=columns, x=x, y=list(grid.rows), grid=grid,
                           placement=SimpleNamespace(columns=len(nets), crossing=0, status="none"))
    half    = rules["M1_a"] / 2
    widen   = math.ceil(round((template.PIN_WIDTH_MIN - rules["M1_a"]) / 2 / rules["grid"], 6)) * rules["grid"]
    drawing = Drawing(cell=PIN_SLICE, width=width)
    metal1  = {}
    taps    = []
    for index, net in enumerate(nets):
        column = 2 * index + 1
        first  = min(max(rows[net] - 1, 0), len(grid.rows) - PIN_ROWS)
        last   = first + PIN_ROWS - 1
        for row in range(first, last + 1):
            metal1[(column, row)] = net
        pin = box(x[column] - half - widen, plan.y[first] - half, x[column] + half + widen, plan.y[last] + half)
        drawing.nets[net] = pin
        drawing.pins[net] = pin
        drawing.shapes.setdefault("Metal1.pin", db.Region()).insert(pin)
        drawing.labels.append((net, x[column], (plan.y[first] + plan.y[last]) / 2))
        taps.append((net, column, rows[net], True))
    routing = SimpleNamespace(metal1=metal1, taps=taps, solve="drawn", cost=0)
    return plan, routing, drawing


# ------------------------------------------------------------------
# Build
# ------------------------------------------------------------------

def build_slices(cell, top, subckts, recipe, rules, solve, settings_names, grid):
    homes     = pin_homes(top)
    tapped    = band_nets(top, homes)
    instances = [instance.name for instance in top.instances]

    def settings_of(subckt):
        settings = dict(getattr(recipe, "SLICES", {}).get(subckt, {}))
        unknown  = sorted(set(settings) - set(settings_names))
        if unknown:
            raise SliceError(f"{cell}: unknown settings {' '.join(unknown)} for {subckt}")
        return settings

    # A port takes one tap, or two on rows a band pitch apart where instances of its
    # subckt join it to different band nets, which may then need different rows.
    joined = {}
    pieces = {}
    for instance in top.instances:
        subckt = subckts[instance.subckt.lower()]
        nets   = dict(zip(subckt.ports, instance.nets))
        for port, net in nets.items():
            if net in tapped[instance.name]:
                joined.setdefault((subckt.name, port), set()).add(net)
        pieces[instance.name] = Piece(instance=instance.name, subckt=subckt.name, nets=nets, solved=None)
    groups = [(sorted(nets), 2) for nets in joined.values() if len(nets) > 1]

    # the first order, by crossing length, whose band nets find rows
    order, reasons = None, []
    for candidate in orders_by_length(list(tapped), tapped):
        try:
            feasible_rows(candidate, tapped, {}, grid.band_step, len(grid.rows), groups)
        except SliceError as error:
            reasons.append(f"{' '.join(candidate)}: {error}")
            continue
        order = candidate
        break
    if order is None:
        raise SliceError(f"{cell}: no slice order fits the band ({'; '.join(reasons)})")

    # Slices in turn, the one of fewest devices first, each distinct problem once. A tap
    # may take only the rows on which its net still fits the band beside the taps of
    # the slices routed before it.
    offered  = {}
    solved   = {}
    sequence = sorted(instances, key=lambda name: (len(subckts[pieces[name].subckt.lower()].devices),
                                                    instances.index(name)))
    for name in sequence:
        piece  = pieces[name]
        subckt = subckts[piece.subckt.lower()]
        pins   = tuple(port for port, net in piece.nets.items() if homes.get(net) == name)
        key    = (subckt.name, pins)
        if key not in solved:
            feasible, _ = feasible_rows(order, tapped, offered, grid.band_step, len(grid.rows), groups)
            taps = {}
            for port, net in sorted(piece.nets.items()):
                if net in tapped[name]:
                    nets = joined[(subckt.name, port)]
                    covers = tuple(sorted({tuple(sorted(feasible[other])) for other in nets}))
                    taps[port] = (1 if len(nets) < 2 else 2, covers)
            local = {net: port for port, net in piece.nets.items()}
            tap_groups = [(tuple(sorted(local[net] for net in members if net in local)), count)
                          for members, count in groups if sum(net in local for net in members) > count]
            apart, ordered = port_pairs(order, tapped, pieces, subckt.name)
            ports = [port for port in subckt.ports if port not in SUPPLIES]
            plan, routing, candidate, attempts, solves, learnt = solve(subckt.name, subckt.devices, ports,
                                                               settings_of(subckt.name), rules, pins=list(pins),
                                                               taps=taps, tap_apart=apart, tap_order=ordered,
                                                               tap_groups=tap_groups)
            result = Solved(subckt=subckt.name, pins=pins, plan=plan, routing=routing, candidate=candidate,
                            attempts=attempts, solves=solves, drawing=draw(plan, routing, rules, row_template=False),
                            learnt=learnt)
            result.taps, result.clashes = find_taps(result, sorted(taps), rules)
            solved[key] = result
        piece.solved = solved[key]
        for port, net in piece.nets.items():
            if net in tapped[name]:
                rows = {tap.row for tap in piece.solved.taps[port]}
                offered[net] = offered[net] & rows if net in offered else rows

    # the slice of shared pins, on rows of one band solution
    if PIN_SLICE in tapped:
        nets = [net for net in top.ports if homes.get(net) == PIN_SLICE]
        _, solution = feasible_rows(order, tapped, offered, grid.band_step, len(grid.rows), groups)
        plan, routing, drawing = draw_pins(nets, {net: solution[net] for net in nets}, grid, rules)
        result = Solved(subckt=PIN_SLICE, pins=tuple(nets), plan=plan, routing=routing, candidate=0, attempts=[],
                        solves=[], drawing=drawing)
        result.taps, result.clashes = find_taps(result, nets, rules)
        solved[PIN_SLICE] = result
        pieces[PIN_SLICE] = Piece(instance=PIN_SLICE, subckt=PIN_SLICE, nets={net: net for net in nets}, solved=result)

    # taps, rows and mirroring for the order
    start  = time.process_time()
    offset = 0.0
    placed = []
    for name in order:
        piece = pieces[name]
        piece.offset = offset
        offset = round(offset + piece.width, 6)
        placed.append(piece)
    band, reason = solve_band(placed, tapped, rules)
    band_time = time.process_time() - start
    if band is None:
        raise SliceError(f"{cell}: the band does not pack in the order {' '.join(order)} ({reason})")
    for piece in placed:
        piece.mirrored = band.mirrored[piece.instance]
    drawing = compose(cell, placed, band, rules, getattr(recipe, "LABELS", {}))
    return drawing, band, band_time, placed, list(solved.values())


def report(cell, drawing, band, band_time, pieces, solved, candidates):
    rows = [
        f"cell        {cell}",
        f"width       {drawing.width:.2f} um ({round(drawing.width / template.SITE_WIDTH)} sites)",
        f"area        {drawing.width * template.HEIGHT:.4f} um2",
        "slices      " + ", ".join(f"{piece.instance} {piece.subckt}{' mirrored' if piece.mirrored else ''} "
                                   f"{piece.width:.2f} um" for piece in pieces),
        f"band        {len(set(band.rows.values()))} Metal3 rows, {band.length:.2f} um of Metal3, z3 {band.status}",
        "band rows   " + ", ".join(f"{net} {row}" for net, row in sorted(band.rows.items())),
    ]
    total = band_time
    for number, result in enumerate(solved, 1):
        plan, routing = result.plan, result.routing
        users = [piece.instance for piece in pieces if piece.solved is result]
        if result.subckt == PIN_SLICE:
            rows += [f"slice {number}     pins {' '.join(result.pins)}, {plan.width:.2f} um, drawn without a solve"]
            continue
        rows += [
            f"slice {number}     {result.subckt} for {' '.join(users)}, {plan.width:.2f} um, order {result.candidate + 1} "
            f"of at most {candidates}, {plan.placement.columns} device columns, {plan.placement.crossing} nets at "
            f"most across a column, CP-SAT {plan.placement.status}, routed by {routing.solve}, cost {routing.cost}",
        ]
        rows += [f"not routed  slice {number} {attempt}" for attempt in result.attempts]
        rows += [f"learnt      slice {number} {len(result.learnt)} conflicts from failed orders"]
    routed = [result.routing for result in solved if result.subckt != PIN_SLICE]
    rows += [f"first cost  {sum(routing.first for routing in routed)}, the sum over the solved slices, "
             f"{sum(routing.improved for routing in routed)} improvements in all"]
    rows += [f"cpu time    {'band':<32} {band_time:7.1f} s"]
    for number, result in enumerate(solved, 1):
        rows += [f"cpu time    slice {number} {name:<24} {seconds:7.1f} s" for name, seconds in result.solves]
        total += sum(seconds for _, seconds in result.solves)
    rows += [f"cpu time    {'all solves':<32} {total:7.1f} s"]
    return "\n".join(rows) + "\n"
