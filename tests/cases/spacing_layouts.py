# ------------------------------------------------------------------
# spacing_layouts.py    small layouts of the copy spacing tests
# ------------------------------------------------------------------

import klayout.db as db

from identicalvoter.layout import template
from identicalvoter.layout.draw import Drawing

CELL    = "spacing"
CONTACT = 0.16
VIA     = 0.19
LANDING = 0.30


class Sketch:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(CELL)

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*template.LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, name, x, y):
        self.cell.shapes(self.layout.layer(*template.LAYERS["Metal1.text"])).insert(db.DText(name, x, y))

    # Metal1 landing on a contact, labelled when a name is given
    def landing(self, name, x, y):
        self.square("Cont.drawing", x, y, CONTACT)
        self.square("Metal1.drawing", x, y, LANDING)
        if name:
            self.label(name, x, y)

    # diffusion with a landing at its centre
    def node(self, name, x1, y1, x2, y2):
        self.box("Activ.drawing", x1, y1, x2, y2)
        self.landing(name, (x1 + x2) / 2, (y1 + y2) / 2)

    def write(self, path):
        self.layout.write(str(path))
        return path


# ------------------------------------------------------------------
# Distances
# ------------------------------------------------------------------

# Two copies of two nodes each. The gate at the right end of x1_s takes its Activ from
# 1.0 um to 1.2 um out of the diffusion.
def hand_worked(path, omit=()):
    sketch = Sketch()
    for name, corners in (("x1_m", (0.0, 0.0, 1.0, 1.0)),
                          ("x2_m", (1.3, 1.4, 2.3, 2.4)),
                          ("x1_s", (0.0, 3.0, 1.2, 4.0)),
                          ("x2_s", (1.6, 3.0, 2.6, 4.0))):
        sketch.node(None if name in omit else name, *corners)
    sketch.box("GatPoly.drawing", 1.0, 2.8, 1.3, 4.2)
    return sketch.write(path)


# The s nodes lie 1.5 um apart along each axis, 2.121 um across the diagonal.
def just_under_two(path):
    sketch = Sketch()
    sketch.node("x1_m", 0.0,   0.0, 1.0,   1.0)
    sketch.node("x2_m", 2.999, 0.0, 3.999, 1.0)
    sketch.node("x1_s", 0.0,   3.0, 1.0,   4.0)
    sketch.node("x2_s", 2.5,   5.5, 3.5,   6.5)
    return sketch.write(path)


# three copies of one node, 1 um wide, in a row
def three_in_row(path, first_gap, second_gap):
    sketch = Sketch()
    sketch.node("x1_m", 0.0, 0.0, 1.0, 1.0)
    sketch.node("x2_m", 1.0 + first_gap, 0.0, 2.0 + first_gap, 1.0)
    sketch.node("x3_m", 2.0 + first_gap + second_gap, 0.0, 3.0 + first_gap + second_gap, 1.0)
    return sketch.write(path)


# The nodes of x1 lie 0.2 um apart, x1_mb and x2_m 0.9 um.
def own_copy_closer(path):
    sketch = Sketch()
    sketch.node("x1_m",  0.0, 0.0, 1.0, 1.0)
    sketch.node("x1_mb", 1.2, 0.0, 2.2, 1.0)
    sketch.node("x2_m",  3.1, 0.0, 4.1, 1.0)
    return sketch.write(path)


# ------------------------------------------------------------------
# Connectivity
# ------------------------------------------------------------------

# The label of x2_m lies on a Metal1 landing with no diffusion beneath. Its diffusion
# 0.8 um right of x1_m is reached through GatPoly, Metal1, Via1, Metal2, Via2 and
# Metal3. A diffusion of no net lies 0.2 um right of x1_m.
def traced(path, via2=True):
    sketch = Sketch()
    sketch.node("x1_m", 0.0, 0.0, 1.0, 1.0)
    sketch.box("Activ.drawing", 1.2, 0.0, 1.5, 1.0)
    sketch.node(None, 1.8, 0.0, 2.8, 1.0)

    # Metal2 up from the diffusion
    sketch.square("Via1.drawing", 2.3, 0.5, VIA)
    sketch.box("Metal2.drawing", 2.15, 0.35, 2.45, 3.15)

    # Metal3 across
    if via2:
        sketch.square("Via2.drawing", 2.3, 3.0, VIA)
        sketch.square("Via2.drawing", 5.0, 3.0, VIA)
    sketch.box("Metal3.drawing", 2.15, 2.85, 5.15, 3.15)

    # down to Metal1 and along GatPoly to the label
    sketch.square("Metal2.drawing", 5.0, 3.0, LANDING)
    sketch.square("Via1.drawing", 5.0, 3.0, VIA)
    sketch.landing(None, 5.0, 3.0)
    sketch.box("GatPoly.drawing", 4.9, 2.9, 5.1, 5.1)
    sketch.landing("x2_m", 5.0, 5.0)
    return sketch.write(path)


# ------------------------------------------------------------------
# Faults
# ------------------------------------------------------------------

# The label of x2_m lies 0.5 um above its landing.
def label_off_metal(path):
    sketch = Sketch()
    sketch.node("x1_m", 0.0, 0.0, 1.0, 1.0)
    sketch.node(None,   2.0, 0.0, 3.0, 1.0)
    sketch.label("x2_m", 2.5, 1.0)
    return sketch.write(path)


# A Metal1 strap joins x1_m and x2_m.
def copies_shorted(path):
    sketch = Sketch()
    sketch.node("x1_m", 0.0, 0.0, 1.0, 1.0)
    sketch.node("x2_m", 2.0, 0.0, 3.0, 1.0)
    sketch.box("Metal1.drawing", 0.5, 0.4, 2.5, 0.6)
    return sketch.write(path)


# ------------------------------------------------------------------
# Build
# ------------------------------------------------------------------

# two copies of one node as the builder's drawing, 0.6 um apart
def drawing(name, labelled=True):
    result = Drawing(cell=name, width=2.6)
    for label, x in (("x1_m", 0.5), ("x2_m", 2.1)):
        result.box("Activ.drawing", x - 0.5, 0.0, x + 0.5, 1.0)
        result.box("Cont.drawing", x - CONTACT / 2, 0.42, x + CONTACT / 2, 0.58)
        result.box("Metal1.drawing", x - LANDING / 2, 0.35, x + LANDING / 2, 0.65)
        if labelled:
            result.labels.append((label, x, 0.5))
    return result
