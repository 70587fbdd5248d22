# ------------------------------------------------------------------
# template.py    CoreSite row template and its kit measurement
# ------------------------------------------------------------------

from pathlib import Path

import klayout.db as db

# ------------------------------------------------------------------
# template (um, y from the cell's lower edge)
# ------------------------------------------------------------------

HEIGHT            = 3.78
SITE_NAME         = "CoreSite"
SITE_WIDTH        = 0.48
RAIL_WIDTH        = 0.44
NWELL_Y           = (1.75, 4.17)
NWELL_OVERHANG    = 0.24
PSD_PMOS_Y        = (1.76, 3.60)
PSD_TIE_Y         = (-0.18, 0.18)
PSD_OVERHANG      = 0.07
TIE_VSS_Y         = (-0.15, 0.15)
TIE_VDD_Y         = (3.63, 3.93)
TIE_CONTACT_PITCH = 0.48
TIE_CONTACT_FIRST = 0.16
PIN_WIDTH_MIN     = 0.23

LAYERS = {
    "Activ.drawing":       (1, 0),
    "GatPoly.drawing":     (5, 0),
    "Cont.drawing":        (6, 0),
    "Metal1.drawing":      (8, 0),
    "Metal1.pin":          (8, 2),
    "Metal1.text":         (8, 25),
    "Via1.drawing":        (19, 0),
    "Metal2.drawing":      (10, 0),
    "Metal2.pin":          (10, 2),
    "Metal2.text":         (10, 25),
    "Via2.drawing":        (29, 0),
    "Metal3.drawing":      (30, 0),
    "pSD.drawing":         (14, 0),
    "NWell.drawing":       (31, 0),
    "prBoundary.boundary": (189, 4),
}

# The block keeps the platform's make_tracks.tcl. The kit's tech LEF gives the
# two pitches the other way round, so its PITCH values are not used.
TRACKS = {
    "Metal1": ("horizontal", 0.48),
    "Metal2": ("vertical",   0.42),
}

KIT_GDS  = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
KIT_CELL = "sg13g2_inv_1"


class TemplateError(Exception):
    pass


def template_values():
    return {
        "boundary_origin":       (0.0, 0.0),
        "height":                HEIGHT,
        "width_past_sites":      0.0,
        "nwell_y":               NWELL_Y,
        "nwell_overhang":        (NWELL_OVERHANG, NWELL_OVERHANG),
        "psd_pmos_y":            PSD_PMOS_Y,
        "psd_pmos_overhang":     (PSD_OVERHANG, PSD_OVERHANG),
        "psd_tie_y":             PSD_TIE_Y,
        "psd_tie_overhang":      (PSD_OVERHANG, PSD_OVERHANG),
        "rail_vss_y":            0.0,
        "rail_vdd_y":            HEIGHT,
        "rail_vss_width":        RAIL_WIDTH,
        "rail_vdd_width":        RAIL_WIDTH,
        "rail_vss_overhang":     (0.0, 0.0),
        "rail_vdd_overhang":     (0.0, 0.0),
        "tie_vss_y":             TIE_VSS_Y,
        "tie_vdd_y":             TIE_VDD_Y,
        "tie_vss_overhang":      (0.0, 0.0),
        "tie_vdd_overhang":      (0.0, 0.0),
        "tie_vss_contact_first": TIE_CONTACT_FIRST,
        "tie_vdd_contact_first": TIE_CONTACT_FIRST,
        "tie_vss_contact_pitch": TIE_CONTACT_PITCH,
        "tie_vdd_contact_pitch": TIE_CONTACT_PITCH,
        "pin_width_min":         PIN_WIDTH_MIN,
        "pins_labelled":         True,
    }


# ------------------------------------------------------------------
# measurement of a kit cell
# ------------------------------------------------------------------

