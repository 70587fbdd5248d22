# ------------------------------------------------------------------
# idv_tfilt_s_1.py    recipe: pins, generator settings, Liberty attributes
# ------------------------------------------------------------------

DIRECTIONS = {
    "A": "input",
    "X": "output",
}

# Placement effort. The filter has 29 devices, and CP-SAT's default linear
# relaxation makes each conflict about three times slower on a row this long.
MAX_COLUMNS         = 20
CONFLICT_LIMIT      = 20_000
LINEARIZATION_LEVEL = 0

# Nets that pass the delay line may take a horizontal Metal2 track. The filters are
# drawn with Metal2 inside the cell, so their routing runs the solve with Metal2 alone.
METAL2_BAND = True
SOLVES      = ("poly_metal1_metal2",)

# The filter has the function and pins of a kit buffer. Its own footprint keeps
# footprint matching from swapping it, and dont_use keeps repair from inserting it.
FOOTPRINT = "idv_tfilt_s"
DONT_USE  = True
