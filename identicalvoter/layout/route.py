# ------------------------------------------------------------------
# route.py    track assignment on Metal1 with Metal2 straps
# ------------------------------------------------------------------

from dataclasses import dataclass, field

import z3

SEED         = 1
RLIMIT       = 50_000_000
IMPROVEMENTS = 8
PIN_ROWS     = 4
STRAP_ROWS   = 3
SUPPLIES     = ("VDD", "VSS")

BAND_COST    = 30
BAND_SPAN    = 2

SOLVES = (
    ("poly_metal1",        False),
    ("poly_metal1_metal2", True),
)


class RoutingError(Exception):
    pass


@dataclass
class Terminal:
    net:    str
    column: int
    rows:   list
    kind:   str


@dataclass
class Problem:
    cell:       str
    columns:    int
    rows:       int
    terminals:  list
    ports:      list
    slack:      int
    steps:      dict = field(default_factory=dict)
    spans:      dict = field(default_factory=dict)
    band:       bool = False
    taps:       dict = field(default_factory=dict)
    tap_rows:   int  = 2
    tap_apart:  list = field(default_factory=list)
    tap_order:  list = field(default_factory=list)
    tap_groups: list = field(default_factory=list)


@dataclass
class Branch:
    net:      str
    column:   int
    access:   int
    trunk:    int
    kind:     str
    strapped: bool
    grown:    bool


@dataclass
class Routing:
    solve:    str
    rlimit:   int
    trunks:   dict
    branches: list
    pins:     dict
    metal1:   dict
    metal2:   dict
    vias:     set
    cost:     int
    banded:   set = field(default_factory=set)
    taps:     list = field(default_factory=list)


# ------------------------------------------------------------------
# Model
# ------------------------------------------------------------------