def measure_kit_cell(gds_path, cell_name):
    gds_path = Path(gds_path)
    if not gds_path.is_file():
        raise TemplateError(f"{gds_path}: no such GDS file")
    layout = db.Layout()
    layout.read(str(gds_path))
    if not layout.has_cell(cell_name):
        raise TemplateError(f"{gds_path}: no cell {cell_name}")
    cell = layout.cell(cell_name)

    def shapes(name):
        index = layout.find_layer(*LAYERS[name])
        if index is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(index)).merged()

    def labels(name):
        index = layout.find_layer(*LAYERS[name])
        if index is None:
            return []
        return list(db.Texts(cell.begin_shapes_rec(index)).each())

    def only(boxes, what):
        if len(boxes) != 1:
            raise TemplateError(f"{cell_name}: {len(boxes)} {what}, expected one")
        return boxes[0]

    def boxes(region):
        return [polygon.bbox() for polygon in region.each()]

    # boundary
    boundary = only(boxes(shapes("prBoundary.boundary")), "prBoundary shapes")
    left, bottom, right, top = boundary.left, boundary.bottom, boundary.right, boundary.top

    def um(value):
        return round(value * layout.dbu, 6)

    def span_y(box):
        return (um(box.bottom - bottom), um(box.top - bottom))

    def overhang(box):
        return (um(left - box.left), um(box.right - right))

    def crosses(box, y):
        return box.bottom < y < box.top

    # wells and implant
    nwell = only(boxes(shapes("NWell.drawing")), "NWell shapes")
    psd = boxes(shapes("pSD.drawing"))
    psd_tie = only([box for box in psd if crosses(box, bottom)], "pSD shapes across the lower edge")
    psd_pmos = only([box for box in psd if box.overlaps(nwell)], "pSD shapes in the NWell")

    # ties and their contacts
    activ = boxes(shapes("Activ.drawing"))
    tie_vss = only([box for box in activ if crosses(box, bottom)], "Activ shapes across the lower edge")
    tie_vdd = only([box for box in activ if crosses(box, top)], "Activ shapes across the upper edge")
    contacts = boxes(shapes("Cont.drawing"))

    def contact_row(tie):
        edges = sorted({box.left for box in contacts if tie.contains(box.p1) and tie.contains(box.p2)})
        if len(edges) < 2:
            raise TemplateError(f"{cell_name}: {len(edges)} tie contacts, expected two or more")
        largest_gap = max(second - first for first, second in zip(edges, edges[1:]))
        return um(edges[0] - left), um(largest_gap)

    vss_first, vss_pitch = contact_row(tie_vss)
    vdd_first, vdd_pitch = contact_row(tie_vdd)

    # pins and labels
    pins = list(shapes("Metal1.pin").each())
    texts = labels("Metal1.text")
    named = {text.string: pin for text in texts for pin in pins if pin.inside(text.position())}
    every_pin_named = all(any(pin.inside(text.position()) for text in texts) for pin in pins)
    every_text_on_pin = all(any(pin.inside(text.position()) for pin in pins) for text in texts)
    pins_labelled = bool(pins) and every_pin_named and every_text_on_pin

    rails = {}
    for net in ("VSS", "VDD"):
        if net not in named:
            raise TemplateError(f"{cell_name}: no Metal1 pin labelled {net}")
        rails[net] = named[net].bbox()

    signals = [pin for name, pin in named.items() if name not in rails]
    if not signals:
        raise TemplateError(f"{cell_name}: no signal pins")
    for pin in signals:
        if not pin.is_box():
            raise TemplateError(f"{cell_name}: signal pin at {pin.bbox()} is not a box")
    pin_width_min = min(min(pin.bbox().width(), pin.bbox().height()) for pin in signals)

    return {
        "boundary_origin":       (um(left), um(bottom)),
        "height":                um(top - bottom),
        "width_past_sites":      um((right - left) % round(SITE_WIDTH / layout.dbu)),
        "nwell_y":               span_y(nwell),
        "nwell_overhang":        overhang(nwell),
        "psd_pmos_y":            span_y(psd_pmos),
        "psd_pmos_overhang":     overhang(psd_pmos),
        "psd_tie_y":             span_y(psd_tie),
        "psd_tie_overhang":      overhang(psd_tie),
        "rail_vss_y":            um(rails["VSS"].center().y - bottom),
        "rail_vdd_y":            um(rails["VDD"].center().y - bottom),
        "rail_vss_width":        um(rails["VSS"].height()),
        "rail_vdd_width":        um(rails["VDD"].height()),
        "rail_vss_overhang":     overhang(rails["VSS"]),
        "rail_vdd_overhang":     overhang(rails["VDD"]),
        "tie_vss_y":             span_y(tie_vss),
        "tie_vdd_y":             span_y(tie_vdd),
        "tie_vss_overhang":      overhang(tie_vss),
        "tie_vdd_overhang":      overhang(tie_vdd),
        "tie_vss_contact_first": vss_first,
        "tie_vdd_contact_first": vdd_first,
        "tie_vss_contact_pitch": vss_pitch,
        "tie_vdd_contact_pitch": vdd_pitch,
        "pin_width_min":         um(pin_width_min),
        "pins_labelled":         pins_labelled,
    }


# ------------------------------------------------------------------
# comparison
# ------------------------------------------------------------------

def _agree(measured, expected, tolerance):
    if isinstance(expected, tuple) or isinstance(measured, tuple):
        return (isinstance(measured, tuple) and isinstance(expected, tuple)
                and len(measured) == len(expected)
                and all(_agree(m, e, tolerance) for m, e in zip(measured, expected)))
    if isinstance(expected, bool) or isinstance(measured, bool):
        return measured is expected
    return abs(measured - expected) <= tolerance


def compare(measured, expected, tolerance=0.001):
    mismatches = []
    for key in sorted(expected.keys() | measured.keys()):
        if key not in measured:
            mismatches.append(f"{key}: not measured")
        elif key not in expected:
            mismatches.append(f"{key}: not in the template")
        elif not _agree(measured[key], expected[key], tolerance):
            mismatches.append(f"{key}: kit {measured[key]}, template {expected[key]}")
    return mismatches
