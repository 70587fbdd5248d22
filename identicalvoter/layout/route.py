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

# The solves that shorten the wires of a routed order share this resource limit. A
# solve that reaches it keeps the best routing found so far.
IMPROVEMENT_RLIMIT = 10_000_000

BAND_COST    = 30
BAND_SPAN    = 2

SOLVES = (
    ("poly_metal1",        False),
    ("poly_metal1_metal2", True),
)


# ------------------------------------------------------------------
# Terms
# ------------------------------------------------------------------

# The model is made of many small conjunctions and disjunctions, so they are made
# through z3's C interface, which skips the Python API's coercion of every argument.
def connect(make, terms, empty):
    terms = [term if isinstance(term, z3.BoolRef) else z3.BoolVal(term) for term in terms]
    if not terms:
        return z3.BoolVal(empty)
    context = terms[0].ctx
    array   = (z3.Ast * len(terms))()
    for index, term in enumerate(terms):
        array[index] = term.as_ast()
    return z3.BoolRef(make(context.ref(), len(terms), array), context)


def all_of(*terms):
    return connect(z3.Z3_mk_and, terms, True)


def any_of(*terms):
    return connect(z3.Z3_mk_or, terms, False)


# Columns where a net's trunk may lie: its span, or every column for a net with a pin.
def reach(problem, net):
    if net in problem.ports:
        return range(problem.columns)
    low, high = problem.spans[net]
    return range(low, high + 1)


class RoutingError(Exception):

    # core: the columns of the last solve's unsat core, or None
    def __init__(self, message, core=None):
        super().__init__(message)
        self.core = core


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
    banded:   set  = field(default_factory=set)
    taps:     list = field(default_factory=list)
    first:    int  = None
    improved: int  = 0


# ------------------------------------------------------------------
# Model
# ------------------------------------------------------------------

