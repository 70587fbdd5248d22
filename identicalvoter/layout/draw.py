# ------------------------------------------------------------------
# draw.py    cell geometry on the kit's layers
# ------------------------------------------------------------------

from dataclasses import dataclass, field
import math

import klayout.db as db

from identicalvoter.layout import template

DBU = 0.001


@dataclass
class Drawing:
    cell:   str
    width:  float
    shapes: dict = field(default_factory=dict)
    labels: list = field(default_factory=list)
    pins:   dict = field(default_factory=dict)
    nets:   dict = field(default_factory=dict)
    wires:  dict = field(default_factory=dict)

    def box(self, layer, x1, y1, x2, y2):
        shape = db.Box(round(min(x1, x2) / DBU), round(min(y1, y2) / DBU),
                       round(max(x1, x2) / DBU), round(max(y1, y2) / DBU))
        self.shapes.setdefault(layer, db.Region()).insert(shape)
        return shape

    # a Metal2 or Metal3 wire of a known net, kept by net for the LEF's pins
    def wire(self, layer, net, x1, y1, x2, y2):
        shape = self.box(f"{layer}.drawing", x1, y1, x2, y2)
        self.wires.setdefault(net, {}).setdefault(layer, db.Region()).insert(shape)

    def merged(self, layer):
        return self.shapes.get(layer, db.Region()).merged()


# ------------------------------------------------------------------
# Row template
# ------------------------------------------------------------------

def draw_template(drawing, rules):
    width = drawing.width
    drawing.box("prBoundary.boundary", 0, 0, width, template.HEIGHT)
    drawing.box("NWell.drawing", -template.NWELL_OVERHANG, template.NWELL_Y[0],
                width + template.NWELL_OVERHANG, template.NWELL_Y[1])
    drawing.box("pSD.drawing", -template.PSD_OVERHANG, template.PSD_PMOS_Y[0],
                width + template.PSD_OVERHANG, template.PSD_PMOS_Y[1])
    drawing.box("pSD.drawing", -template.PSD_OVERHANG, template.PSD_TIE_Y[0],
                width + template.PSD_OVERHANG, template.PSD_TIE_Y[1])

    # ties and rails
    half_rail = template.RAIL_WIDTH / 2
    for tie, centre, net in ((template.TIE_VSS_Y, 0.0, "VSS"), (template.TIE_VDD_Y, template.HEIGHT, "VDD")):
        drawing.box("Activ.drawing", 0, tie[0], width, tie[1])
        drawing.box("Metal1.drawing", 0, centre - half_rail, width, centre + half_rail)
        drawing.box("Metal1.pin", 0, centre - half_rail, width, centre + half_rail)
        drawing.labels.append((net, width / 2, centre))
        middle = (tie[0] + tie[1]) / 2
        x = template.TIE_CONTACT_FIRST
        while x + rules["Cnt_a"] + rules["Cnt_c"] <= width + 1e-9:
            drawing.box("Cont.drawing", x, middle - rules["Cnt_a"] / 2, x + rules["Cnt_a"], middle + rules["Cnt_a"] / 2)
            x += template.TIE_CONTACT_PITCH


# ------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------

def draw_devices(drawing, plan, routing, rules):
    for pmos, x1, y1, x2, y2 in plan.actives:
        drawing.box("Activ.drawing", x1, y1, x2, y2)

    # gate lines, stretched to their contacts
    pad = rules["Cnt_a"] / 2 + rules["Cnt_d"]
    contacts = {(branch.column, branch.net, branch.access) for branch in routing.branches if branch.kind == "gate"}
    for line in plan.gate_lines:
        x = plan.x[line.column]
        bottom, top = line.bottom, line.top
        for column, net, row in contacts:
            if column == line.column and net == line.net:
                bottom = min(bottom, plan.y[row] - pad)
                top    = max(top, plan.y[row] + pad)
        drawing.box("GatPoly.drawing", x - line.length / 2, bottom, x + line.length / 2, top)
    for column, _, row in sorted(contacts):
        x, y = plan.x[column], plan.y[row]
        drawing.box("GatPoly.drawing", x - pad, y - pad, x + pad, y + pad)


# ------------------------------------------------------------------
# Wires
# ------------------------------------------------------------------

def contact_rows(branch, plan):
    if branch.kind == "gate":
        return [branch.access]
    if branch.strapped:
        return [branch.access]
    eligible = plan.diffusion[(branch.column, branch.kind == "pmos")][1]
    low, high = sorted((branch.access, branch.trunk))
    return [row for row in eligible if row == branch.access or low < row < high]


