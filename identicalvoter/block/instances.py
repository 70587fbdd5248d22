# ------------------------------------------------------------------
# instances.py    project instances kept from synthesis to routing
# ------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

from liberty.parser import parse_liberty

KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "reg", "assign", "supply0", "supply1",
            "tri", "parameter", "localparam", "genvar", "generate", "endgenerate"}

# An instance statement starts with its master and its name, which may be escaped.
INSTANCE = re.compile(r"^\s*(?P<master>[A-Za-z_][\w$]*)\s+(?:#\s*\(.*?\)\s*)?(?P<name>\\\S+|[A-Za-z_][\w$]*)\s*\(",
                      re.DOTALL)


class InstanceError(Exception):
    pass


# ------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------

def project_cells(liberty_path):
    try:
        library = parse_liberty(Path(liberty_path).read_text())
    except OSError as error:
        raise InstanceError(f"{liberty_path}: cannot be read: {error}") from None
    cells = {str(getattr(group.args[0], "value", group.args[0])).strip('"') for group in library.get_groups("cell")}
    if not cells:
        raise InstanceError(f"{liberty_path} holds no cell")
    return cells


# Instances of a gate-level netlist by name, with their masters. An escaped name loses
# its backslash, so that both writers' spellings compare equal.
def instances(path, top):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise InstanceError(f"{path}: cannot be read: {error}") from None
    text   = re.sub(r"(?s)/\*.*?\*/|//[^\n]*|\(\*.*?\*\)", " ", text)
    module = re.search(rf"(?s)\bmodule\s+{re.escape(top)}\b(.*?)\bendmodule\b", text)
    if not module:
        raise InstanceError(f"{path}: no module {top}")

    found = {}
    for statement in module.group(1).split(";")[1:]:
        words = statement.split()
        if not words or words[0] in KEYWORDS:
            continue
        match = INSTANCE.match(statement)
        if not match:
            raise InstanceError(f"{path}: cannot read the statement {' '.join(words)[:80]!r}")
        name = match.group("name").lstrip("\\")
        if name in found:
            raise InstanceError(f"{path}: two instances are named {name}")
        found[name] = match.group("master")
    return found


# ------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------

def differences(synthesised, routed, cells):
    before = {name: master for name, master in synthesised.items() if master in cells}
    after  = {name: master for name, master in routed.items() if master in cells or name in before}
    found  = []
    for name in sorted(set(before) | set(after)):
        if name not in after:
            found.append(f"{name} ({before[name]}) is missing from the routed netlist")
        elif name not in before:
            found.append(f"{name} ({after[name]}) is in the routed netlist only")
        elif before[name] != after[name]:
            found.append(f"{name} is {before[name]} after synthesis and {after[name]} after routing")
    return before, found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="identicalvoter.block.instances")
    parser.add_argument("synthesised")
    parser.add_argument("routed")
    parser.add_argument("--liberty", required=True)
    parser.add_argument("--top", required=True)
    arguments = parser.parse_args(argv)

    try:
        cells = project_cells(arguments.liberty)
        before, found = differences(instances(arguments.synthesised, arguments.top),
                                    instances(arguments.routed, arguments.top), cells)
    except InstanceError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if not before:
        print("error: the synthesised netlist holds no instance of the project's cells", file=sys.stderr)
        return 1
    for line in found:
        print(f"instances: {line}")
    print(f"instances: {len(before)} of the project's instances after synthesis, {len(found)} differences")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
