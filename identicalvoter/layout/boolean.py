# ------------------------------------------------------------------
# boolean.py    routing model encoded for z3's Boolean core
# ------------------------------------------------------------------

import z3

from identicalvoter.layout.route import Model, all_of, any_of


def literal(value):
    return value if isinstance(value, z3.BoolRef) else z3.BoolVal(bool(value))


# ------------------------------------------------------------------
# Finite integers
# ------------------------------------------------------------------

# An integer term over a few values. Each comparison is a Boolean term over the
# literals of its values, so the model holds no integer arithmetic at all.
class Value:

    def __init__(self, values):
        self.values = sorted(set(values))
        self.memo   = {}

    def eq(self, value):
        raise NotImplementedError

    def le(self, value):
        key = ("le", value)
        if key not in self.memo:
            below = [self.eq(each) for each in self.values if each <= value]
            self.memo[key] = any_of(*below) if len(below) < len(self.values) else z3.BoolVal(True)
        return self.memo[key]

    def ge(self, value):
        key = ("ge", value)
        if key not in self.memo:
            above = [self.eq(each) for each in self.values if each >= value]
            self.memo[key] = any_of(*above) if len(above) < len(self.values) else z3.BoolVal(True)
        return self.memo[key]

    # comparisons with a number or another term
    def __eq__(self, other):
        if isinstance(other, Value):
            return any_of(*[all_of(self.eq(value), other.eq(value)) for value in self.values if value in other.values])
        return literal(self.eq(other))

    def __ne__(self, other):
        return z3.Not(self == other)

    def __le__(self, other):
        if isinstance(other, Value):
            return any_of(*[all_of(self.eq(value), other.ge(value)) for value in self.values])
        return literal(self.le(other))

    def __ge__(self, other):
        if isinstance(other, Value):
            return any_of(*[all_of(self.eq(value), other.le(value)) for value in self.values])
        return literal(self.ge(other))

    def __lt__(self, other):
        return self <= (other - 1)

    def __gt__(self, other):
        return self >= (other + 1)

    # sums with a number, and the difference of two terms
    def __add__(self, offset):
        return Shifted(self, offset)

    __radd__ = __add__

    def __sub__(self, other):
        if isinstance(other, Value):
            return Difference(self, other)
        return Shifted(self, -other)

    __hash__ = object.__hash__


class Finite(Value):

    def __init__(self, name, values):
        super().__init__(values)
        self.literals = {value: z3.Bool(f"{name}_is_{value}") for value in self.values}

    def eq(self, value):
        return self.literals.get(value, z3.BoolVal(False))

    def one_value(self):
        return z3.PbEq([(flag, 1) for flag in self.literals.values()], 1)


class Constant(Value):

    def __init__(self, value):
        super().__init__([value])

    def eq(self, value):
        return z3.BoolVal(value == self.values[0])


class Shifted(Value):

    def __init__(self, term, offset):
        super().__init__([value + offset for value in term.values])
        self.term, self.offset = term, offset

    def eq(self, value):
        return self.term.eq(value - self.offset)


class Choice(Value):

    def __init__(self, condition, first, second):
        first  = first if isinstance(first, Value) else Constant(first)
        second = second if isinstance(second, Value) else Constant(second)
        super().__init__(first.values + second.values)
        self.condition, self.first, self.second = literal(condition), first, second

    def eq(self, value):
        key = ("eq", value)
        if key not in self.memo:
            self.memo[key] = any_of(all_of(self.condition, self.first.eq(value)),
                                    all_of(z3.Not(self.condition), self.second.eq(value)))
        return self.memo[key]


# A difference is only ever bounded, so it is a comparison and not a term of its own.
class Difference:

    def __init__(self, first, second):
        self.first, self.second = first, second

    def __ge__(self, bound):
        return all_of(*[z3.Implies(self.second.eq(value), self.first.ge(value + bound)) for value in self.second.values])

    def __le__(self, bound):
        return all_of(*[z3.Implies(self.second.eq(value), self.first.le(value + bound)) for value in self.second.values])


# One of two differences, as the strap rule bounds the distance of two rows.
class ChosenDifference:

    def __init__(self, condition, first, second):
        self.condition, self.first, self.second = literal(condition), first, second

    def __ge__(self, bound):
        return all_of(z3.Implies(self.condition, self.first >= bound),
                      z3.Implies(z3.Not(self.condition), self.second >= bound))


# A sum of weighted literals, bounded as a pseudo-Boolean constraint.
class Weighted:

    def __init__(self, terms, constant=0):
        self.terms    = [(literal(condition), weight) for condition, weight in terms if weight]
        self.constant = constant

    def __add__(self, other):
        if isinstance(other, Weighted):
            return Weighted(self.terms + other.terms, self.constant + other.constant)
        return Weighted(self.terms, self.constant + other)

    __radd__ = __add__

    def __le__(self, bound):
        if not self.terms:
            return z3.BoolVal(self.constant <= bound)
        return z3.PbLe(self.terms, bound - self.constant)

    def __lt__(self, bound):
        return self <= bound - 1


# ------------------------------------------------------------------
# Model
# ------------------------------------------------------------------

class BooleanModel(Model):

    def __init__(self, problem, straps, seed, rlimit, tracked=False):
        super().__init__(problem, straps, seed, rlimit, tracked)
        self.solver = z3.SolverFor("QF_FD")
        self.solver.set("random_seed", seed)
        self.solver.set("rlimit", rlimit)

    def integer(self, name, values):
        term = Finite(name, values)
        self.solver.add(term.one_value())
        return term

    @staticmethod
    def constant(value):
        return Constant(value)

    @staticmethod
    def choose(condition, first, second):
        if isinstance(first, Difference):
            return ChosenDifference(condition, first, second)
        return Choice(condition, first, second)

    def make_stretched(self, net):
        low, high = self.problem.spans[net]
        if net not in self.pin_column:
            return Constant(low), Constant(high)
        pin = self.pin_column[net]
        return Choice(pin < low, pin, low), Choice(pin > high, pin, high)

    @staticmethod
    def step(condition, weight):
        return condition, weight

    @staticmethod
    def total(steps):
        return Weighted(steps)

    @staticmethod
    def value_of(model, expression):
        if isinstance(expression, Weighted):
            return expression.constant + sum(weight for condition, weight in expression.terms
                                             if z3.is_true(model.eval(condition, model_completion=True)))
        if isinstance(expression, Value):
            held = [value for value in expression.values
                    if z3.is_true(model.eval(literal(expression.eq(value)), model_completion=True))]
            if len(held) != 1:
                raise ValueError(f"a finite term holds {len(held)} values in the model")
            return held[0]
        if isinstance(expression, int):
            return expression
        return z3.is_true(model.eval(expression, model_completion=True))
