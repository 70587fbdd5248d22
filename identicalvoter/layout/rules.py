# ------------------------------------------------------------------
# rules.py    kit rule values by name
# ------------------------------------------------------------------

import json
import math
import os
from pathlib import Path

KIT_RULE_FILE = Path("ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")
RULE_KEY      = "drc_rules"
DBU_PER_UM    = 1000

# The phrases follow the SG13G2 Layout Rules, sections 3.1 and 5. The values are
# minimums, except the grid and the exact sizes Cnt_a and V1_a.
RULE_NAMES = {
    "grid":   "drawing grid",
    "Act_a":  "Activ width",
    "Act_b":  "Activ space or notch",
    "Act_c":  "Activ drain/source extension",
    "Act_d":  "Activ area (um2)",
    "Gat_a":  "GatPoly width",
    "Gat_b":  "GatPoly space or notch",
    "Gat_c":  "GatPoly extension over Activ (end cap)",
    "Gat_d":  "GatPoly space to Activ",
    "Gat_e":  "GatPoly area (um2)",
    "Cnt_a":  "Cont width",
    "Cnt_b":  "Cont space",
    "Cnt_c":  "Activ enclosure of Cont",
    "Cnt_d":  "GatPoly enclosure of Cont",
    "Cnt_e":  "Cont on GatPoly space to Activ",
    "Cnt_f":  "Cont on Activ space to GatPoly",
    "Cnt_g1": "pSD space to Cont on nSD-Activ",
    "Cnt_g2": "pSD overlap of Cont on pSD-Activ",
    "M1_a":   "Metal1 width",
    "M1_b":   "Metal1 space or notch",
    "M1_c1":  "Metal1 endcap enclosure of Cont",
    "M1_d":   "Metal1 area (um2)",
    "M1_e":   "Metal1 space beside a line over 0.3 um wide, run over 1 um",
    "V1_a":   "Via1 width",
    "V1_b":   "Via1 space",
    "V1_c":   "Metal1 enclosure of Via1",
    "V1_c1":  "Metal1 endcap enclosure of Via1",
    "Mn_a":   "Metal2 to Metal5 width",
    "Mn_b":   "Metal2 to Metal5 space or notch",
    "Mn_c":   "Metal3 to Metal5 enclosure of the via below",
    "Mn_d":   "Metal2 to Metal5 area (um2)",
    "Vn_a":   "Via2 to Via4 width",
    "Vn_b":   "Via2 to Via4 space",
    "Vn_c":   "Metal2 to Metal4 enclosure of the via above",
    "Vn_c1":  "Metal2 to Metal4 endcap enclosure of the via above",
    "NW_c":   "NWell enclosure of P+Activ, thin oxide",
    "NW_d":   "NWell space to external N+Activ, thin oxide",
    "NW_e":   "NWell enclosure of NWell tie, thin oxide",
    "NW_f":   "NWell space to substrate tie, thin oxide",
    "pSD_c":  "pSD enclosure of P+Activ in NWell",
    "pSD_d":  "pSD space to unrelated N+Activ in PWell",
    "pSD_i":  "pSD enclosure of PFET gate, thin oxide",
    "pSD_j":  "pSD space to NFET gate, thin oxide",
}


class RuleError(Exception):
    pass


class Rules:

    def __init__(self, values, path):
        self.values = values
        self.path   = path

    @classmethod
    def load(cls, path=None):
        if path is None:
            pdk_root = os.environ.get("PDK_ROOT")
            if not pdk_root:
                raise RuleError("PDK_ROOT is not set, so the kit rule file cannot be found")
            path = Path(pdk_root) / KIT_RULE_FILE
        path = Path(path)

        # read
        try:
            text = path.read_text()
        except OSError as error:
            raise RuleError(f"{path}: {error.strerror}") from error
        try:
            table = json.loads(text)
        except json.JSONDecodeError as error:
            raise RuleError(f"{path}: not JSON ({error})") from error
        if not isinstance(table, dict) or not isinstance(table.get(RULE_KEY), dict):
            raise RuleError(f"{path}: no \"{RULE_KEY}\" table")
        table = table[RULE_KEY]

        # used names
        values = {}
        for name in RULE_NAMES:
            if name not in table:
                raise RuleError(f"{path}: rule {name} is missing")
            value = table[name]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise RuleError(f"{path}: rule {name} is not a number ({value!r})")
            values[name] = float(value)
        return cls(values, path)

    def __getitem__(self, name):
        if name not in self.values:
            raise RuleError(f"rule {name} is not in RULE_NAMES")
        return self.values[name]

    def snap(self, x):
        grid = self.um_to_dbu(self["grid"])
        return round(x * DBU_PER_UM / grid) * grid / DBU_PER_UM

    def um_to_dbu(self, x):
        return int(round(x * DBU_PER_UM))
