# ------------------------------------------------------------------
# test_build.py    cell build from schematic to GDS and LEF
# ------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import klayout.db as db

CASES = Path(__file__).parent / "cases"


def build(folder):
    command = [sys.executable, "-m", "identicalvoter.layout.build", "cell_nand2",
               "--build", str(folder), "--cells-folder", str(CASES)]
    subprocess.run(command, check=True, capture_output=True, text=True)
    return folder / "gds" / "cell_nand2.gds", folder / "lef" / "cell_nand2.lef", folder / "reports" / "cell_nand2.txt"


# The report's CPU times differ from run to run, so its other lines are compared.
def test_rebuild_is_identical(tmp_path):
    first  = build(tmp_path / "first")
    second = build(tmp_path / "second")
    for one, other in zip(first[:2], second[:2]):
        assert one.read_bytes() == other.read_bytes(), one.name
    reports = [[line for line in path.read_text().splitlines() if not line.startswith("cpu time")]
               for path in (first[2], second[2])]
    assert reports[0] == reports[1]
    assert any(line.startswith("cpu time") for line in first[2].read_text().splitlines())


def test_views_agree(tmp_path):
    gds, lef, report = build(tmp_path)
    layout = db.Layout()
    layout.read(str(gds))
    cell  = layout.top_cell()
    width = cell.bbox_per_layer(layout.layer(189, 4)).width() * layout.dbu

    # labels on Metal1 text, one a port
    labels = {shape.text_string for shape in cell.shapes(layout.layer(8, 25)).each() if shape.is_text()}
    assert labels == {"A", "B", "Y", "VDD", "VSS"}

    # the abstract has the same size and pins
    text = lef.read_text()
    assert f"SIZE {width:g} BY 3.78 ;" in text
    for pin in ("A", "B", "Y", "VDD", "VSS"):
        assert f"PIN {pin}\n" in text
    assert "routed by   poly_metal1" in report.read_text()
