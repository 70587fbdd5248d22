# ------------------------------------------------------------------
# recipe_bad_dont_use.py    recipe case with dont_use given as text
# ------------------------------------------------------------------

DIRECTIONS = {
    "A": "input",
    "X": "output",
}

FOOTPRINT = "case_tfilt"
DONT_USE  = "yes"
