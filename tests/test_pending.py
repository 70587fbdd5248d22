# ------------------------------------------------------------------
# test_pending.py    pending list against the plan
# ------------------------------------------------------------------

from pathlib import Path

from identicalvoter.pending import check

ROOT    = Path(__file__).resolve().parent.parent
CASES   = ROOT / "tests" / "cases"
LIBRARY = CASES / "library.toml"


def check_case(pending, config=LIBRARY):
    return check(CASES / pending, config, root=CASES)


# ------------------------------------------------------------------
# Project files
# ------------------------------------------------------------------

def test_project_files():
    assert check(ROOT / "signoff" / "pending", ROOT / "signoff" / "identicalvoter.toml") == []


# ------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------

def test_clean_case():
    assert check_case("clean.pending") == []


def test_built_cell_with_row():
    assert check_case("built_cell.pending") == [
        "brief:cell:idv_maj3_1: the item is built, so its row must be removed",
    ]


def test_unbuilt_cell_without_row():
    assert check_case("unbuilt_cell.pending") == [
        "brief:cell:idv_dfftmr_1: the item is not built and has no row",
    ]


def test_malformed_rows():
    problems = check_case("malformed.pending")
    keys = [problem.split(": ")[1] for problem in problems]
    assert keys == [
        "library:goals:idv_maj3e_1.area_um2",
        "brief:cell:idv_maj3_2",
        "brief:block:idv_maj3_1",
        "brief:cell:idv_inv_1",
        "idv_maj3_1:spec",
        "identicalvoter:spec:ring_period",
        "library:timing:run",
        "library:spec:*",
    ]


# A fault with a name and a build that damages a built file, and no patch, is built.
def test_named_fault_without_patch(tmp_path):
    config = tmp_path / "library.toml"
    config.write_text(LIBRARY.read_text() + '\n[[fault]]\nname = "ring_delay_halved"\nbuild = "true"\n'
                      'fails = "spec:ring_period"\n')
    pending = tmp_path / "clean.pending"
    pending.write_text((CASES / "clean.pending").read_text())
    assert check(pending, config, root=CASES) == [
        "brief:fault:ring_delay_halved: the item is built, so its row must be removed",
    ]


def test_missing_pending(tmp_path):
    problems = check(tmp_path / "pending", LIBRARY, root=CASES)
    assert len(problems) == 1 and "there is no such file" in problems[0]


def test_garbled_configuration():
    problems = check_case("clean.pending", CASES / "garbled.toml")
    assert len(problems) == 1 and "cannot be read" in problems[0]
