# ------------------------------------------------------------------
# idv_maj3_1.py    recipe: pin directions and footprint
# ------------------------------------------------------------------

DIRECTIONS = {
    "A": "input",
    "B": "input",
    "C": "input",
    "Y": "output",
}

# The voters use poly and Metal1 alone, so their routing ends with the first solve.
SOLVES = ("poly_metal1",)

# Every drive of the voter shares one footprint, so that footprint matching swaps a
# voter only for another drive of itself.
FOOTPRINT = "idv_maj3"
