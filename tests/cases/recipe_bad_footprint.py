# ------------------------------------------------------------------
# recipe_bad_footprint.py    recipe case with a footprint of two words
# ------------------------------------------------------------------

DIRECTIONS = {
    "A": "input",
    "X": "output",
}

FOOTPRINT = "two words"
DONT_USE  = True
