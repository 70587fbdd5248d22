# ------------------------------------------------------------------
# pending.py    brief rows of the pending list against the plan
# ------------------------------------------------------------------

import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

# ------------------------------------------------------------------
# Plan items
# ------------------------------------------------------------------

KINDS = ("cell", "study", "fault", "next", "review", "generator")


@dataclass(frozen=True)
class Item:
    kind:    str
    name:    str
    cells:   tuple = ()
    benches: tuple = ()
    files:   tuple = ()
    fault:   str   = ""

    @property
    def key(self):
        return f"brief:{self.kind}:{self.name}"

    @property
    def has_signs(self):
        return bool(self.cells or self.benches or self.files or self.fault)


def cell(name):
    return Item("cell", name, cells=(name,))


# A fault is named by its name key, or else by the file name of its patch.
def fault(name):
    return Item("fault", name, fault=name)


# An item is built when every sign it has is present. An item with no sign stays
# open, and the issue that builds its part gives it a sign here.
PLAN = (
    cell("idv_dfftmr_1"),
    cell("idv_maj3_1"),
    cell("idv_mai3_1"),
    cell("idv_tfilt_s_1"),
    cell("idv_dfftmrr_1"),
    cell("idv_dfftmrfb_1"),
    cell("idv_maj3_2"),
    cell("idv_maj3_4"),
    cell("idv_maj3e_1"),
    cell("idv_tfilt_l_1"),

    Item("study", "copies",     benches=("copies_dfftmr", "copies_dfftmrr", "copies_dfftmrfb")),
    Item("study", "upsets",     benches=("upset_dfftmr", "upset_dfftmrr", "upset_dfftmrfb")),
    Item("study", "filters",    benches=("tfilt_s", "tfilt_l")),
    Item("study", "ring",       benches=("ring",)),
    Item("study", "comparison", files=("identicalvoter/studies/compare_flipflop.py",)),
    Item("study", "gate_level", files=("benches/gate_level.v",)),
    Item("study", "shuttle",    files=("block/config.mk",)),

    fault("d_cut_one_copy"),
    fault("flag_tied_to_a"),
    fault("ring_delay_halved"),
    fault("delay_line_bypassed"),
    fault("specify_delay_changed"),
    fault("voter_input_shorted"),

    Item("next", "scan_variants"),
    Item("next", "enable_variants"),
    Item("next", "thick_oxide_row"),
    Item("next", "monte_carlo"),

    Item("review", "constraints_all_copies", files=("identicalvoter/models/sequential.py",)),
    Item("review", "dont_touch", files=("block/dont_touch.tcl", "identicalvoter/block/instances.py")),
    Item("review", "loop_voter_spacing"),

    Item("generator", "split_switch_pairs"),
    Item("generator", "pin_room"),
    Item("generator", "shared_slot_count"),
    Item("generator", "boolean_encoding", files=("identicalvoter/layout/boolean.py",)),
    Item("generator", "time_idv_dfftmr_1"),
    Item("generator", "time_idv_mai3_1"),
    Item("generator", "time_idv_tfilt_s_1"),
)

# ------------------------------------------------------------------
# Row keys
# ------------------------------------------------------------------

CHECKS = (
    "lock", "drc", "abutment", "lvs", "pex", "lef", "original", "routed",
    "logic", "liberty", "arcs", "spec", "rebuilt", "goals", "faults",
)

BRIEF_KEY   = re.compile(r"brief:([a-z]+):([A-Za-z0-9_]+)")
SIGNOFF_KEY = re.compile(r"([^:\s]+):([a-z]+):(\S+)")


class Unreadable(Exception):
    pass


# ------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------

def load_toml(path):
    try:
        with open(path, "rb") as file:
            return tomllib.load(file)
    except FileNotFoundError:
        raise Unreadable(f"{path}: there is no such file") from None
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise Unreadable(f"{path}: cannot be read: {error}") from None


def as_list(value, what):
    if isinstance(value, str):
        return [value]
    if isinstance(value, list) and all(isinstance(entry, str) for entry in value):
        return value
    raise Unreadable(f"{what} is not a string or a list of strings")


