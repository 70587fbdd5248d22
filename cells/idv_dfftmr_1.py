# ------------------------------------------------------------------
# idv_dfftmr_1.py    recipe: pins, slices, storage labels, footprint
# ------------------------------------------------------------------

DIRECTIONS = {
    "D":   "input",
    "CLK": "input",
    "Q":   "output",
}

# Generator settings of each slice. A copy routes only with split gate lines off and
# band trunks on Metal2 inside it (design review G1). Its clock inverters take an
# edge column, the side that faces another copy. With its input inverter and input
# switch held at the other edge as well, no order of 40 routed, so only the clock
# inverters are held there. Every order of a copy is unsat on Metal1 alone (design
# review F2), so its routing runs the solve that has Metal2 alone.
SLICES = {
    "idv_dfftmr_copy": {
        "SPLIT_GATE_LINES":    False,
        "METAL2_BAND":         True,
        "MAX_COLUMNS":         16,
        "CONFLICT_LIMIT":      20_000,
        "LINEARIZATION_LEVEL": 0,
        "EDGES":               (("XCN0", "XCP0", "XCN1", "XCP1"),),
        "SOLVES":              ("poly_metal1_metal2",),
    },
    "idv_dfftmr_voter": {},
}

# storage nodes, labelled in the top cell
LABELS = {
    "idv_dfftmr_copy": ("m", "mb", "s", "sb"),
}

FOOTPRINT = "idv_dfftmr"
