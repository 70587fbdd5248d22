# ------------------------------------------------------------------
# grid.py    routing grid and device rows from rule values
# ------------------------------------------------------------------

from dataclasses import dataclass
import math

from identicalvoter.layout import template


def snap_up(value, grid):
    return round(math.ceil(round(value / grid, 6)) * grid, 6)


def snap(value, grid):
    return round(round(value / grid) * grid, 6)


@dataclass
class Grid:
    rules:              object
    pitch_x:            float
    pitch_y:            float
    rows:               list
    margin:             float
    nmos_bottom:        float
    nmos_top_max:       float
    pmos_bottom:        float
    pmos_top_max:       float
    split_rows:         tuple = None
    split_nmos_top_max: float = None
    split_pmos_bottom:  float = None

    @property
    def split_widths(self):
        if self.split_rows is None:
            return None
        return (round(self.split_nmos_top_max - self.nmos_bottom, 6),
                round(self.pmos_top_max - self.split_pmos_bottom, 6))

    # Grid rows between two Metal3 band tracks, which keep the Metal3 pitch.
    @property
    def band_step(self):
        return math.ceil(round((self.rules["Mn_a"] + self.rules["Mn_b"]) / self.pitch_y, 6))

    # ------------------------------------------------------------------
    # Columns
    # ------------------------------------------------------------------

    def columns_for(self, device_columns):
        grid  = self.rules["grid"]
        used  = 2 * device_columns + 1
        width = snap_up(2 * self.margin + (used - 1) * self.pitch_x, template.SITE_WIDTH)
        count = int(math.floor(round((width - 2 * self.margin) / self.pitch_x, 6))) + 1
        origin = snap((width - (count - 1) * self.pitch_x) / 2, grid)
        return width, count, origin

    # ------------------------------------------------------------------
    # Device rows
    # ------------------------------------------------------------------

    def active_y(self, pmos, width, split=False):
        if pmos:
            bottom = self.split_pmos_bottom if split else self.pmos_bottom
        else:
            bottom = self.nmos_bottom
        return bottom, round(bottom + width, 6)

    def rows_within(self, bottom, top):
        reach = self.rules["Cnt_a"] / 2 + self.rules["Cnt_c"]
        return [row for row, y in enumerate(self.rows) if y - reach >= bottom - 1e-9 and y + reach <= top + 1e-9]

    def holds_contact(self, pmos, width):
        positions = [False, True] if pmos and self.split_rows is not None else [False]
        return all(self.rows_within(*self.active_y(pmos, width, split)) for split in positions)

    def gate_contact_rows(self, nmos_top):
        reach = self.rules["Cnt_a"] / 2 + self.rules["Cnt_e"]
        pad   = self.rules["Cnt_a"] / 2 + self.rules["Cnt_d"] + self.rules["Gat_d"]
        return [row for row, y in enumerate(self.rows)
                if y - reach >= nmos_top - 1e-9 and y + max(reach, pad) <= self.pmos_bottom + 1e-9]


def build_grid(rules):
    grid    = rules["grid"]
    m1_half = rules["M1_a"] / 2

    # pitches: a grown contact landing beside a plain wire, a poly pad beside a gate line
    landing = m1_half + rules["M1_c1"]
    pad     = rules["Cnt_a"] / 2 + rules["Cnt_d"]
    pitch_x = snap_up(max(rules["M1_b"] + m1_half + landing, rules["Gat_b"] + rules["Gat_a"] / 2 + pad), grid)
    pitch_y = snap_up(rules["M1_a"] + rules["M1_b"], grid)

    # rows between the rails, which are wide lines and keep the wide-line space
    rows = []
    y    = template.RAIL_WIDTH / 2 + rules["M1_e"] + m1_half
    while y + m1_half + rules["M1_e"] <= template.HEIGHT - template.RAIL_WIDTH / 2 + 1e-9:
        rows.append(round(y, 6))
        y += pitch_y

    # Cell side margin: half of the spacing rules across the boundary, and the pSD
    # enclosure of a PMOS active, since the template's pSD ends just past the edge.
    reach  = rules["Cnt_a"] / 2 + rules["Cnt_c"]
    margin = snap_up(max(rules["Act_b"] / 2 + reach,
                         rules["pSD_c"] - template.PSD_OVERHANG + reach,
                         rules["M1_b"] / 2 + landing,
                         rules["Gat_b"] / 2 + pad), grid)

    # NMOS row: lowest contact row whose active clears the tie and its pSD
    lowest = max(template.PSD_TIE_Y[1] + rules["pSD_j"],
                 template.TIE_VSS_Y[1] + rules["Gat_d"] + rules["Gat_c"],
                 template.TIE_VSS_Y[1] + rules["Act_b"])
    nmos_bottom = next(round(row - reach, 6) for row in rows if row - reach >= lowest - 1e-9)
    nmos_top    = min(template.NWELL_Y[0] - rules["NW_d"], template.PSD_PMOS_Y[0] - rules["pSD_j"])

    # PMOS row: inside pSD and NWell, and clear of the lowest gate contact row above the NMOS
    contact_reach = rules["Cnt_a"] / 2 + rules["Cnt_e"]
    pad_reach     = rules["Cnt_a"] / 2 + rules["Cnt_d"] + rules["Gat_d"]
    gate_row      = next(row for row in rows if row - contact_reach >= nmos_top - 1e-9)
    pmos_bottom   = max(template.PSD_PMOS_Y[0] + rules["pSD_i"], template.NWELL_Y[0] + rules["NW_c"],
                        gate_row + max(contact_reach, pad_reach))
    pmos_top    = min(template.PSD_PMOS_Y[1] - rules["pSD_i"],
                      template.TIE_VDD_Y[0] - rules["Act_b"],
                      template.TIE_VDD_Y[0] - rules["Gat_d"] - rules["Gat_c"])

    # Split gate lines: the NMOS half is contacted one row below the shared gate row and
    # the PMOS half one row above, so their pads keep the poly space. The PMOS of a split
    # column starts higher and the NMOS ends lower to clear their own contacts.
    gate_index = rows.index(gate_row)
    split = {}
    if 0 < gate_index < len(rows) - 1:
        low, high = rows[gate_index - 1], rows[gate_index + 1]
        pad_half  = rules["Cnt_a"] / 2 + rules["Cnt_d"]
        if high - low - 2 * pad_half >= rules["Gat_b"] - 1e-9:
            clearance = max(rules["Cnt_a"] / 2 + rules["Cnt_e"], pad_half + rules["Gat_d"])
            split = {"split_rows":         (gate_index - 1, gate_index + 1),
                     "split_nmos_top_max": snap(min(low - clearance, nmos_top), grid),
                     "split_pmos_bottom":  snap_up(max(high + clearance, pmos_bottom), grid)}

    return Grid(rules=rules, pitch_x=pitch_x, pitch_y=pitch_y, rows=rows, margin=margin,
                nmos_bottom=snap(nmos_bottom, grid), nmos_top_max=snap(nmos_top, grid),
                pmos_bottom=snap_up(pmos_bottom, grid), pmos_top_max=snap(pmos_top, grid), **split)
