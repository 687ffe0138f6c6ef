from __future__ import annotations

import os
from pathlib import Path

KIT = "sky130A"
DEVICES = ("nfet_01v8", "pfet_01v8")
MODEL_PREFIX = "sky130_fd_pr__"

# LAYERS (gds layer, datatype)
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "capm": (89, 44),
    "boundary": (235, 4),
}

PIN_LAYERS = ("met1", "met2", "met3", "met4")
LABEL_PURPOSE = 5
PIN_PURPOSE = 16

# Via below each metal, with the metal it lands on
VIA_BELOW = {"met1": ("mcon", "li1"), "met2": ("via", "met1"), "met3": ("via2", "met2"), "met4": ("via3", "met3")}

# Via above each pin layer, with the metal it lands on
VIA_ABOVE = {"met1": ("via", "met2"), "met2": ("via2", "met3"), "met3": ("via3", "met4"), "met4": ("via4", "met5")}

# RULES (um)
# Names are those of the SkyWater periphery rules, values those of the kit's KLayout deck and Magic tech file.
RULES = {
    # diffusion and tap
    "difftap.1": 0.15,      # diff and tap width
    "difftap.2": 0.42,      # width of diff for a 1.8 V transistor
    "difftap.3": 0.27,      # diff and tap spacing
    "difftap.8": 0.18,      # nwell enclosure of p+ diff
    "difftap.9": 0.34,      # nwell spacing to n+ diff
    "difftap.10": 0.18,     # nwell enclosure of n+ tap
    "difftap.11": 0.13,     # p+ tap spacing to nwell
    # well
    "nwell.1": 0.84,
    "nwell.2a": 1.27,
    # poly
    "poly.1a": 0.15,
    "poly.2": 0.21,
    "poly.4": 0.075,        # poly spacing to diff
    "poly.7": 0.25,         # diff extension beyond the gate
    "poly.8": 0.13,         # poly endcap beyond diff
    # local interconnect contact
    "licon.1": 0.17,
    "licon.2": 0.17,
    "licon.5a": 0.04,       # diff enclosure of licon
    "licon.5c": 0.06,       # diff enclosure on one of two opposite sides
    "licon.7": 0.12,        # tap enclosure of licon on one of two opposite sides
    "licon.8": 0.05,        # poly enclosure of licon
    "licon.8a": 0.08,       # poly enclosure on one of two opposite sides
    "licon.11": 0.055,      # diff licon spacing to gate
    "licon.13": 0.09,       # diff licon spacing to npc
    "licon.14": 0.19,       # poly licon spacing to diff
    "licon.15": 0.1,        # npc enclosure of poly licon
    "npc.1": 0.27,
    "npc.2": 0.27,
    # implants
    "nsd.1": 0.38,          # implant width
    "nsd.2": 0.38,          # implant spacing
    "nsd.5a": 0.125,        # implant enclosure of diff and tap
    # local interconnect
    "li.1": 0.17,
    "li.3": 0.17,
    "li.5": 0.08,           # li enclosure of licon on one of two opposite sides
    "li.6": 0.0561,         # li area, um2
    # metal contact and metals
    "ct.1": 0.17,
    "ct.2": 0.19,
    "m1.1": 0.14,
    "m1.2": 0.14,
    "m1.4": 0.03,
    "m1.5": 0.06,
    "m1.6": 0.083,          # um2
    "via.1a": 0.15,
    "via.2": 0.17,
    "via.4a": 0.055,
    "via.5a": 0.085,
    "m2.1": 0.14,
    "m2.2": 0.14,
    "m2.4": 0.055,
    "m2.5": 0.085,
    "m2.6": 0.0676,         # um2
    "via2.1a": 0.2,
    "via2.2": 0.2,
    "via2.4": 0.04,
    "via2.5": 0.085,
    "m3.1": 0.3,
    "m3.2": 0.3,
    "m3.4": 0.065,
    "m3.6": 0.24,           # um2
    "via3.1": 0.2,
    "via3.2": 0.2,
    "via3.4": 0.06,
    "via3.5": 0.09,
    "m4.1": 0.3,
    "m4.2": 0.3,
    "m4.3": 0.065,
    "m4.4a": 0.24,          # um2
    "via4.1": 0.8,
    "via4.2": 0.8,
    "via4.4": 0.19,         # met4 enclosure of via4
    "m5.1": 1.6,
    "m5.2": 1.6,
    "m5.3": 0.31,           # met5 enclosure of via4
    "m5.4": 4.0,            # um2
    # MIM capacitor
    "capm.1": 1.0,          # capm width
    "capm.2a": 0.84,        # capm spacing
    "capm.2b": 1.2,         # spacing of bottom plates, capm and met3 grown by capm.3
    "capm.2b_a": 1.2,       # bottom plate spacing to other met3
    "capm.3": 0.14,         # met3 enclosure of capm
    "capm.4": 0.14,         # capm enclosure of via3
    "capm.5": 0.14,         # capm spacing to via3 outside it
    "capm.8": 0.1,          # via2 spacing to capm, Magic
    "capm.11": 1.34,        # capm spacing to met3 that does not enclose it, Magic (the KLayout deck asks 0.5)
}

# Cut size, cut spacing, enclosure below (min, opposite sides), enclosure above (min, opposite sides)
CUTS = {
    "licon": (RULES["licon.1"], RULES["licon.2"]),
    "mcon": (RULES["ct.1"], RULES["ct.2"], (0.0, 0.0), (RULES["m1.4"], RULES["m1.5"])),
    "via": (RULES["via.1a"], RULES["via.2"], (RULES["via.4a"], RULES["via.5a"]), (RULES["m2.4"], RULES["m2.5"])),
    "via2": (RULES["via2.1a"], RULES["via2.2"], (RULES["via2.4"], RULES["via2.5"]), (RULES["m3.4"], RULES["m3.4"])),
    "via3": (RULES["via3.1"], RULES["via3.2"], (RULES["via3.4"], RULES["via3.5"]), (RULES["m4.3"], RULES["m4.3"])),
    "via4": (RULES["via4.1"], RULES["via4.2"], (RULES["via4.4"], RULES["via4.4"]), (RULES["m5.3"], RULES["m5.3"])),
}

METAL_WIDTH = {"li1": RULES["li.1"], "met1": RULES["m1.1"], "met2": RULES["m2.1"], "met3": RULES["m3.1"], "met4": RULES["m4.1"],
               "met5": RULES["m5.1"]}
METAL_SPACE = {"li1": RULES["li.3"], "met1": RULES["m1.2"], "met2": RULES["m2.2"], "met3": RULES["m3.2"], "met4": RULES["m4.2"],
               "met5": RULES["m5.2"]}
METAL_AREA = {"li1": RULES["li.6"], "met1": RULES["m1.6"], "met2": RULES["m2.6"], "met3": RULES["m3.6"], "met4": RULES["m4.4a"],
              "met5": RULES["m5.4"]}


class KitError(RuntimeError):
    """A kit file, or a term in one, that the build or a hand calculation needs is missing or unreadable."""


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds sky130A")
    path = Path(root) / KIT
    if not path.is_dir():
        raise KitError(f"the kit {KIT} is missing under PDK_ROOT ({path})")
    return path


def model_name(device: str) -> str:
    return MODEL_PREFIX + device
