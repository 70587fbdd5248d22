# ------------------------------------------------------------------
# ring_delay_halved.py    fault: half the ring stage delay in the Liberty
# ------------------------------------------------------------------

# Deliberate test bug: halves the A to Y delay tables of idv_mai3_1 in the built
# Liberty of every corner, so that the ring bench predicts about half the period.
# spec:ring_period must fail under it.

import sys
from pathlib import Path

from liberty.parser import parse_liberty

CELL = "idv_mai3_1"


def halve(path):
    library = parse_liberty(path.read_text())
    halved  = 0
    for cell in library.get_groups("cell"):
        if str(getattr(cell.args[0], "value", cell.args[0])).strip('"') != CELL:
            continue
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                if "related_pin" in timing and str(timing["related_pin"].value) == "A":
                    for kind in ("cell_rise", "cell_fall"):
                        table = timing.get_group(kind)
                        table.set_array("values", table.get_array("values") * 0.5)
                        halved += 1
    if not halved:
        sys.exit(f"{path}: no A to Y delay table of {CELL} to halve")
    header, _, _ = path.read_text().partition("library (")
    path.write_text(header + str(library) + "\n")
    print(f"halved {halved} delay tables of {CELL} in {path}")


paths = sorted(Path("build/lib").glob("*/identicalvoter_*.lib"))
if not paths:
    sys.exit("no built Liberty under build/lib")
for path in paths:
    halve(path)
