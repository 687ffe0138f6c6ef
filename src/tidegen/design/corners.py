from __future__ import annotations

import os
import re
from dataclasses import dataclass
from pathlib import Path

from tidegen.design.pelgrom import _evaluate, _read, section_cards
from tidegen.tech.sky130 import KitError

LEVELS = {"nom": ("nom", "typical"), "high": ("high", "high"), "low": ("low", "low")}


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "nom"
    cap: str = "nom"


# The filter's three corners, as in the locked limits
CORNERS = {
    "tt": Corner("tt", "tt", 1.80, 27.0),
    "ss_hot": Corner("ss_hot", "ss", 1.62, 125.0, "high", "high"),
    "ff_cold": Corner("ff_cold", "ff", 1.98, -40.0, "low", "low"),
}


def corner(name: str) -> Corner:
    if name not in CORNERS:
        raise ValueError(f"corner {name!r} is not one of {', '.join(CORNERS)}")
    return CORNERS[name]


def default_library() -> Path:
    if "PDK_ROOT" not in os.environ:
        raise KitError("PDK_ROOT is not set, so the kit's models can't be found")
    return Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")


# MODEL CARDS
def corner_cards(library: Path, name: str) -> list[str]:
    """The model cards of one corner: the process section with its resistor and capacitor levels swapped in.

    The kit's sections tt, ss and ff carry nominal R and C, so the parameter and rescap files of the corner's
    levels replace theirs, as `signoff` does for a corner with res and cap set.
    """
    chosen = corner(name)
    res, cap = LEVELS[chosen.res], LEVELS[chosen.cap]
    swaps = {"parameters_res_nom.spice": f"parameters_res_{res[0]}.spice",
             "parameters_cap_nom.spice": f"parameters_cap_{cap[0]}.spice",
             "res_typical__cap_typical.spice": f"res_{res[1]}__cap_{cap[1]}.spice",
             "res_typical__cap_typical__lin.spice": f"res_{res[1]}__cap_{cap[1]}__lin.spice"}

    cards, swapped = [], set()
    for card in section_cards(library, chosen.process):
        path = card.split(None, 1)[1] if card.lower().startswith(".include") else ""
        name_only = Path(path).name
        if name_only in swaps:
            path = str(Path(path).with_name(swaps[name_only]))
            if not Path(path).is_file():
                raise KitError(f"{path} is missing, so corner {name} can't be loaded")
            swapped.add(name_only)
            card = f".include {path}"
        cards.append(card)

    if swapped != set(swaps):
        raise KitError(f"section {chosen.process} of {library} lacks {sorted(set(swaps) - swapped)}")
    return cards


def header(library: Path, name: str) -> list[str]:
    """Model cards, temperature and supply of one corner, ready for the top of a deck."""
    chosen = corner(name)
    return [*corner_cards(library, name), f".temp {chosen.temp:g}", f".param vdd={chosen.vdd:g}"]


# MIM CAPACITOR
@dataclass(frozen=True)
class MimTerms:
    area: float     # F/um2
    edge: float     # um added to each side of a drawn plate


def mim_terms(library: Path, name: str) -> MimTerms:
    """The area capacitance and edge bias of sky130_fd_pr__cap_mim_m3_1 at one corner, read from the kit."""
    files = [Path(card.split(None, 1)[1]) for card in corner_cards(library, name) if card.lower().startswith(".include")]
    found = [path for path in files if re.fullmatch(r"parameters_cap_\w+\.spice", path.name)]
    if len(found) != 1:
        raise KitError(f"corner {name} loads {len(found)} capacitor parameter files")
    text = _read(found[0])

    values = {}
    for term in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        hits = re.findall(rf"(?im)^\.param\s+{term}\s*=\s*\{{([^}}]*)\}}", text)
        if len(hits) != 1:
            raise KitError(f"{found[0]} defines {term} {len(hits)} times")
        values[term] = _evaluate(hits[0], {"corner_factor": 1.0})
    if not (0 < values["sw_cap_mim_ca"] < 1e-13 and 0 <= values["sw_cap_mim_dw"] < 1e-6):
        raise KitError(f"{found[0]} gives a MIM area term of {values['sw_cap_mim_ca']} F/um2 and edge of {values['sw_cap_mim_dw']} m")
    return MimTerms(area=values["sw_cap_mim_ca"], edge=values["sw_cap_mim_dw"] * 1e6)


def mim_capacitance(terms: MimTerms, width: float, length: float) -> float:
    """Capacitance (F) of one plate of width x length (um), as the kit's subcircuit computes it."""
    return terms.area * (width + terms.edge) * (length + terms.edge)
