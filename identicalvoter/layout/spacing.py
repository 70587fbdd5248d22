# ------------------------------------------------------------------
# spacing.py    copy spacing of flip-flop storage nodes
# ------------------------------------------------------------------

from dataclasses import dataclass
from fractions import Fraction
import itertools
import math
from pathlib import Path

import klayout.db as db

from identicalvoter.layout import template
from identicalvoter.layout.route import SUPPLIES

# Each cut joins the two conductors beside it. Diffusion is Activ not GatPoly.
CUTS = (
    ("Cont",  "diffusion", "Metal1"),
    ("Cont",  "GatPoly",   "Metal1"),
    ("Via1",  "Metal1",    "Metal2"),
    ("Via2",  "Metal2",    "Metal3"),
)


class SpacingError(Exception):
    pass


@dataclass(frozen=True)
class Spacing:
    distance: float
    first:    str
    second:   str

    def report(self):
        return f"{'spacing':<12}{self.distance:.3f} um between copies, at {self.first} and {self.second}\n"


# ------------------------------------------------------------------
# Storage labels
# ------------------------------------------------------------------

# A storage node that is a port of its copy is labelled with the net on that port, as
# the composition labels it. Any other node is labelled INSTANCE_NODE.
def storage_labels(labels, top, subckts):
    copies = {}
    for instance in top.instances:
        nodes = labels.get(instance.subckt, ())
        if not nodes:
            continue
        subckt = subckts[instance.subckt.lower()]
        nets   = dict(zip(subckt.ports, instance.nets))
        copies[instance.name] = tuple(nets.get(node, f"{instance.name}_{node}") for node in nodes
                                      if node not in SUPPLIES)
    return copies


# ------------------------------------------------------------------
# Layout connectivity
# ------------------------------------------------------------------

def read_cell(path, name):
    path = Path(path)
    if not path.is_file():
        raise SpacingError(f"{path}: no GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise SpacingError(f"{path}: not readable as a layout ({error})") from error
    cell = layout.cell(name)
    if cell is None:
        found = ", ".join(sorted(top.name for top in layout.top_cells())) or "none"
        raise SpacingError(f"{path}: no cell {name} (top cells {found})")

    # The cell is flattened, so that every net and label belongs to the cell itself.
    cell.flatten(-1, True)
    return layout, cell


def extract(layout, cell):
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def layer(name, purpose="drawing"):
        return extractor.make_layer(layout.layer(*template.LAYERS[f"{name}.{purpose}"]), f"{name}.{purpose}")

    # conductors and cuts
    regions = {name: layer(name) for name in ("GatPoly", "Cont", "Via1", "Metal2", "Via2", "Metal3")}
    regions["Metal1"] = layer("Metal1") + layer("Metal1", "pin")
    extractor.register(regions["Metal1"], "Metal1")
    regions["diffusion"] = layer("Activ") - regions["GatPoly"]
    extractor.register(regions["diffusion"], "diffusion")

    # connections
    for name in ("diffusion", "GatPoly", "Metal1", "Metal2", "Metal3"):
        extractor.connect(regions[name])
    for cut, below, above in CUTS:
        extractor.connect(regions[cut], regions[below])
        extractor.connect(regions[cut], regions[above])
    extractor.extract_netlist()
    return extractor, regions


# Every text of a label must lie on Metal1 of one net.
def label_nets(layout, cell, extractor, metal1, names):
    points = {}
    text   = layout.layer(*template.LAYERS["Metal1.text"])
    for shape in cell.shapes(text).each():
        if shape.is_text() and shape.text_string in names:
            points.setdefault(shape.text_string, []).append(shape.text_pos)
    nets = {}
    for name in names:
        if name not in points:
            raise SpacingError(f"{cell.name}: storage label {name} is missing from the layout")
        found = {}
        for point in points[name]:
            net = extractor.probe_net(metal1, point)
            if net is None:
                raise SpacingError(f"{cell.name}: storage label {name} at ({point.x * layout.dbu:.3f}, "
                                   f"{point.y * layout.dbu:.3f}) lies on no Metal1")
            found[net.cluster_id] = net
        if len(found) > 1:
            raise SpacingError(f"{cell.name}: storage label {name} lies on {len(found)} nets")
        nets[name] = next(iter(found.values()))
    return nets


# ------------------------------------------------------------------
# Distance
# ------------------------------------------------------------------

# Squared distances in database units, kept as fractions so that no pair is rounded.
def point_to_edge(point, edge):
    dx, dy = edge.dx(), edge.dy()
    px, py = point.x - edge.p1.x, point.y - edge.p1.y
    length = dx * dx + dy * dy
    along  = px * dx + py * dy
    if along <= 0 or length == 0:
        return Fraction(px * px + py * py)
    if along >= length:
        qx, qy = point.x - edge.p2.x, point.y - edge.p2.y
        return Fraction(qx * qx + qy * qy)
    cross = px * dy - py * dx
    return Fraction(cross * cross, length)


# Diffusions of two nets never touch, because touching diffusion is one net, so the
# least distance of two edges lies at an end of one of them.
def squared_distance(first, second):
    best = None
    for one in first.each():
        for other in second.each():
            for edge, facing in itertools.product(one.each_edge(), other.each_edge()):
                for value in (point_to_edge(edge.p1, facing), point_to_edge(edge.p2, facing),
                              point_to_edge(facing.p1, edge), point_to_edge(facing.p2, edge)):
                    if best is None or value < best:
                        best = value
    return best


# ------------------------------------------------------------------
# Copy spacing
# ------------------------------------------------------------------

def measure(path, name, copies):
    owners = {}
    for copy, labels in copies.items():
        for label in labels:
            if label in owners and owners[label] != copy:
                raise SpacingError(f"{name}: storage label {label} is given for {owners[label]} and {copy}")
            owners[label] = copy
    found = sorted(set(owners.values()))
    if len(found) < 2:
        raise SpacingError(f"{name}: fewer than two copies have storage labels ({', '.join(found) or 'none'})")

    layout, cell = read_cell(path, name)
    extractor, regions = extract(layout, cell)
    nets = label_nets(layout, cell, extractor, regions["Metal1"], sorted(owners))

    # one net a copy, and diffusion on each
    holders    = {}
    diffusions = {}
    for label, net in nets.items():
        other = holders.setdefault(net.cluster_id, label)
        if owners[other] != owners[label]:
            raise SpacingError(f"{name}: storage labels {other} and {label} of different copies lie on one net")
        diffusion = extractor.shapes_of_net(net, regions["diffusion"], True).merged()
        if diffusion.is_empty():
            raise SpacingError(f"{name}: storage net {label} has no diffusion")
        diffusions[label] = diffusion

    # least distance over pairs of different copies
    best = None
    for first, second in itertools.combinations(sorted(owners), 2):
        if owners[first] == owners[second]:
            continue
        value = squared_distance(diffusions[first], diffusions[second])
        if best is None or value < best[0]:
            best = (value, first, second)
    value, first, second = best
    return Spacing(distance=math.sqrt(value) / round(1 / layout.dbu), first=first, second=second)
