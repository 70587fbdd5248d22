# ------------------------------------------------------------------
# netlist.py    schematic reader for cells/CELL.spice
# ------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

MODELS = {
    "sg13_lv_nmos": "nmos",
    "sg13_lv_pmos": "pmos",
}
TERMINALS = ("drain", "gate", "source", "bulk")

# SPICE scale suffixes, as factors to um
SCALES = {
    "t":   Decimal("1e18"),
    "g":   Decimal("1e15"),
    "meg": Decimal("1e12"),
    "k":   Decimal("1e9"),
    "m":   Decimal("1e3"),
    "u":   Decimal("1"),
    "n":   Decimal("1e-3"),
    "p":   Decimal("1e-6"),
    "f":   Decimal("1e-9"),
    "":    Decimal("1e6"),
}
LENGTH = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf]?)", re.IGNORECASE)


class NetlistError(Exception):
    pass


# w is the total width of all ng fingers, as in the kit's netlists.
@dataclass(frozen=True)
class Device:
    name:   str
    model:  str
    drain:  str
    gate:   str
    source: str
    bulk:   str
    w:      float
    l:      float
    ng:     int = 1
    m:      int = 1

    @property
    def is_pmos(self):
        return MODELS[self.model] == "pmos"


@dataclass(frozen=True)
class Instance:
    name:   str
    subckt: str
    nets:   tuple
    line:   int


@dataclass
class Subckt:
    name:      str
    ports:     list
    devices:   list = field(default_factory=list)
    instances: list = field(default_factory=list)

    @property
    def nets(self):
        seen = dict.fromkeys(self.ports)
        for device in self.devices:
            seen.update(dict.fromkeys(getattr(device, terminal) for terminal in TERMINALS))
        for instance in self.instances:
            seen.update(dict.fromkeys(instance.nets))
        return list(seen)


# ------------------------------------------------------------------
# lines
# ------------------------------------------------------------------

def logical_lines(path, text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation with no line to continue")
            lines[-1][1].extend(stripped[1:].split())
            continue
        lines.append((number, stripped.split()))
    return lines


def parse_length(path, number, device, key, params):
    if key not in params:
        raise NetlistError(f"{path}:{number}: {device} has no {key}")
    match = LENGTH.fullmatch(params[key])
    if not match:
        raise NetlistError(f"{path}:{number}: {device} has {key}={params[key]}, not a length")
    value = Decimal(match.group(1)) * SCALES[match.group(2).lower()]
    if value <= 0:
        raise NetlistError(f"{path}:{number}: {device} has {key}={params[key]}, not positive")
    return float(value)


def parse_count(path, number, device, key, params):
    text = params.get(key, "1")
    if not text.isdigit() or int(text) < 1:
        raise NetlistError(f"{path}:{number}: {device} has {key}={text}, not a positive integer")
    return int(text)


def parse_device(path, number, tokens):
    positional = [token for token in tokens if "=" not in token]
    params = {key.lower(): value for key, value in (token.split("=", 1) for token in tokens if "=" in token)}
    name, terminals, model = positional[0], positional[1:-1], positional[-1].lower()

    if model not in MODELS:
        raise NetlistError(f"{path}:{number}: {name} has unknown model {positional[-1]}")
    if len(terminals) != len(TERMINALS):
        raise NetlistError(f"{path}:{number}: {name} has {len(terminals)} terminals, "
                           f"{model} takes {len(TERMINALS)} ({' '.join(TERMINALS)})")

    return Device(name, model, *terminals,
                  w=parse_length(path, number, name, "w", params),
                  l=parse_length(path, number, name, "l", params),
                  ng=parse_count(path, number, name, "ng", params),
                  m=parse_count(path, number, name, "m", params))


# SPICE ignores case, but the layout labels and LVS keep it, so two spellings of
# one net are refused rather than merged.
def check_case(path, number, spellings, nets):
    for net in nets:
        first = spellings.setdefault(net.lower(), net)
        if first != net:
            raise NetlistError(f"{path}:{number}: net {net} is spelled {first} elsewhere")


# ------------------------------------------------------------------
# reader
# ------------------------------------------------------------------

def read(path, name=None):
    return read_all(path, name)[0]


def read_all(path, name=None):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}") from error

    subckts = {}
    starts = {}
    current = None
    for number, tokens in logical_lines(path, text):
        card = tokens[0].lower()

        # subckt start
        if card == ".subckt":
            if current is not None:
                raise NetlistError(f"{path}:{number}: second .subckt inside {current.name}, "
                                   f"which starts at line {starts[current.name.lower()]}")
            if len(tokens) < 2:
                raise NetlistError(f"{path}:{number}: .subckt without a name")
            key = tokens[1].lower()
            if key in subckts:
                raise NetlistError(f"{path}:{number}: second definition of {tokens[1]}, "
                                   f"the first starts at line {starts[key]}")
            current = Subckt(tokens[1], tokens[2:])
            starts[key] = number
            spellings = {}
            check_case(path, number, spellings, current.ports)

        # subckt end
        elif card == ".ends":
            if current is None:
                raise NetlistError(f"{path}:{number}: .ends without .subckt")
            subckts[current.name.lower()] = current
            current = None

        # devices and instances of other subckts
        elif card.startswith("x") and current is not None:
            positional = [token for token in tokens if "=" not in token]
            if positional[-1].lower() not in MODELS and len(positional) > 2 and len(positional) == len(tokens):
                instance = Instance(positional[0], positional[-1], tuple(positional[1:-1]), number)
                check_case(path, number, spellings, instance.nets)
                current.instances.append(instance)
                continue
            device = parse_device(path, number, tokens)
            check_case(path, number, spellings, [getattr(device, terminal) for terminal in TERMINALS])
            current.devices.append(device)

        # deck end
        elif card == ".end" and current is None:
            continue

        else:
            where = f"inside {current.name}" if current else "outside a subckt"
            raise NetlistError(f"{path}:{number}: {tokens[0]} is not expected {where}")

    if current is not None:
        line = starts[current.name.lower()]
        raise NetlistError(f"{path}:{line}: .subckt {current.name} has no .ends")

    # An instance names a subckt of the same file, so a misspelt model is caught here too.
    for subckt in subckts.values():
        for instance in subckt.instances:
            target = subckts.get(instance.subckt.lower())
            if target is None:
                raise NetlistError(f"{path}:{instance.line}: {instance.name} has unknown model {instance.subckt}")
            if len(target.ports) != len(instance.nets):
                raise NetlistError(f"{path}:{instance.line}: {instance.name} has {len(instance.nets)} nets, "
                                   f"{target.name} takes {len(target.ports)}")

    # selection
    found = ", ".join(f"{subckt.name} at line {starts[key]}" for key, subckt in subckts.items()) or "none"
    if name is None:
        if len(subckts) != 1:
            raise NetlistError(f"{path}: {len(subckts)} subckts, so one must be named (found {found})")
        return next(iter(subckts.values())), subckts
    if name.lower() not in subckts:
        raise NetlistError(f"{path}: no subckt {name} (found {found})")
    return subckts[name.lower()], subckts
