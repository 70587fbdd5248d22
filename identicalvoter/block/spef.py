# ------------------------------------------------------------------
# spef.py    reader of the routed block's wire parasitics
# ------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from pathlib import Path

UNITS  = {"PF": 1e-12, "FF": 1e-15, "NF": 1e-9, "OHM": 1.0, "KOHM": 1e3}
HEADER = {"*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW", "*DIVIDER",
          "*DELIMITER", "*BUS_DELIMITER", "*T_UNIT", "*L_UNIT"}


class SpefError(Exception):
    pass


# ------------------------------------------------------------------
# Contents, in farads and ohms
# ------------------------------------------------------------------

# A node is a port name, INSTANCE:PIN or NET:NUMBER, with every name mapped back.
@dataclass
class Net:
    name:        str
    total:       float
    connections: list = field(default_factory=list)
    grounded:    list = field(default_factory=list)
    coupled:     list = field(default_factory=list)
    resistors:   list = field(default_factory=list)

    @property
    def wire_capacitance(self):
        return sum(value for _, value in self.grounded) + sum(value for *_, value in self.coupled)


@dataclass(frozen=True)
class Connection:
    node:      str
    direction: str
    master:    str = None


def unescape(name):
    return re.sub(r"\\(.)", r"\1", name)


# ------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------

def read(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SpefError(f"{path}: cannot be read: {error}") from None

    names = {}
    units = {"C": None, "R": None}
    nets  = {}
    net, section = None, None

    def node(token, number):
        if token.startswith("*"):
            key, _, pin = token[1:].partition(":")
            if key not in names:
                raise SpefError(f"{path}:{number}: {token} is not in the name map")
            return names[key] + (f":{pin}" if pin else "")
        return unescape(token)

    def value(token, unit, number):
        try:
            return float(token) * units[unit]
        except ValueError:
            raise SpefError(f"{path}:{number}: {token!r} is no number") from None

    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words or line.startswith("//"):
            continue
        keyword = words[0]

        # header and name map
        if keyword in ("*C_UNIT", "*R_UNIT"):
            if len(words) != 3 or words[2].upper() not in UNITS:
                raise SpefError(f"{path}:{number}: cannot read the unit {line.strip()!r}")
            units[keyword[1]] = float(words[1]) * UNITS[words[2].upper()]
        elif keyword in ("*NAME_MAP", "*PORTS"):
            section = keyword
        elif net is None and section == "*NAME_MAP" and re.fullmatch(r"\*\d+", keyword):
            if len(words) != 2:
                raise SpefError(f"{path}:{number}: cannot read the name map entry {line.strip()!r}")
            names[keyword[1:]] = unescape(words[1])

        # nets
        elif keyword == "*D_NET":
            if None in units.values():
                raise SpefError(f"{path}:{number}: a net comes before the capacitance and resistance units")
            if len(words) != 3:
                raise SpefError(f"{path}:{number}: cannot read {line.strip()!r}")
            net = Net(node(words[1], number), value(words[2], "C", number))
            section = None
        elif keyword in ("*CONN", "*CAP", "*RES") and net is not None:
            section = keyword
        elif keyword == "*END" and net is not None:
            if net.name in nets:
                raise SpefError(f"{path}:{number}: net {net.name} is given twice")
            nets[net.name] = net
            net, section = None, None
        elif net is not None and section == "*CONN" and keyword in ("*I", "*P"):
            if len(words) < 3 or words[2] not in ("I", "O", "B"):
                raise SpefError(f"{path}:{number}: cannot read the connection {line.strip()!r}")
            master = words[words.index("*D") + 1] if "*D" in words[:-1] else None
            net.connections.append(Connection(node(words[1], number), words[2], master))
        elif net is not None and section == "*CAP" and len(words) in (3, 4):
            if len(words) == 3:
                net.grounded.append((node(words[1], number), value(words[2], "C", number)))
            else:
                net.coupled.append((node(words[1], number), node(words[2], number), value(words[3], "C", number)))
        elif net is not None and section == "*RES" and len(words) == 4:
            net.resistors.append((node(words[1], number), node(words[2], number), value(words[3], "R", number)))
        elif net is None and keyword in HEADER:
            continue
        elif net is None and section == "*PORTS" and len(words) >= 2 and words[1] in ("I", "O", "B"):
            continue
        else:
            raise SpefError(f"{path}:{number}: cannot read {line.strip()!r}")

    if net is not None:
        raise SpefError(f"{path}: net {net.name} has no *END")
    if not nets:
        raise SpefError(f"{path} holds no net")
    return nets
