# ------------------------------------------------------------------
# lef.py    abstract view from the drawn geometry
# ------------------------------------------------------------------

import klayout.db as db

from identicalvoter.layout import template
from identicalvoter.layout.draw import DBU

DIRECTIONS = {"input": "INPUT", "output": "OUTPUT"}


def um(value):
    return f"{value * DBU:.3f}".rstrip("0").rstrip(".")


def polygon_lines(region, indent):
    lines = []
    for polygon in region.each():
        if polygon.is_box():
            box = polygon.bbox()
            lines.append(f"{indent}RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;")
        else:
            points = " ".join(f"{um(point.x)} {um(point.y)}" for point in polygon.each_point_hull())
            lines.append(f"{indent}POLYGON {points} ;")
    return lines


# The pin's Metal1 is the whole Metal1 of its net, and its Metal2 and Metal3 the wires
# that the drawing keeps for that net.
def pin_layers(drawing, port):
    found = [("Metal1", (drawing.pins[port] + drawing.nets.get(port, db.Region())).merged())]
    for layer in ("Metal2", "Metal3"):
        region = drawing.wires.get(port, {}).get(layer)
        if region is not None and not region.is_empty():
            found.append((layer, region.merged()))
    return found


def write_lef(drawing, directions, path):
    width = drawing.width
    lines = [
        "# ------------------------------------------------------------------",
        f"# {drawing.cell}.lef    written by identicalvoter.layout.lef",
        "# ------------------------------------------------------------------",
        "",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {drawing.cell}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {drawing.cell} 0 0 ;",
        f"  SIZE {width:g} BY {template.HEIGHT:g} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {template.SITE_NAME} ;",
    ]

    # Signal pins: all metal of a pin's net, on each layer that carries it, so that a
    # block's router meets no obstruction of the pin's own net beside the pin.
    for port, direction in directions.items():
        lines += [f"  PIN {port}", f"    DIRECTION {DIRECTIONS[direction]} ;", "    USE SIGNAL ;", "    PORT"]
        for layer, region in pin_layers(drawing, port):
            lines += [f"      LAYER {layer} ;", *polygon_lines(region, "        ")]
        lines += ["    END", f"  END {port}"]

    # supply pins: the rails and every wire of their nets
    half = template.RAIL_WIDTH / 2
    for net, centre, use in (("VDD", template.HEIGHT, "POWER"), ("VSS", 0.0, "GROUND")):
        region = drawing.nets.get(net)
        lines += [f"  PIN {net}", "    DIRECTION INOUT ;", f"    USE {use} ;", "    SHAPE ABUTMENT ;",
                  "    PORT", "      LAYER Metal1 ;"]
        rail = [f"        RECT 0 {um(round((centre - half) / DBU))} {um(round(width / DBU))} {um(round((centre + half) / DBU))} ;"]
        lines += rail
        if region is not None:
            lines += polygon_lines(region.merged(), "        ")
        lines += ["    END", f"  END {net}"]

    # Obstructions: inner nets on Metal1, Metal2 and Metal3 of every net but the pins',
    # and every Via1 and Via2. A router that may land on a pin's Metal2 must see the
    # cell's own cuts there, or its via meets one closer than rule V1.b allows.
    inner = [region for net, region in sorted(drawing.nets.items()) if net not in directions and net not in ("VDD", "VSS")]
    upper = []
    for layer in ("Metal2", "Metal3"):
        region = drawing.shapes.get(f"{layer}.drawing", db.Region()).merged()
        for port in directions:
            region -= drawing.wires.get(port, {}).get(layer, db.Region())
        if not region.is_empty():
            upper.append((layer, region))
    for layer in ("Via1", "Via2"):
        region = drawing.shapes.get(f"{layer}.drawing", db.Region()).merged()
        if not region.is_empty():
            upper.append((layer, region))
    if inner or upper:
        lines.append("  OBS")
        if inner:
            lines.append("    LAYER Metal1 ;")
            for region in inner:
                lines += polygon_lines(region.merged(), "      ")
        for layer, region in upper:
            lines.append(f"    LAYER {layer} ;")
            lines += polygon_lines(region.merged(), "      ")
        lines.append("  END")

    lines += [f"END {drawing.cell}", "", "END LIBRARY", ""]
    path.write_text("\n".join(lines))
