# ------------------------------------------------------------------
# test_rules.py    rule table against the kit's rule values
# ------------------------------------------------------------------

import json
from pathlib import Path

import pytest

from identicalvoter.layout.rules import KIT_RULE_FILE, RULE_KEY, RULE_NAMES, RuleError, Rules

CASES = Path(__file__).resolve().parent / "cases"


def kit_copy(pdk_root, tmp_path, change):
    table = json.loads((pdk_root / KIT_RULE_FILE).read_text())
    change(table[RULE_KEY])
    path = tmp_path / "rules.json"
    path.write_text(json.dumps(table))
    return path


# ------------------------------------------------------------------
# kit file
# ------------------------------------------------------------------

def test_kit_holds_every_name(pdk_root):
    rules = Rules.load()
    for name in RULE_NAMES:
        assert rules[name] > 0, name


def test_grid_and_units(pdk_root):
    rules = Rules.load()
    assert rules["grid"] == 0.005
    assert rules.snap(0.1234) == 0.125
    assert rules.snap(-0.1226) == -0.125
    assert rules.um_to_dbu(rules["M1_b"]) == 180


def test_unused_name_refused(pdk_root):
    with pytest.raises(RuleError, match="M9_z"):
        Rules.load()["M9_z"]


# ------------------------------------------------------------------
# broken files
# ------------------------------------------------------------------

def test_missing_name(pdk_root, tmp_path):
    path = kit_copy(pdk_root, tmp_path, lambda table: table.pop("Cnt_g2"))
    with pytest.raises(RuleError, match="Cnt_g2"):
        Rules.load(path)


def test_non_numeric_value(pdk_root, tmp_path):
    path = kit_copy(pdk_root, tmp_path, lambda table: table.update(M1_b="0.18um"))
    with pytest.raises(RuleError, match="M1_b"):
        Rules.load(path)


def test_garbled_file():
    with pytest.raises(RuleError, match="rules_garbled.json"):
        Rules.load(CASES / "rules_garbled.json")


def test_missing_table(tmp_path):
    path = tmp_path / "rules.json"
    path.write_text(json.dumps({"lvs_rules": {}}))
    with pytest.raises(RuleError, match=RULE_KEY):
        Rules.load(path)


def test_missing_file(tmp_path):
    with pytest.raises(RuleError, match="absent.json"):
        Rules.load(tmp_path / "absent.json")


def test_wrong_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(RuleError, match="nokit"):
        Rules.load()


def test_no_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuleError, match="PDK_ROOT"):
        Rules.load()
