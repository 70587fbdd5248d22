# ------------------------------------------------------------------
# verilog.py    behaviour models and their specify delays
# ------------------------------------------------------------------

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

GENERATOR = "identicalvoter.models.verilog"

# Each path delay is the default arc at the first slew and a load of about one
# voter input with a short wire, at the typical corner. Timing checks are taken at
# the first data and clock slews.
DELAY_CORNER = "tt"
DELAY_SLEW   = 0.0186
DELAY_LOAD   = 0.004
DELAY_TYPES  = ("combinational", "rising_edge")

TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_]\w*)|(?P<constant>1'b[01])|(?P<operator>[~!&|^()]))")


class ModelError(Exception):
    pass


# ------------------------------------------------------------------
# Expressions
# ------------------------------------------------------------------

# An expression is a tuple, ("pin", name), ("constant", value), ("not", operand)
# or (operator, left, right) with operator one of "&", "|" and "^".
def parse_expression(text):
    tokens   = tokenise(text)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take(expected=None):
        nonlocal position
        token = peek()
        if token is None or (expected and token != expected):
            raise ModelError(f"{text!r}: expected {expected or 'an operand'} at token {position + 1}")
        position += 1
        return token

    def binary(operator, operand):
        def parse():
            left = operand()
            while peek() == operator:
                take()
                left = (operator, left, operand())
            return left
        return parse

    def unary():
        token = take()
        if token in ("~", "!"):
            return ("not", unary())
        if token == "(":
            inner = either()
            take(")")
            return inner
        if token.startswith("1'b"):
            return ("constant", int(token[-1]))
        if re.fullmatch(r"[A-Za-z_]\w*", token):
            return ("pin", token)
        raise ModelError(f"{text!r}: unexpected {token!r}")

    both   = binary("&", unary)
    one    = binary("^", both)
    either = binary("|", one)

    expression = either()
    if peek() is not None:
        raise ModelError(f"{text!r}: unexpected {peek()!r} after the expression")
    return expression


def tokenise(text):
    tokens, position = [], 0
    while position < len(text.rstrip()):
        match = TOKEN.match(text, position)
        if not match:
            raise ModelError(f"{text!r}: cannot read from {text[position:]!r}")
        tokens.append(match.group(match.lastgroup))
        position = match.end()
    return tokens


def evaluate(expression, levels):
    kind = expression[0]
    if kind == "pin":
        return levels[expression[1]]
    if kind == "constant":
        return expression[1]
    if kind == "not":
        return 1 - evaluate(expression[1], levels)
    left, right = evaluate(expression[1], levels), evaluate(expression[2], levels)
    return {"&": left & right, "|": left | right, "^": left ^ right}[kind]


# A chain of one operator needs no parentheses, since each of the three associates.
def liberty_function(expression, outer=None):
    kind = expression[0]
    if kind == "pin":
        return expression[1]
    if kind == "constant":
        return str(expression[1])
    if kind == "not":
        return "!" + liberty_function(expression[1], kind)
    text = liberty_function(expression[1], kind) + kind + liberty_function(expression[2], kind)
    return text if outer in (None, kind) else f"({text})"


def pins_of(expression):
    if expression[0] == "pin":
        return {expression[1]}
    if expression[0] == "constant":
        return set()
    return set().union(*(pins_of(operand) for operand in expression[1:]))


# ------------------------------------------------------------------
# Behaviour models
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Model:
    name:        str
    ports:       tuple
    inputs:      tuple
    outputs:     tuple
    assignments: dict
    functions:   dict


# The module's ports and body, with comments removed
def module_of(path, name):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"{path}: cannot be read: {error}") from None
    text   = re.sub(r"(?s)/\*.*?\*/|//[^\n]*", " ", text)
    module = re.search(rf"(?s)\bmodule\s+{re.escape(name)}\s*\(([^)]*)\)\s*;(.*?)\bendmodule\b", text)
    if not module:
        raise ModelError(f"{path}: no module {name}")
    return tuple(word.strip() for word in module.group(1).split(",")), module.group(2)


# declarations of the kinds given, each as a list of names
def declared(path, body, ports, kinds):
    found = {kind: [] for kind in kinds}
    for kind, names in re.findall(rf"\b({'|'.join(kinds)})\b([^;]*);", body):
        found[kind].extend(word.strip() for word in names.split(","))
    if sorted(found["input"] + found["output"]) != sorted(ports):
        raise ModelError(f"{path}: declared pins {found['input'] + found['output']} differ from ports {list(ports)}")
    return found


