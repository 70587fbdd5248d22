# ------------------------------------------------------------------
# floorplan.py    device geometry on the routing grid
# ------------------------------------------------------------------

from dataclasses import dataclass, field

from identicalvoter.layout import template
from identicalvoter.layout.grid import snap
from identicalvoter.layout.route import Problem, Terminal, SUPPLIES


@dataclass
class GateLine:
    column: int
    net:    str
    length: float
    bottom: float
    top:    float
    rows:   list = field(default_factory=list)


@dataclass
class Floorplan:
    cell:         str
    grid:         object
    placement:    object
    width:        float
    columns:      int
    x:            list
    y:            list
    actives:      list = field(default_factory=list)
    gate_lines:   list = field(default_factory=list)
    diffusion:    dict = field(default_factory=dict)
    contact_rows: list = field(default_factory=list)
    ports:        list = field(default_factory=list)


# ------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------

def make_floorplan(cell, grid, placement, ports):
    rules = grid.rules
    width, columns, origin = grid.columns_for(placement.columns)
    x = [snap(origin + column * grid.pitch_x, rules["grid"]) for column in range(columns)]
    plan = Floorplan(cell=cell, grid=grid, placement=placement, width=width, columns=columns,
                     x=x, y=list(grid.rows), ports=[port for port in ports if port not in SUPPLIES])
    reach = rules["Cnt_a"] / 2 + rules["Cnt_c"]

    # actives, one rectangle a device from slot to slot
    nmos_top = grid.nmos_bottom
    spans    = {}
    for pmos in (False, True):
        for column, placed in sorted(placement.row(pmos).items()):
            device = placed.device
            split  = placement.split(column)
            if split:
                limit = grid.pmos_top_max if pmos else grid.split_nmos_top_max
            else:
                limit = grid.pmos_top_max if pmos else grid.nmos_top_max
            bottom, top = grid.active_y(pmos, device.w, split)
            if top > limit + 1e-9 or device.w < rules["Act_a"]:
                raise ValueError(f"{cell}: {device.name} width {device.w} um does not fit its row")
            if not pmos:
                nmos_top = max(nmos_top, top)
            spans[(column, pmos)] = (bottom, top)
            plan.actives.append((pmos, x[2 * column] - reach, bottom, x[2 * column + 2] + reach, top))

    # Diffusion slots and their contact rows. Both neighbours' actives cover the slot, so
    # a contact may sit anywhere in their joined height, which must be one piece.
    for pmos in (False, True):
        for slot in range(placement.columns + 1):
            net = placement.slot_net(slot, pmos)
            if net is None:
                continue
            sides = [spans[(column, pmos)] for column in (slot - 1, slot) if (column, pmos) in spans]
            if len(sides) == 2 and min(top for _, top in sides) < max(bottom for bottom, _ in sides) - 1e-9:
                raise ValueError(f"{cell}: the actives beside slot {slot} do not overlap")
            rows = grid.rows_within(min(bottom for bottom, _ in sides), max(top for _, top in sides))
            if not rows:
                raise ValueError(f"{cell}: slot {slot} has no contact row")
            plan.diffusion[(2 * slot, pmos)] = (net, rows)

    # gate lines with their end caps, split under a switch
    for column in range(placement.columns):
        devices = [placed.device for placed in (placement.nmos.get(column), placement.pmos.get(column)) if placed]
        if not devices:
            continue
        if placement.split(column):
            for device, row in zip(devices, grid.split_rows):
                bottom, top = grid.active_y(device.is_pmos, device.w, True)
                pad = plan.y[row]
                plan.gate_lines.append(GateLine(column=2 * column + 1, net=device.gate, length=device.l,
                                                bottom=min(bottom - rules["Gat_c"], pad), top=max(top + rules["Gat_c"], pad),
                                                rows=[row]))
            continue
        ends = []
        for device in devices:
            bottom, top = grid.active_y(device.is_pmos, device.w)
            ends += [bottom - rules["Gat_c"], top + rules["Gat_c"]]
        plan.gate_lines.append(GateLine(column=2 * column + 1, net=devices[0].gate,
                                        length=max(device.l for device in devices),
                                        bottom=min(ends), top=max(ends)))

    plan.contact_rows = grid.gate_contact_rows(nmos_top)
    for line in plan.gate_lines:
        if not line.rows:
            line.rows = list(plan.contact_rows)
    return plan


# ------------------------------------------------------------------
# Routing problem
# ------------------------------------------------------------------

def make_problem(plan, band=False, pins=None, taps=None, tap_apart=(), tap_order=(), tap_groups=()):
    rules = plan.grid.rules
    pins  = list(plan.ports) if pins is None else list(pins)
    terminals = []
    for (column, pmos), (net, rows) in sorted(plan.diffusion.items(), key=lambda item: (item[0][0], item[0][1])):
        terminals.append(Terminal(net=net, column=column, rows=list(rows), kind="pmos" if pmos else "nmos"))
    for line in plan.gate_lines:
        terminals.append(Terminal(net=line.net, column=line.column, rows=list(line.rows), kind="gate"))

    # nets that need wires: supplies, ports and nets with two terminals or more
    count = {}
    for terminal in terminals:
        count[terminal.net] = count.get(terminal.net, 0) + 1
    routed = [net for net in count if net in SUPPLIES or net in plan.ports or count[net] > 1]
    missing = [port for port in plan.ports if port not in count]
    if missing:
        raise ValueError(f"{plan.cell}: ports {' '.join(missing)} reach no device")
    terminals = [terminal for terminal in terminals if terminal.net in routed]

    # trunk spans; supplies reach their rails instead
    spans = {}
    for net in routed:
        columns = [terminal.column for terminal in terminals if terminal.net == net]
        spans[net] = (1, 0) if net in SUPPLIES else (min(columns), max(columns))

    # Extensions past a plain wire, in grid steps. Two facing extensions of different nets
    # must fit in the slack that the column pitch leaves over the Metal1 space rule.
    def steps(value):
        return int(round(value / rules["grid"]))
    extensions = {"grown": steps(rules["M1_c1"]),
                  "via":   steps(rules["V1_a"] / 2 + rules["V1_c"] - rules["M1_a"] / 2),
                  "pin":   -(-steps(template.PIN_WIDTH_MIN - rules["M1_a"]) // 2)}
    slack = steps(plan.grid.pitch_x - rules["M1_a"] - rules["M1_b"])
    return Problem(cell=plan.cell, columns=plan.columns, rows=len(plan.y), terminals=terminals,
                   ports=pins, slack=slack, steps=extensions, spans=spans, band=band,
                   taps=dict(taps or {}), tap_rows=plan.grid.band_step, tap_apart=list(tap_apart),
                   tap_order=list(tap_order), tap_groups=list(tap_groups))