def tables(config, key, what):
    value = config.get(key, [])
    if not isinstance(value, list) or not all(isinstance(entry, dict) for entry in value):
        raise Unreadable(f"{what}: [[{key}]] is not a list of tables")
    return value


def read_configuration(config_path, root):
    built = {"cells": set(), "benches": set(), "faults": set()}
    has_library = False
    queue, seen = [Path(config_path)], set()

    # the file and everything it includes
    while queue:
        path = queue.pop()
        if path.resolve() in seen:
            continue
        seen.add(path.resolve())
        config = load_toml(path)

        library = config.get("library", {})
        if not isinstance(library, dict):
            raise Unreadable(f"{path}: [library] is not a table")
        if "cells" in library:
            built["cells"] |= set(as_list(library["cells"], f"{path}: [library] cells"))
            has_library = True
        for entry in tables(config, "cell", path):
            built["cells"].add(str(entry.get("name", "")))
        for entry in tables(config, "bench", path):
            built["benches"].add(str(entry.get("name", "")))
        for entry in tables(config, "fault", path):
            if "name" in entry:
                built["faults"].add(str(entry["name"]))
            elif "patch" in entry:
                built["faults"].add(Path(str(entry["patch"])).stem)

        for include in as_list(config.get("include", []), f"{path}: include"):
            queue.append(Path(root) / include)

    if not has_library:
        raise Unreadable(f"{config_path}: no [library] cells list")
    return built


def is_built(item, built, root):
    if not item.has_signs:
        return False
    return (all(name in built["cells"] for name in item.cells)
            and all(name in built["benches"] for name in item.benches)
            and all((Path(root) / name).is_file() for name in item.files)
            and (not item.fault or item.fault in built["faults"]))


# ------------------------------------------------------------------
# Pending list
# ------------------------------------------------------------------

def read_pending(pending_path):
    try:
        text = Path(pending_path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise Unreadable(f"{pending_path}: there is no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise Unreadable(f"{pending_path}: cannot be read: {error}") from None

    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        key, *reason = line.split(None, 1)
        rows.append((number, key, reason[0] if reason else ""))
    return rows


def row_problem(key, reason, name, plan_keys):
    if not reason:
        return f"{key}: the row gives no reason"

    if key.startswith("brief:"):
        match = BRIEF_KEY.fullmatch(key)
        if not match or match.group(1) not in KINDS:
            return f"{key}: a brief row is keyed brief:KIND:NAME, KIND one of {', '.join(KINDS)}"
        if key not in plan_keys:
            return f"{key}: no such item in the plan"
        return None

    match = SIGNOFF_KEY.fullmatch(key)
    if not match:
        return f"{key}: neither brief:KIND:NAME nor {name}:CHECK:ITEM"
    if match.group(1) != name:
        return f"{key}: signoff rows of this configuration begin with {name}"
    if match.group(2) not in CHECKS:
        return f"{key}: {match.group(2)} is not a check of a cell library"
    if "*" in match.group(3):
        return f"{key}: a row names one item, without a wildcard"
    return None


# ------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------

def check(pending_path, config_path, root=None):
    config_path = Path(config_path)
    root = Path(root) if root else config_path.resolve().parent.parent
    name = config_path.stem
    plan_keys = {item.key for item in PLAN}

    # inputs
    try:
        built = read_configuration(config_path, root)
        rows = read_pending(pending_path)
    except Unreadable as error:
        return [str(error)]

    # rows one by one
    problems, keys = [], set()
    for number, key, reason in rows:
        problem = row_problem(key, reason, name, plan_keys)
        if key in keys:
            problem = f"{key}: the key is listed twice"
        if problem:
            problems.append(f"{pending_path}:{number}: {problem}")
        keys.add(key)

    # rows against the plan
    for item in PLAN:
        done = is_built(item, built, root)
        if done and item.key in keys:
            problems.append(f"{item.key}: the item is built, so its row must be removed")
        if not done and item.key not in keys:
            problems.append(f"{item.key}: the item is not built and has no row")
    return problems