def assigned(path, body, outputs):
    assignments, functions = {}, {}
    for output, expression in re.findall(r"\bassign\s+(\w+)\s*=\s*([^;]*);", body):
        assignments[output] = " ".join(expression.split())
        functions[output]   = parse_expression(expression)
    if sorted(functions) != sorted(outputs):
        raise ModelError(f"{path}: outputs {outputs} need one assign each, found {sorted(functions)}")
    return assignments, functions


def read_model(path, name):
    path = Path(path)
    ports, body = module_of(path, name)
    if re.search(r"\b(always|reg|initial|specify)\b", body):
        raise ModelError(f"{path}: only a combinational model of assign statements is read here")
    pins = declared(path, body, ports, ("input", "output"))
    inputs, outputs = pins["input"], pins["output"]
    assignments, functions = assigned(path, body, outputs)
    for output, function in functions.items():
        if not pins_of(function) <= set(inputs):
            raise ModelError(f"{path}: {output} depends on {sorted(pins_of(function) - set(inputs))}, which are no inputs")
    return Model(name, ports, tuple(inputs), tuple(outputs), assignments, functions)


# ------------------------------------------------------------------
# Register models
# ------------------------------------------------------------------

# A register model stores its data pin in one or more regs on the rising edge of its
# clock, and assigns each output from those regs, as cells/idv_dfftmr_1.v does.
@dataclass(frozen=True)
class Register:
    name:        str
    ports:       tuple
    inputs:      tuple
    outputs:     tuple
    clock:       str
    data:        str
    states:      tuple
    assignments: dict
    functions:   dict


def is_register(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"{path}: cannot be read: {error}") from None
    return bool(re.search(r"\balways\b", re.sub(r"(?s)/\*.*?\*/|//[^\n]*", " ", text)))


def read_register(path, name):
    path = Path(path)
    ports, body = module_of(path, name)
    if re.search(r"\b(initial|specify)\b", body):
        raise ModelError(f"{path}: a register model has no initial or specify block")

    # directions and regs
    pins = declared(path, body, ports, ("input", "output", "reg"))
    inputs, outputs, states = pins["input"], pins["output"], pins["reg"]
    if not states:
        raise ModelError(f"{path}: a register model needs at least one reg")

    # the one clocked block
    blocks = re.findall(r"(?s)\balways\s*@\s*\(\s*posedge\s+(\w+)\s*\)\s*(begin\b.*?\bend\b|[^;]*;)", body)
    if len(blocks) != 1 or len(re.findall(r"\balways\b", body)) != 1:
        raise ModelError(f"{path}: a register model needs one always @(posedge CLOCK) block")
    clock, block = blocks[0]
    stored = re.findall(r"(\w+)\s*<=\s*(\w+)\s*;", block)
    statements = re.sub(r"\b(begin|end)\b", " ", block).count(";")
    if len(stored) != statements or sorted(reg for reg, _ in stored) != sorted(states):
        raise ModelError(f"{path}: the clocked block must store one input into each reg {states} and do nothing else")
    data = {source for _, source in stored}
    if len(data) != 1 or not data <= set(inputs) or clock not in inputs or data == {clock}:
        raise ModelError(f"{path}: every reg must store the same data input on the clock {clock}")

    # outputs from the regs
    assignments, functions = assigned(path, body, outputs)
    for output, function in functions.items():
        if not pins_of(function) <= set(states):
            raise ModelError(f"{path}: {output} depends on {sorted(pins_of(function) - set(states))}, which are no regs")
    return Register(name, ports, tuple(inputs), tuple(outputs), clock, data.pop(), tuple(states),
                    assignments, functions)


# The regs of a register all store the same input, so an output equals the stored value
# or its complement, as Liberty's IQ or IQN.
def stored_function(register, output):
    function = register.functions[output]
    low  = evaluate(function, {state: 0 for state in register.states})
    high = evaluate(function, {state: 1 for state in register.states})
    if (low, high) == (0, 1):
        return "IQ"
    if (low, high) == (1, 0):
        return "IQN"
    raise ModelError(f"{register.name}: {output} is {low} and {high} when every reg stores 0 and 1")


