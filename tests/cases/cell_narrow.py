# ------------------------------------------------------------------
# cell_narrow.py    recipe that no placement can meet
# ------------------------------------------------------------------

DIRECTIONS = {
    "A": "input",
    "B": "input",
    "Y": "output",
}

MAX_COLUMNS = 1
