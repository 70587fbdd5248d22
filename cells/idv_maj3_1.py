# ------------------------------------------------------------------
# idv_maj3_1.py    recipe: pin directions and footprint
# ------------------------------------------------------------------

DIRECTIONS = {
    "A": "input",
    "B": "input",
    "C": "input",
    "Y": "output",
}

# Every drive of the voter shares one footprint, so that footprint matching swaps a
# voter only for another drive of itself.
FOOTPRINT = "idv_maj3"