# ------------------------------------------------------------------
# Delays from the Liberty
# ------------------------------------------------------------------

def unquoted(value):
    return str(getattr(value, "value", value)).strip('"')


def index_of(index, value, what):
    found = np.flatnonzero(np.isclose(index, value, rtol=1e-9, atol=0))
    if len(found) != 1:
        raise ModelError(f"{what}: {value} is not a point of the index {list(index)}")
    return int(found[0])


def path_delays(library, cell, slew=DELAY_SLEW, load=DELAY_LOAD):
    delays = {}
    for pin in only_cell(library, cell).get_groups("pin"):
        output = unquoted(pin.args[0])
        for timing in pin.get_groups("timing"):
            kind = unquoted(timing["timing_type"]) if "timing_type" in timing else "combinational"
            if "when" in timing or kind not in DELAY_TYPES:
                continue
            related = unquoted(timing["related_pin"])
            edges   = []
            for kind in ("cell_rise", "cell_fall"):
                table = timing.get_group(kind)
                what  = f"{cell} {related} to {output} {kind}"
                row   = index_of(table.get_array("index_1")[0], slew, what)
                column = index_of(table.get_array("index_2")[0], load, what)
                edges.append(float(table.get_array("values")[row, column]))
            if (related, output) in delays:
                raise ModelError(f"{cell}: {related} to {output} has two arcs without a when")
            delays[related, output] = tuple(edges)
    return delays


def only_cell(library, cell):
    cells = [group for group in library.get_groups("cell") if unquoted(group.args[0]) == cell]
    if len(cells) != 1:
        raise ModelError(f"the Liberty holds {len(cells)} cells {cell}, not one")
    return cells[0]


# setup and hold of each data edge, and the least CLK high and low, in ns
@dataclass(frozen=True)
class Checks:
    setup_rise: float
    setup_fall: float
    hold_rise:  float
    hold_fall:  float
    high:       float
    low:        float


def timing_checks(library, register, slew=DELAY_SLEW):
    cell  = only_cell(library, register.name)
    found = {}
    for pin in cell.get_groups("pin"):
        name = unquoted(pin.args[0])
        for timing in pin.get_groups("timing"):
            kind = unquoted(timing["timing_type"]) if "timing_type" in timing else ""
            if kind in ("setup_rising", "hold_rising") and name == register.data:
                for edge in ("rise", "fall"):
                    table  = timing.get_group(f"{edge}_constraint")
                    what   = f"{register.name} {kind} {edge}_constraint"
                    row    = index_of(table.get_array("index_1")[0], slew, what)
                    column = index_of(table.get_array("index_2")[0], slew, what)
                    found[f"{kind.split('_')[0]}_{edge}"] = float(table.get_array("values")[row, column])
            elif kind == "min_pulse_width" and name == register.clock:
                for edge, level in (("rise", "high"), ("fall", "low")):
                    values = timing.get_group(f"{edge}_constraint").get_array("values")
                    if values.size != 1:
                        raise ModelError(f"{register.name}: the {level} pulse width is not a scalar")
                    found[level] = float(values.flat[0])
    missing = [name for name in Checks.__dataclass_fields__ if name not in found]
    if missing:
        raise ModelError(f"{register.name}: the Liberty has no {', '.join(missing)} check")
    return Checks(**found)


# ------------------------------------------------------------------
# Writer
# ------------------------------------------------------------------

def model_text(model, delays, source, liberty_path):
    missing = [(pin, output) for output in model.outputs for pin in model.inputs
               if pins_of(model.functions[output]) >= {pin} and (pin, output) not in delays]
    if missing:
        raise ModelError(f"{model.name}: the Liberty has no default arc for {missing}")

    inputs  = ", ".join(model.inputs)
    outputs = ", ".join(model.outputs)
    lines = [
        "// ------------------------------------------------------------------",
        f"// {model.name}.v    behaviour with path delays",
        "// ------------------------------------------------------------------",
        "",
        f"// Written by {GENERATOR} from {source} and {liberty_path}.",
        f"// Each path delay is the default arc of corner {DELAY_CORNER}, the slowest side state,",
        f"// at an input slew of {DELAY_SLEW:g} ns and a load of {DELAY_LOAD:g} pF.",
        "",
        "`timescale 1ns / 1ps",
        "",
        f"module {model.name} ({', '.join(model.ports)});",
        f"  input  {inputs};",
        f"  output {outputs};",
        "",
    ]
    lines += [f"  assign {output} = {model.assignments[output]};" for output in model.outputs]
    lines += ["", "  specify"]
    for output in model.outputs:
        for pin in model.inputs:
            if (pin, output) in delays:
                rise, fall = delays[pin, output]
                lines.append(f"    ({pin} => {output}) = ({rise:.3f}, {fall:.3f});")
    lines += ["  endspecify", "endmodule"]
    return "\n".join(lines) + "\n"