class Model:

    def __init__(self, problem, straps, seed, rlimit, tracked=False):
        self.problem = problem
        self.straps  = straps
        self.solver  = z3.Solver()
        self.solver.set("random_seed", seed)
        self.solver.set("rlimit", rlimit)
        self.top     = problem.rows - 1
        self.tracked = {column: z3.Bool(f"column_{column}") for column in range(problem.columns)} if tracked else {}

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
        self.at_column  = {}
        self.in_column  = {}
        self.memo       = {}
        for index, terminal in enumerate(problem.terminals):
            self.at_column.setdefault((terminal.net, terminal.column), []).append(index)
            self.in_column.setdefault(terminal.column, []).append(index)

    # Terms that many constraints share are made once, which keeps the build short.
    def remember(self, key, make):
        if key not in self.memo:
            self.memo[key] = make()
        return self.memo[key]

    # A tracked model guards each constraint of a few columns by a literal of each, so
    # that an unsat check names the columns of its conflict.
    def add(self, *constraints, columns=()):
        guards = [self.tracked[column] for column in sorted(set(columns)) if column in self.tracked]
        if not guards:
            self.solver.add(*constraints)
            return
        condition = guards[0] if len(guards) == 1 else all_of(*guards)
        self.solver.add(*[z3.Implies(condition, constraint) for constraint in constraints])

    def check(self):
        return self.solver.check(*self.tracked.values())

    # The core is taken as the solve gives it. z3 minimises a core only when asked, and on
    # the copy of idv_dfftmr_1 that took 31 s for each failed order and left 20 of its 27 columns.
    def core(self):
        names = {str(literal) for literal in self.solver.unsat_core()}
        return sorted(column for column, literal in self.tracked.items() if str(literal) in names)

    # ------------------------------------------------------------------
    # Integer terms
    # ------------------------------------------------------------------

    # A Boolean encoding of the model replaces these.
    def integer(self, name, values):
        return z3.Int(name)

    @staticmethod
    def constant(value):
        return z3.IntVal(value)

    @staticmethod
    def choose(condition, first, second):
        return z3.If(condition, first, second)

    @staticmethod
    def step(condition, weight):
        return z3.If(condition, weight, 0)

    @staticmethod
    def total(steps):
        return z3.Sum(*steps) if steps else z3.IntVal(0)

    @staticmethod
    def value_of(model, expression):
        result = model.eval(expression, model_completion=True)
        return result.as_long() if z3.is_int_value(result) else z3.is_true(result)

    # ------------------------------------------------------------------
    # Variables
    # ------------------------------------------------------------------

    def build(self):
        problem = self.problem
        routed  = list(problem.spans)

        # two trunk rows joined by a jog column, fixed at the rail for supplies
        for net in routed:
            if net in SUPPLIES:
                rail = self.constant(0 if net == "VSS" else self.top)
                self.trunk[net] = (rail, rail, self.constant(0))
                continue
            left  = self.integer(f"trunk_left_{net}", range(problem.rows))
            right = self.integer(f"trunk_right_{net}", range(problem.rows))
            jog   = self.integer(f"jog_{net}", range(problem.columns))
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
            access = self.integer(f"access_{index}", terminal.rows)
            self.add(any_of(*[access == row for row in terminal.rows]), columns=(terminal.column,))
            self.access.append(access)
            strapped = z3.Bool(f"strapped_{index}") if self.straps else z3.BoolVal(False)
            self.strapped.append(strapped)
            if terminal.net in self.banded:
                self.add(z3.Implies(self.banded[terminal.net], z3.Not(strapped)))
            self.grown.append(z3.Bool(f"grown_{index}"))
            if self.straps:
                target   = self.target(index)
                distance = self.choose(access > target, access - target, target - access)
                self.add(z3.Implies(strapped, distance >= STRAP_ROWS), columns=(terminal.column,))

        # pins
        for port in problem.ports:
            column = self.integer(f"pin_column_{port}", range(problem.columns))
            row    = self.integer(f"pin_row_{port}", range(problem.rows - PIN_ROWS + 1))
            self.add(column >= 0, column < problem.columns, row >= 0, row <= problem.rows - PIN_ROWS)
            left, right, jog = self.trunk[port]
            at_pin = self.choose(column <= jog, left, right)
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
                column = self.integer(f"tap_column_{net}_{index}", range(problem.columns))
                row    = self.integer(f"tap_row_{net}_{index}", range(problem.rows))
                right = z3.Bool(f"tap_right_{net}_{index}")
                self.add(column >= 0, column < problem.columns, row >= 0, row <= self.top)
                self.add(z3.Implies(right, column + 1 < problem.columns), z3.Implies(z3.Not(right), column >= 1))
                if covers:
                    self.add(any_of(*[row == value for value in sorted(set().union(*covers))]))
                self.taps.append((net, column, row, right))
                self.flat.append(z3.Bool(f"tap_flat_{net}_{index}"))
                rows.append(row)
            for first, second in zip(rows, rows[1:]):
                self.add(second - first >= problem.tap_rows)
            for cover in covers:
                self.add(any_of(*[row == value for row in rows for value in sorted(cover)]))

        # The taps of a group of nets take no more rows than the group's count.
        for index, (members, count) in enumerate(problem.tap_groups):
            shared = [self.integer(f"group_{index}_{value}", range(problem.rows)) for value in range(count)]
            for tap in self.taps:
                if tap[0] in members:
                    self.add(any_of(*[tap[2] == value for value in shared]))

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
                        self.add(any_of(*apart))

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
        return self.remember(("stretched", net), lambda: self.make_stretched(net))

    def make_stretched(self, net):
        low, high = self.problem.spans[net]
        if net not in self.pin_column:
            return z3.IntVal(low), z3.IntVal(high)
        pin = self.pin_column[net]
        return self.choose(pin < low, pin, low), self.choose(pin > high, pin, high)

    def reach(self, net):
        return reach(self.problem, net)

    def target(self, index):
        terminal = self.problem.terminals[index]
        left, right, jog = self.trunk[terminal.net]
        return self.remember(("target", index), lambda: self.choose(terminal.column <= jog, left, right))

    def between(self, row, key, first, second):
        low, high = self.remember(("ends", key), lambda: (self.choose(first < second, first, second),
                                                          self.choose(first < second, second, first)))
        return all_of(row >= low, row <= high)

    def metal1_terms(self, net, column, row):
        problem = self.problem
        terms = []

        # trunks and their jog, stretched to reach the pin column
        if net not in SUPPLIES and column in self.reach(net):
            left, right, jog = self.trunk[net]
            low, high = self.stretched(net)
            on_metal1 = z3.Not(self.banded[net]) if net in self.banded else z3.BoolVal(True)
            terms.append(all_of(on_metal1, left == row, column >= low, column <= jog))
            terms.append(all_of(on_metal1, right == row, column >= jog, column <= high))
            terms.append(all_of(on_metal1, column == jog, self.between(row, net, left, right)))

        # branches
        for index in self.at_column.get((net, column), ()):
            access, strapped = self.access[index], self.strapped[index]
            trunk = self.target(index)
            plain = all_of(z3.Not(strapped), self.between(row, index, access, trunk))
            if not self.straps:
                terms.append(plain)
                continue
            terms.append(any_of(plain, all_of(strapped, any_of(row == access, row == trunk))))

        # pin
        if net in self.pin_column:
            terms.append(all_of(self.pin_column[net] == column, row >= self.pin_row[net],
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
                        nets[net] = any_of(*terms)
                self.occupied[(column, row)] = nets
                if len(nets) > 1:
                    self.add(z3.AtMost(*nets.values(), 1), columns=(column,))

                # metal2 straps, band trunks and tap pads
                if self.straps or self.taps:
                    strap = {}
                    for index, terminal in enumerate(problem.terminals):
                        if terminal.column != column or not self.straps:
                            continue
                        condition = all_of(self.strapped[index], self.between(row, index, self.access[index], self.target(index)))
                        strap.setdefault(terminal.net, []).append(condition)
                    for net, banded in self.banded.items():
                        low, high = problem.spans[net]
                        if low <= column <= high:
                            strap.setdefault(net, []).append(all_of(banded, self.trunk[net][0] == row))
                    for tap in self.taps:
                        strap.setdefault(tap[0], []).append(self.on_pad(tap, (column, row)))
                    self.metal2[(column, row)] = {net: any_of(*conditions) for net, conditions in strap.items()}
                    if len(strap) > 1:
                        self.add(z3.AtMost(*self.metal2[(column, row)].values(), 1), columns=(column,))

    @staticmethod
    def on_pad(tap, node):
        _, column, row, right = tap
        at, level = node
        return all_of(row == level, any_of(column == at, all_of(right, column + 1 == at),
                                           all_of(z3.Not(right), column - 1 == at)))

    def via2_column(self, tap):
        _, column, _, right = tap
        return self.choose(right, column + 1, column - 1)

    @staticmethod
    def tap_via(tap, node):
        _, column, row, _ = tap
        return all_of(column == node[0], row == node[1])

    def used(self, node):
        nets = self.occupied.get(node, {})
        return self.remember(("used", node), lambda: any_of(*nets.values()) if nets else z3.BoolVal(False))

    def net_at(self, node, net):
        return self.occupied.get(node, {}).get(net, z3.BoolVal(False))

    def same(self, first, second):
        shared = [all_of(self.net_at(first, net), self.net_at(second, net))
                  for net in self.occupied.get(first, {}) if net in self.occupied.get(second, {})]
        return any_of(*shared) if shared else z3.BoolVal(False)

    # ------------------------------------------------------------------
    # Spacing
    # ------------------------------------------------------------------

    def clear_or_same(self, node, net):
        return self.remember(("clear", node, net), lambda: self.make_clear_or_same(node, net))

    def make_clear_or_same(self, node, net):
        column, row = node
        if row < 0:
            return z3.BoolVal(net == "VSS")
        if row > self.top:
            return z3.BoolVal(net == "VDD")
        return any_of(z3.Not(self.used(node)), self.net_at(node, net))

    def via(self, index, row):
        return self.remember(("via", index, row), lambda: self.make_via(index, row))

    def make_via(self, index, row):
        if not self.straps:
            return z3.BoolVal(False)
        at_end = any_of(self.access[index] == row, self.target(index) == row)
        vias   = [all_of(self.strapped[index], at_end)]
        net    = self.problem.terminals[index].net
        if net in self.banded:
            vias.append(all_of(self.banded[net], self.target(index) == row))
        return any_of(*vias)

    # A via over a contact landing has no other Metal1 of its net, so its landing runs
    # along the column to hold the Metal1 area on its own.
    def tall_via(self, index, row):
        return self.remember(("tall", index, row), lambda: self.make_tall_via(index, row))

    def make_tall_via(self, index, row):
        if not self.straps:
            return z3.BoolVal(False)
        access = self.access[index] == row
        vias   = [all_of(self.strapped[index], access)]
        net    = self.problem.terminals[index].net
        if net in self.banded:
            vias.append(all_of(self.banded[net], access, self.target(index) == row))
        return any_of(*vias)

    def extension(self, node):
        return self.remember(("extension", node), lambda: self.make_extension(node))

    def make_extension(self, node):
        column, row = node
        steps = []
        for index in self.in_column.get(column, ()):
            steps.append(self.step(all_of(self.access[index] == row, self.grown[index]), self.problem.steps['grown']))
            if self.straps:
                reach = any_of(self.via(index, row), self.tall_via(index, row - 1), self.tall_via(index, row + 1))
                steps.append(self.step(reach, self.problem.steps['via']))
        for tap in self.taps:
            steps.append(self.step(self.tap_via(tap, node), self.problem.steps["via"]))
        for port, pin_column in self.pin_column.items():
            on_pin = all_of(pin_column == column, row >= self.pin_row[port], row <= self.pin_row[port] + PIN_ROWS - 1)
            steps.append(self.step(on_pin, self.problem.steps["pin"]))
        return self.total(steps)

    def spacing(self):
        problem = self.problem

        # contact landings grow across, or along a clear column
        for index, terminal in enumerate(problem.terminals):
            access = self.access[index]
            for row in terminal.rows:
                clear = all_of(self.clear_or_same((terminal.column, row - 1), terminal.net),
                               self.clear_or_same((terminal.column, row + 1), terminal.net))
                self.add(z3.Implies(access == row, any_of(self.grown[index], clear)), columns=(terminal.column,))

        # via landings are tall
        if self.straps:
            for index, terminal in enumerate(problem.terminals):
                for row in range(problem.rows):
                    clear  = all_of(self.clear_or_same((terminal.column, row - 1), terminal.net),
                                    self.clear_or_same((terminal.column, row + 1), terminal.net))
                    self.add(z3.Implies(self.via(index, row), clear), columns=(terminal.column,))

        # A tap stands on Metal1 of its net. Its via landing runs along the column and keeps
        # the rows beside it clear, or lies flat along the row and keeps the columns beside
        # it clear, which lets a tap stand on the row next to a rail.
        for tap, flat in zip(self.taps, self.flat):
            net = tap[0]
            for node in self.occupied:
                column, row = node
                rows    = all_of(self.clear_or_same((column, row - 1), net), self.clear_or_same((column, row + 1), net))
                inner   = [self.clear_or_same((column, level), net) for level in (row - 1, row + 1) if 0 <= level <= self.top]
                columns = [self.clear_or_same((other, row), net) for other in (column - 1, column + 1)
                           if (other, row) in self.occupied]
                lying   = all_of(*inner, *columns)
                self.add(z3.Implies(self.tap_via(tap, node),
                                    all_of(self.net_at(node, net), z3.If(flat, lying, rows))),
                         columns=(column - 1, column, column + 1))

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
                            self.add(z3.Not(all_of(pad, choice)), columns=(column - 1, column, column + 1))

        # No net fills a square of four nodes. Its wires would merge into metal wider
        # than 0.3 um, and rule M1.e then asks 0.22 um of every parallel neighbour.
        for column in range(problem.columns - 1):
            for row in range(problem.rows - 1):
                square = [(column, row), (column + 1, row), (column, row + 1), (column + 1, row + 1)]
                shared = set.intersection(*[set(self.occupied.get(node, {})) for node in square])
                for net in sorted(shared):
                    self.add(z3.Not(all_of(*[self.net_at(node, net) for node in square])), columns=(column, column + 1))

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
                            other = all_of(self.used(node), z3.Not(self.net_at(node, terminal.net)))
                            total = problem.steps["via"] + self.extension(node)
                            self.add(z3.Implies(all_of(self.tall_via(index, row), other), total <= problem.slack),
                                     columns=(terminal.column, column))

        # facing extensions of different nets
        for column in range(problem.columns - 1):
            for row in range(problem.rows):
                left, right = (column, row), (column + 1, row)
                differ = all_of(self.used(left), self.used(right), z3.Not(self.same(left, right)))
                total  = self.extension(left) + self.extension(right)
                self.add(z3.Implies(differ, total <= problem.slack), columns=(column, column + 1))

        # Metal2 of different nets keeps its pitch. A strap beside a strap of its own net is
        # no wire, so two straps also keep one column apart.
        for (column, row), nets in self.metal2.items():
            right = self.metal2.get((column + 1, row), {})
            above = self.metal2.get((column, row + 1), {})
            for net, choice in nets.items():
                for other, other_choice in right.items():
                    apart = z3.Not(all_of(choice, other_choice))
                    if other == net and net in self.banded:
                        apart = any_of(self.banded[net], apart)
                    if other == net:
                        pads = [all_of(self.on_pad(tap, (column, row)), self.on_pad(tap, (column + 1, row)))
                                for tap in self.taps if tap[0] == net]
                        apart = any_of(apart, *pads)
                    self.add(apart, columns=(column, column + 1))
                for other, other_choice in above.items():
                    if other != net:
                        self.add(z3.Not(all_of(choice, other_choice)), columns=(column,))

                # Ends of two nets on diagonal nodes come 0.18 um apart, under the space of
                # rule M2.b, so diagonal nodes hold one net.
                for level in (row - 1, row + 1):
                    for other, other_choice in self.metal2.get((column + 1, level), {}).items():
                        if other != net:
                            self.add(z3.Not(all_of(choice, other_choice)), columns=(column, column + 1))

    # ------------------------------------------------------------------
    # Solve
    # ------------------------------------------------------------------

    def cost(self):
        terms = [self.step(choice, 1) for nets in self.occupied.values() for choice in nets.values()]
        terms += [self.step(strapped, 20) for strapped in self.strapped if not z3.is_false(strapped)]
        terms += [self.step(banded, BAND_COST) for banded in self.banded.values()]
        return self.total(terms)

    def spent(self):
        statistics = self.solver.statistics()
        if "rlimit count" not in statistics.keys():
            raise RoutingError(f"{self.problem.cell}: z3 reports no resource count, so the improvements are not bounded")
        return int(statistics.get_key_value("rlimit count"))

    # The first routing's cost is read from the cost term that the improvements use, so
    # that the report creates no other z3 term.
    def solve(self, improvements, improvement_rlimit):
        result = self.check()
        if result != z3.sat:
            return result, None, None, 0
        best  = self.solver.model()
        cost  = self.cost()
        first = self.value_of(best, cost)
        bound = first
        start = self.spent()
        made  = 0
        for _ in range(improvements):
            left = improvement_rlimit - (self.spent() - start)
            if left <= 0:
                break
            self.solver.set("rlimit", left)
            self.add(cost < bound)
            if self.check() != z3.sat:
                break
            best  = self.solver.model()
            bound = self.value_of(best, cost)
            made += 1
        return z3.sat, best, first, made

    def extract(self, model, solve, rlimit, first=None, improved=0):
        def value(expression):
            return self.value_of(model, expression)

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
                       taps=taps, first=first, improved=improved)


# ------------------------------------------------------------------
# Solve sequence
# ------------------------------------------------------------------

# The last solve is tracked by column, so that an unsat result names the columns of its
# conflict. Nothing is learnt from an earlier solve or from a stopped one.
# The Boolean encoding of identicalvoter/layout/boolean.py routes every cell. It is imported
# here, not at the top, because it builds on the Model of this file.
def route(problem, solves=SOLVES, seed=SEED, rlimit=RLIMIT, improvements=IMPROVEMENTS,
          improvement_rlimit=IMPROVEMENT_RLIMIT, encoding=None):
    if encoding is None:
        from identicalvoter.layout.boolean import BooleanModel as encoding
    attempts = []
    core     = None
    for position, (name, straps) in enumerate(solves):
        last  = position == len(solves) - 1
        model = encoding(problem, straps, seed, rlimit, tracked=last)
        model.build()
        result, best, first, improved = model.solve(improvements, improvement_rlimit)
        if result == z3.sat:
            return model.extract(best, name, rlimit, first, improved), attempts
        reason = "unsat" if result == z3.unsat else model.solver.reason_unknown()
        attempts.append(f"{name} {reason} at rlimit {rlimit}")
        if last and result == z3.unsat:
            core = model.core()

    # Only the last solve's failure fails the cell, and nothing is drawn.
    raise RoutingError(f"{problem.cell}: routing failed ({'; '.join(attempts)})", core=core)
