# ------------------------------------------------------------------
# cell_slices.py    recipe of the test slices
# ------------------------------------------------------------------

DIRECTIONS = {
    "D": "input",
    "Q": "output",
}

LABELS = {
    "cell_slices_buffer": ("n",),
}