def draw_wires(drawing, plan, routing, rules):
    half    = rules["M1_a"] / 2
    contact = rules["Cnt_a"] / 2
    grown   = half + rules["M1_c1"]
    via     = rules["V1_a"] / 2
    landing = via + rules["V1_c"]
    endcap  = via + rules["V1_c1"]

    # A via over a contact landing has no other Metal1 of its net, so its landing runs
    # along the column far enough to hold the Metal1 area on its own. The router keeps
    # the rows above and below a via clear of other nets.
    tall = max(endcap, math.ceil(round(rules["M1_d"] / (4 * landing) / rules["grid"], 6)) * rules["grid"])

    # The kit's rule values carry no Metal2 endcap entry; the layout rules give Mn.c1 the same
    # 0.05 um as V1.c1, so the Metal1 value is used for both.
    metal2_half = rules["Mn_a"] / 2
    metal2_end  = via + rules["V1_c1"]

    nets = {}

    def metal1(net, x1, y1, x2, y2):
        nets.setdefault(net, db.Region()).insert(db.Box(round(x1 / DBU), round(y1 / DBU), round(x2 / DBU), round(y2 / DBU)))

    # nodes and the wires between them
    for (column, row), net in routing.metal1.items():
        x, y = plan.x[column], plan.y[row]
        metal1(net, x - half, y - half, x + half, y + half)
        for other in ((column + 1, row), (column, row + 1)):
            if routing.metal1.get(other) == net:
                metal1(net, x - half, y - half, plan.x[other[0]] + half, plan.y[other[1]] + half)
        if row == 0 and net == "VSS":
            metal1(net, x - half, 0, x + half, y)
        if row == len(plan.y) - 1 and net == "VDD":
            metal1(net, x - half, y, x + half, template.HEIGHT)

    # contacts with their landings
    for branch in routing.branches:
        x = plan.x[branch.column]
        for row in contact_rows(branch, plan):
            y = plan.y[row]
            drawing.box("Cont.drawing", x - contact, y - contact, x + contact, y + contact)
            if row != branch.access:
                continue
            if branch.grown:
                metal1(branch.net, x - grown, y - half, x + grown, y + half)
            else:
                metal1(branch.net, x - half, y - grown, x + half, y + grown)

    # straps and vias
    for branch in routing.branches:
        if not branch.strapped:
            continue
        x = plan.x[branch.column]
        low, high = sorted((plan.y[branch.access], plan.y[branch.trunk]))
        drawing.wire("Metal2", branch.net, x - metal2_half, low - metal2_end, x + metal2_half, high + metal2_end)
        for y in (low, high):
            reach = tall if y == plan.y[branch.access] else endcap
            drawing.box("Via1.drawing", x - via, y - via, x + via, y + via)
            metal1(branch.net, x - landing, y - reach, x + landing, y + reach)

    # band trunks and their vias
    for net in sorted(routing.banded):
        row     = routing.trunks[net][0]
        columns = sorted(column for (column, at), name in routing.metal2.items() if name == net and at == row)
        y       = plan.y[row]
        drawing.wire("Metal2", net, plan.x[columns[0]] - metal2_end, y - metal2_half,
                     plan.x[columns[-1]] + metal2_end, y + metal2_half)
        for branch in routing.branches:
            if branch.net != net:
                continue
            x     = plan.x[branch.column]
            reach = tall if branch.access == branch.trunk else endcap
            drawing.box("Via1.drawing", x - via, y - via, x + via, y + via)
            metal1(net, x - landing, y - reach, x + landing, y + reach)

    # pins, widened on both sides to the kit's pin width
    widen = math.ceil(round((template.PIN_WIDTH_MIN - rules["M1_a"]) / 2 / rules["grid"], 6)) * rules["grid"]
    for port, (column, first, last) in routing.pins.items():
        x = plan.x[column]
        metal1(port, x - half - widen, plan.y[first] - half, x + half + widen, plan.y[last] + half)
        drawing.labels.append((port, x, (plan.y[first] + plan.y[last]) / 2))

    # Close each net by half the space rule, so that two landings of one net never leave a notch.
    closing = round(rules["M1_b"] / 2 / DBU)
    for net, region in nets.items():
        nets[net] = region.merged().sized(closing).sized(-closing)

    # layers
    for net, region in nets.items():
        merged = region.merged()
        drawing.shapes.setdefault("Metal1.drawing", db.Region()).insert(merged)
        if net in routing.pins:
            drawing.shapes.setdefault("Metal1.pin", db.Region()).insert(merged)
            drawing.pins[net] = merged
    return nets


# ------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------

def draw(plan, routing, rules, row_template=True):
    drawing = Drawing(cell=plan.cell, width=plan.width)
    if row_template:
        draw_template(drawing, rules)
    draw_devices(drawing, plan, routing, rules)
    drawing.nets = draw_wires(drawing, plan, routing, rules)
    return drawing


def write_gds(drawing, path):
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell(drawing.cell)
    for name in sorted(drawing.shapes):
        layer = layout.layer(*template.LAYERS[name])
        cell.shapes(layer).insert(drawing.merged(name))
    text = layout.layer(*template.LAYERS["Metal1.text"])
    for name, x, y in drawing.labels:
        cell.shapes(text).insert(db.Text(name, db.Trans(round(x / DBU), round(y / DBU))))

    # fixed time stamps keep the GDS byte-identical from run to run
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    layout.write(str(path), options)