# The regs and the clocked block are written as the source model has them. A setup or
# hold below zero is a negative timing check, which needs the other limit of the pair
# to keep the sum above zero.
def register_text(register, delays, checks, source, liberty_path):
    if (register.clock, register.outputs[0]) not in delays or len(register.outputs) != 1:
        raise ModelError(f"{register.name}: the Liberty has no {register.clock} to output arc")
    rise, fall = delays[register.clock, register.outputs[0]]
    clock, data, output = register.clock, register.data, register.outputs[0]
    for edge in ("rise", "fall"):
        setup, hold = getattr(checks, f"setup_{edge}"), getattr(checks, f"hold_{edge}")
        if setup + hold <= 0:
            raise ModelError(f"{register.name}: setup {setup} and hold {hold} of the {edge} leave no window")

    lines = [
        "// ------------------------------------------------------------------",
        f"// {register.name}.v    behaviour with path delays and timing checks",
        "// ------------------------------------------------------------------",
        "",
        f"// Written by {GENERATOR} from {source} and {liberty_path}.",
        f"// The path delay is the {clock} to {output} arc of corner {DELAY_CORNER} at a clock slew of",
        f"// {DELAY_SLEW:g} ns and a load of {DELAY_LOAD:g} pF. The timing checks are taken at data and clock",
        f"// slews of {DELAY_SLEW:g} ns.",
        "",
        "`timescale 1ns / 1ps",
        "",
        f"module {register.name} ({', '.join(register.ports)});",
        f"  input  {', '.join(register.inputs)};",
        f"  output {', '.join(register.outputs)};",
        "",
        f"  reg {', '.join(register.states)};",
        "",
        f"  always @(posedge {clock}) begin",
        *(f"    {state} <= {data};" for state in register.states),
        "  end",
        "",
        *(f"  assign {name} = {register.assignments[name]};" for name in register.outputs),
        "",
        "  specify",
        f"    (posedge {clock} => ({output} +: {data})) = ({rise:.3f}, {fall:.3f});",
        f"    $setuphold(posedge {clock}, posedge {data}, {checks.setup_rise:.3f}, {checks.hold_rise:.3f});",
        f"    $setuphold(posedge {clock}, negedge {data}, {checks.setup_fall:.3f}, {checks.hold_fall:.3f});",
        f"    $width(posedge {clock}, {checks.high:.3f});",
        f"    $width(negedge {clock}, {checks.low:.3f});",
        "  endspecify",
        "endmodule",
    ]
    return "\n".join(lines) + "\n"


def write_models(cells, cells_folder, liberty_path, build):
    paths = [Path(build) / "verilog" / f"{cell}.v" for cell in cells]
    for path in paths:
        path.unlink(missing_ok=True)
    try:
        library = parse_liberty(Path(liberty_path).read_text())
    except OSError as error:
        raise ModelError(f"{liberty_path}: cannot be read: {error}") from None
    for cell, path in zip(cells, paths):
        source = Path(cells_folder) / f"{cell}.v"
        named  = (source.as_posix(), Path(liberty_path).as_posix())
        if is_register(source):
            register = read_register(source, cell)
            text = register_text(register, path_delays(library, cell), timing_checks(library, register), *named)
        else:
            text = model_text(read_model(source, cell), path_delays(library, cell), *named)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return paths


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--build", default="build")
    parser.add_argument("--cells-folder", default="cells")
    arguments = parser.parse_args(argv)

    build   = Path(arguments.build)
    liberty = build / "lib" / DELAY_CORNER / f"identicalvoter_{DELAY_CORNER}.lib"
    try:
        written = write_models(arguments.cells, arguments.cells_folder, liberty, build)
    except ModelError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
