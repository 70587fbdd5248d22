# ------------------------------------------------------------------
# test_template.py    row template against the kit's sg13g2_inv_1
# ------------------------------------------------------------------

import re
import xml.etree.ElementTree as ElementTree

import pytest

from identicalvoter.layout import template
from identicalvoter.layout.template import KIT_CELL, KIT_GDS, TemplateError, compare, measure_kit_cell, template_values

KIT_LAYERS   = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
KIT_CELL_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
KIT_TECH_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
FLOW_TRACKS  = "platforms/ihp-sg13g2/make_tracks.tcl"


def lef_block(text, kind, name):
    block = re.search(rf"^{kind}\s+{name}\s*$(.*?)^END\s+{name}\s*$", text, re.S | re.M)
    assert block, f"no {kind} {name}"
    return block[1]


def numeric_keys():
    return [key for key, value in template_values().items() if not isinstance(value, bool)]


# ------------------------------------------------------------------
# kit measurement
# ------------------------------------------------------------------

def test_kit_cell_matches_template(pdk_root):
    measured = measure_kit_cell(pdk_root / KIT_GDS, KIT_CELL)
    assert compare(measured, template_values()) == []


@pytest.mark.parametrize("key", numeric_keys())
def test_changed_value_reported(pdk_root, key):
    expected = template_values()
    value = expected[key]
    expected[key] = (value[0] + 0.01, *value[1:]) if isinstance(value, tuple) else value + 0.01
    mismatches = compare(measure_kit_cell(pdk_root / KIT_GDS, KIT_CELL), expected)
    assert len(mismatches) == 1 and mismatches[0].startswith(f"{key}:")


def test_missing_cell(pdk_root):
    with pytest.raises(TemplateError, match="sg13g2_nosuch_1"):
        measure_kit_cell(pdk_root / KIT_GDS, "sg13g2_nosuch_1")


def test_missing_gds(tmp_path):
    with pytest.raises(TemplateError, match="nokit"):
        measure_kit_cell(tmp_path / "nokit" / "cells.gds", KIT_CELL)


# ------------------------------------------------------------------
# site, layers and tracks
# ------------------------------------------------------------------

def test_site(pdk_root):
    site = lef_block((pdk_root / KIT_CELL_LEF).read_text(), "SITE", template.SITE_NAME)
    size = re.search(r"SIZE\s+(\S+)\s+BY\s+(\S+)", site)
    assert size and (float(size[1]), float(size[2])) == (template.SITE_WIDTH, template.HEIGHT)


def test_layers(pdk_root):
    root = ElementTree.parse(pdk_root / KIT_LAYERS).getroot()
    kit = {entry.findtext("name"): entry.findtext("source") for entry in root.iter("properties")}
    for name, (layer, datatype) in template.LAYERS.items():
        assert kit.get(name) == f"{layer}/{datatype}", name


def test_tracks(pdk_root, flow_home):
    lef = (pdk_root / KIT_TECH_LEF).read_text()
    tracks = (flow_home / FLOW_TRACKS).read_text()
    for layer, (direction, pitch) in template.TRACKS.items():
        assert re.search(rf"DIRECTION\s+{direction.upper()}\s*;", lef_block(lef, "LAYER", layer)), layer
        axis = "y" if direction == "horizontal" else "x"
        stock = re.search(rf"make_tracks {layer} .*-{axis}_pitch (\S+)", tracks)
        assert stock and float(stock[1]) == pitch, layer