class Model:

    def __init__(self, problem, straps, seed, rlimit):
        self.problem = problem
        self.straps  = straps
        self.solver  = z3.Solver()
        self.solver.set("random_seed", seed)
        self.solver.set("rlimit", rlimit)
        self.top     = problem.rows - 1

        self.trunk      = {}
        self.access     = []
        self.strapped   = []
        self.grown      = []
        self.pin_column = {}
        self.pin_row    = {}
        self.occupied   = {}
        self.metal2     = {}
        self.banded     = {}
        self.taps       = []
        self.flat       = []

    def add(self, *constraints):
        self.solver.add(*constraints)

    # ------------------------------------------------------------------
    # Variables
    # ------------------------------------------------------------------

    def build(self):
        problem = self.problem
        routed  = list(problem.spans)

        # two trunk rows joined by a jog column, fixed at the rail for supplies
        for net in routed:
            if net in SUPPLIES:
                rail = z3.IntVal(0 if net == "VSS" else self.top)
                self.trunk[net] = (rail, rail, z3.IntVal(0))
                continue
            left, right, jog = z3.Int(f"trunk_left_{net}"), z3.Int(f"trunk_right_{net}"), z3.Int(f"jog_{net}")
            self.add(left >= 0, left <= self.top, right >= 0, right <= self.top)
            self.trunk[net] = (left, right, jog)

            # A banded net runs its trunk on one horizontal Metal2 track, so that it passes
            # over Metal1 straps. Ports keep their trunk on Metal1 beside the pin.
            if net in problem.ports:
                continue
            low, high = problem.spans[net]
            if self.straps and problem.band and high - low >= BAND_SPAN:
                banded = z3.Bool(f"banded_{net}")
                self.add(z3.Implies(banded, left == right))
                self.banded[net] = banded

        # branches
        for index, terminal in enumerate(problem.terminals):
            access = z3.Int(f"access_{index}")
            self.add(z3.Or(*[access == row for row in terminal.rows]))
            self.access.append(access)
            strapped = z3.Bool(f"strapped_{index}") if self.straps else z3.BoolVal(False)
            self.strapped.append(strapped)
            if terminal.net in self.banded:
                self.add(z3.Implies(self.banded[terminal.net], z3.Not(strapped)))
            self.grown.append(z3.Bool(f"grown_{index}"))
            if self.straps:
                target   = self.target(index)
                distance = z3.If(access > target, access - target, target - access)
                self.add(z3.Implies(strapped, distance >= STRAP_ROWS))

        # pins
        for port in problem.ports:
            column = z3.Int(f"pin_column_{port}")
            row    = z3.Int(f"pin_row_{port}")
            self.add(column >= 0, column < problem.columns, row >= 0, row <= problem.rows - PIN_ROWS)
            left, right, jog = self.trunk[port]
            at_pin = z3.If(column <= jog, left, right)
            self.add(at_pin >= row, at_pin <= row + PIN_ROWS - 1)
            self.pin_column[port] = column
            self.pin_row[port]    = row

        # Taps: a Via1 on the net's Metal1 and a Metal2 pad over two columns, where the
        # composer may stand a Via2 up to the Metal3 band. Two taps of one net lie on rows
        # a band pitch apart, so that the net may take either of two band rows, and each
        # set of rows that the net brings holds the row of one of its taps.
        for net, (count, covers) in problem.taps.items():
            rows = []
            for index in range(count):
                column, row = z3.Int(f"tap_column_{net}_{index}"), z3.Int(f"tap_row_{net}_{index}")
                right = z3.Bool(f"tap_right_{net}_{index}")
                self.add(column >= 0, column < problem.columns, row >= 0, row <= self.top)
                self.add(z3.Implies(right, column + 1 < problem.columns), z3.Implies(z3.Not(right), column >= 1))
                if covers:
                    self.add(z3.Or(*[row == value for value in sorted(set().union(*covers))]))
                self.taps.append((net, column, row, right))
                self.flat.append(z3.Bool(f"tap_flat_{net}_{index}"))
                rows.append(row)
            for first, second in zip(rows, rows[1:]):
                self.add(second - first >= problem.tap_rows)
            for cover in covers:
                self.add(z3.Or(*[row == value for row in rows for value in sorted(cover)]))

        # The taps of a group of nets take no more rows than the group's count.
        for index, (members, count) in enumerate(problem.tap_groups):
            shared = [z3.Int(f"group_{index}_{value}") for value in range(count)]
            for tap in self.taps:
                if tap[0] in members:
                    self.add(z3.Or(*[tap[2] == value for value in shared]))

        # Taps of two nets that pass each other in the band stand a band pitch apart. Two
        # nets that leave the slice to opposite sides may instead share a row, with the
        # Via2 of the left one two columns or more left of the other's.
        for pairs, ordered in ((problem.tap_apart, False), (problem.tap_order, True)):
            for first, second in pairs:
                for one in (tap for tap in self.taps if tap[0] == first):
                    for two in (tap for tap in self.taps if tap[0] == second):
                        apart = [one[2] - two[2] >= problem.tap_rows, two[2] - one[2] >= problem.tap_rows]
                        if ordered:
                            apart.append(self.via2_column(one) + 2 <= self.via2_column(two))
                        self.add(z3.Or(*apart))

        # jogs lie within the stretched span
        for net in routed:
            if net in SUPPLIES:
                continue
            low, high = self.stretched(net)
            self.add(self.trunk[net][2] >= low, self.trunk[net][2] <= high)

        self.occupancy()
        self.spacing()

    # ------------------------------------------------------------------
    # Occupancy
    # ------------------------------------------------------------------

    def stretched(self, net):
        low, high = self.problem.spans[net]
        if net not in self.pin_column:
            return z3.IntVal(low), z3.IntVal(high)
        pin = self.pin_column[net]
        return z3.If(pin < low, pin, low), z3.If(pin > high, pin, high)

    def target(self, index):
        terminal = self.problem.terminals[index]
        left, right, jog = self.trunk[terminal.net]
        return z3.If(terminal.column <= jog, left, right)

    @staticmethod
    def between(row, first, second):
        return z3.And(row >= z3.If(first < second, first, second), row <= z3.If(first < second, second, first))

    def metal1_terms(self, net, column, row):
        problem = self.problem
        terms = []

        # trunks and their jog, stretched to reach the pin column
        if net not in SUPPLIES:
            left, right, jog = self.trunk[net]
            low, high = self.stretched(net)
            on_metal1 = z3.Not(self.banded[net]) if net in self.banded else z3.BoolVal(True)
            terms.append(z3.And(on_metal1, left == row, column >= low, column <= jog))
            terms.append(z3.And(on_metal1, right == row, column >= jog, column <= high))
            terms.append(z3.And(on_metal1, column == jog, self.between(row, left, right)))

        # branches
        for index, terminal in enumerate(problem.terminals):
            if terminal.net != net or terminal.column != column:
                continue
            access, strapped = self.access[index], self.strapped[index]
            trunk = self.target(index)
            plain = z3.And(z3.Not(strapped), self.between(row, access, trunk))
            if not self.straps:
                terms.append(plain)
                continue
            terms.append(z3.Or(plain, z3.And(strapped, z3.Or(row == access, row == trunk))))

        # pin
        if net in self.pin_column:
            terms.append(z3.And(self.pin_column[net] == column, row >= self.pin_row[net],
                                row <= self.pin_row[net] + PIN_ROWS - 1))
        return terms

    def occupancy(self):
        problem = self.problem
        for column in range(problem.columns):
            for row in range(problem.rows):
                nets = {}
                for net in problem.spans:
                    terms = self.metal1_terms(net, column, row)
                    if terms:
                        nets[net] = z3.Or(*terms)
                self.occupied[(column, row)] = nets
                if len(nets) > 1:
                    self.add(z3.AtMost(*nets.values(), 1))

                # metal2 straps, band trunks and tap pads
                if self.straps or self.taps:
                    strap = {}
                    for index, terminal in enumerate(problem.terminals):
                        if terminal.column != column or not self.straps:
                            continue
                        condition = z3.And(self.strapped[index], self.between(row, self.access[index], self.target(index)))
                        strap.setdefault(terminal.net, []).append(condition)
                    for net, banded in self.banded.items():
                        low, high = problem.spans[net]
                        if low <= column <= high:
                            strap.setdefault(net, []).append(z3.And(banded, self.trunk[net][0] == row))
                    for tap in self.taps:
                        strap.setdefault(tap[0], []).append(self.on_pad(tap, (column, row)))
                    self.metal2[(column, row)] = {net: z3.Or(*conditions) for net, conditions in strap.items()}
                    if len(strap) > 1:
                        self.add(z3.AtMost(*self.metal2[(column, row)].values(), 1))

    @staticmethod
    def on_pad(tap, node):
        _, column, row, right = tap
        at, level = node
        return z3.And(row == level, z3.Or(column == at, z3.And(right, column + 1 == at),
                                           z3.And(z3.Not(right), column - 1 == at)))

    @staticmethod
    def via2_column(tap):
        _, column, _, right = tap
        return z3.If(right, column + 1, column - 1)

    @staticmethod
    def tap_via(tap, node):
        _, column, row, _ = tap
        return z3.And(column == node[0], row == node[1])

    def used(self, node):
        nets = self.occupied.get(node, {})
        return z3.Or(*nets.values()) if nets else z3.BoolVal(False)

    def net_at(self, node, net):
        return self.occupied.get(node, {}).get(net, z3.BoolVal(False))

    def same(self, first, second):
        shared = [z3.And(self.net_at(first, net), self.net_at(second, net))
                  for net in self.occupied.get(first, {}) if net in self.occupied.get(second, {})]
        return z3.Or(*shared) if shared else z3.BoolVal(False)

    # ------------------------------------------------------------------
    # Spacing
    # ------------------------------------------------------------------

    def clear_or_same(self, node, net):
        column, row = node
        if row < 0:
            return z3.BoolVal(net == "VSS")
        if row > self.top:
            return z3.BoolVal(net == "VDD")
        return z3.Or(z3.Not(self.used(node)), self.net_at(node, net))

    def via(self, index, row):
        if not self.straps:
            return z3.BoolVal(False)
        at_end = z3.Or(self.access[index] == row, self.target(index) == row)
        vias   = [z3.And(self.strapped[index], at_end)]
        net    = self.problem.terminals[index].net
        if net in self.banded:
            vias.append(z3.And(self.banded[net], self.target(index) == row))
        return z3.Or(*vias)

    # A via over a contact landing has no other Metal1 of its net, so its landing runs
    # along the column to hold the Metal1 area on its own.
    def tall_via(self, index, row):
        if not self.straps:
            return z3.BoolVal(False)
        access = self.access[index] == row
        vias   = [z3.And(self.strapped[index], access)]
        net    = self.problem.terminals[index].net
        if net in self.banded:
            vias.append(z3.And(self.banded[net], access, self.target(index) == row))
        return z3.Or(*vias)

    def extension(self, node, side):
        column, row = node
        steps = []
        for index, terminal in enumerate(self.problem.terminals):
            if terminal.column != column:
                continue
            steps.append(z3.If(z3.And(self.access[index] == row, self.grown[index]), self.problem.steps['grown'], 0))
            if self.straps:
                reach = z3.Or(self.via(index, row), self.tall_via(index, row - 1), self.tall_via(index, row + 1))
                steps.append(z3.If(reach, self.problem.steps['via'], 0))
        for tap in self.taps:
            steps.append(z3.If(self.tap_via(tap, node), self.problem.steps["via"], 0))
        for port, pin_column in self.pin_column.items():
            on_pin = z3.And(pin_column == column, row >= self.pin_row[port], row <= self.pin_row[port] + PIN_ROWS - 1)
            steps.append(z3.If(on_pin, self.problem.steps["pin"], 0))
        return z3.Sum(*steps) if steps else z3.IntVal(0)

    def spacing(self):
        problem = self.problem

        # contact landings grow across, or along a clear column
        for index, terminal in enumerate(problem.terminals):
            access = self.access[index]
            for row in terminal.rows:
                clear = z3.And(self.clear_or_same((terminal.column, row - 1), terminal.net),
                               self.clear_or_same((terminal.column, row + 1), terminal.net))
                self.add(z3.Implies(access == row, z3.Or(self.grown[index], clear)))

        # via landings are tall
        if self.straps:
            for index, terminal in enumerate(problem.terminals):
                for row in range(problem.rows):
                    clear  = z3.And(self.clear_or_same((terminal.column, row - 1), terminal.net),
                                    self.clear_or_same((terminal.column, row + 1), terminal.net))
                    self.add(z3.Implies(self.via(index, row), clear))

        # A tap stands on Metal1 of its net. Its via landing runs along the column and keeps
        # the rows beside it clear, or lies flat along the row and keeps the columns beside
        # it clear, which lets a tap stand on the row next to a rail.
        for tap, flat in zip(self.taps, self.flat):
            net = tap[0]
            for node in self.occupied:
                column, row = node
                rows    = z3.And(self.clear_or_same((column, row - 1), net), self.clear_or_same((column, row + 1), net))
                inner   = [self.clear_or_same((column, level), net) for level in (row - 1, row + 1) if 0 <= level <= self.top]
                columns = [self.clear_or_same((other, row), net) for other in (column - 1, column + 1)
                           if (other, row) in self.occupied]
                lying   = z3.And(*inner, *columns)
                self.add(z3.Implies(self.tap_via(tap, node),
                                    z3.And(self.net_at(node, net), z3.If(flat, lying, rows))))

        # A tap pad runs past its vias to hold the Metal2 area, so it also keeps other
        # Metal2 off the rows beside it one column further out. The diagonal rule below
        # implies these clauses, but z3 needs them: without them a build of idv_dfftmr_1
        # ran past 20 minutes of CPU time, against 9 with them, and was stopped.
        for tap in self.taps:
            net = tap[0]
            for (column, row) in self.occupied:
                pad = self.on_pad(tap, (column, row))
                for node in ((column - 1, row - 1), (column + 1, row - 1), (column - 1, row + 1), (column + 1, row + 1)):
                    for other, choice in self.metal2.get(node, {}).items():
                        if other != net:
                            self.add(z3.Not(z3.And(pad, choice)))

        # No net fills a square of four nodes. Its wires would merge into metal wider
        # than 0.3 um, and rule M1.e then asks 0.22 um of every parallel neighbour.
        for column in range(problem.columns - 1):
            for row in range(problem.rows - 1):
                square = [(column, row), (column + 1, row), (column, row + 1), (column + 1, row + 1)]
                shared = set.intersection(*[set(self.occupied.get(node, {})) for node in square])
                for net in sorted(shared):
                    self.add(z3.Not(z3.And(*[self.net_at(node, net) for node in square])))

        # A tall via landing reaches past the rows above and below its own, which stay free
        # of other nets, so it also faces the nodes of those rows in the next columns.
        if self.straps:
            for index, terminal in enumerate(problem.terminals):
                for row in range(problem.rows):
                    for level in (row - 1, row + 1):
                        for column in (terminal.column - 1, terminal.column + 1):
                            node = (column, level)
                            if node not in self.occupied:
                                continue
                            other = z3.And(self.used(node), z3.Not(self.net_at(node, terminal.net)))
                            total = problem.steps["via"] + self.extension(node, "facing")
                            self.add(z3.Implies(z3.And(self.tall_via(index, row), other), total <= problem.slack))

        # facing extensions of different nets
        for column in range(problem.columns - 1):
            for row in range(problem.rows):
                left, right = (column, row), (column + 1, row)
                differ = z3.And(self.used(left), self.used(right), z3.Not(self.same(left, right)))
                total  = self.extension(left, "right") + self.extension(right, "left")
                self.add(z3.Implies(differ, total <= problem.slack))

        # Metal2 of different nets keeps its pitch. A strap beside a strap of its own net is
        # no wire, so two straps also keep one column apart.
        for (column, row), nets in self.metal2.items():
            right = self.metal2.get((column + 1, row), {})
            above = self.metal2.get((column, row + 1), {})
            for net, choice in nets.items():
                for other, other_choice in right.items():
                    apart = z3.Not(z3.And(choice, other_choice))
                    if other == net and net in self.banded:
                        apart = z3.Or(self.banded[net], apart)
                    if other == net:
                        pads = [z3.And(self.on_pad(tap, (column, row)), self.on_pad(tap, (column + 1, row)))
                                for tap in self.taps if tap[0] == net]
                        apart = z3.Or(apart, *pads)
                    self.add(apart)
                for other, other_choice in above.items():
                    if other != net:
                        self.add(z3.Not(z3.And(choice, other_choice)))

                # Ends of two nets on diagonal nodes come 0.18 um apart, under the space of
                # rule M2.b, so diagonal nodes hold one net.
                for level in (row - 1, row + 1):
                    for other, other_choice in self.metal2.get((column + 1, level), {}).items():
                        if other != net:
                            self.add(z3.Not(z3.And(choice, other_choice)))

    # ------------------------------------------------------------------
    # Solve
    # ------------------------------------------------------------------

    def cost(self):
        terms = [z3.If(choice, 1, 0) for nets in self.occupied.values() for choice in nets.values()]
        terms += [z3.If(strapped, 20, 0) for strapped in self.strapped if not z3.is_false(strapped)]
        terms += [z3.If(banded, BAND_COST, 0) for banded in self.banded.values()]
        return z3.Sum(*terms)

    def solve(self, improvements):
        result = self.solver.check()
        if result != z3.sat:
            return result, None
        best  = self.solver.model()
        cost  = self.cost()
        for _ in range(improvements):
            bound = best.eval(cost, model_completion=True).as_long()
            self.add(cost < bound)
            if self.solver.check() != z3.sat:
                break
            best = self.solver.model()
        return z3.sat, best

    def extract(self, model, solve, rlimit):
        def value(expression):
            result = model.eval(expression, model_completion=True)
            return result.as_long() if z3.is_int_value(result) else z3.is_true(result)

        trunks   = {net: tuple(value(part) for part in trunk) for net, trunk in self.trunk.items()}
        branches = [Branch(net=terminal.net, column=terminal.column, access=value(self.access[index]),
                           trunk=value(self.target(index)), kind=terminal.kind,
                           strapped=bool(value(self.strapped[index])), grown=bool(value(self.grown[index])))
                    for index, terminal in enumerate(self.problem.terminals)]
        pins = {port: (value(self.pin_column[port]), value(self.pin_row[port]), value(self.pin_row[port]) + PIN_ROWS - 1)
                for port in self.pin_column}
        metal1 = {node: net for node, nets in self.occupied.items() for net, choice in nets.items() if value(choice)}
        metal2 = {node: net for node, nets in self.metal2.items() for net, choice in nets.items() if value(choice)}
        banded = {net for net, choice in self.banded.items() if value(choice)}
        taps   = [(net, value(column), value(row), value(right)) for net, column, row, right in self.taps]
        vias = set()
        for branch in branches:
            if branch.strapped:
                vias.add((branch.column, branch.access))
                vias.add((branch.column, branch.trunk))
            if branch.net in banded:
                vias.add((branch.column, branch.trunk))
        return Routing(solve=solve, rlimit=rlimit, trunks=trunks, branches=branches, pins=pins,
                       metal1=metal1, metal2=metal2, vias=vias, cost=value(self.cost()), banded=banded,
                       taps=taps)


# ------------------------------------------------------------------
# Solve sequence
# ------------------------------------------------------------------

def route(problem, solves=SOLVES, seed=SEED, rlimit=RLIMIT, improvements=IMPROVEMENTS):
    attempts = []
    for name, straps in solves:
        model = Model(problem, straps, seed, rlimit)
        model.build()
        result, best = model.solve(improvements)
        if result == z3.sat:
            return model.extract(best, name, rlimit), attempts
        reason = "unsat" if result == z3.unsat else model.solver.reason_unknown()
        attempts.append(f"{name} {reason} at rlimit {rlimit}")

    # Only the last solve's failure fails the cell, and nothing is drawn.
    raise RoutingError(f"{problem.cell}: routing failed ({'; '.join(attempts)})")
