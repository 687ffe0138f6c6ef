from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

from tidegen.design.corners import CORNERS

FILE = Path(__file__).resolve().parents[3] / "views" / "sizing.toml"
ROLES = ("pair", "tail", "load", "cmfb")
END_CODES = (0, 31)
FORMS = ("ota1", "ota2")    # one pair on four load units per side, two pairs on eight
PAIRS = {1: "ota1", 2: "ota2"}
MODELS = ("nfet_01v8", "pfet_01v8")


class KeptError(ValueError):
    """The kept sizing can't be read."""


@dataclass(frozen=True)
class Part:
    model: str
    width: float            # um per finger
    length: float           # um
    fingers: int
    units: int


class Compensation(NamedTuple):
    units: int              # square MIM units per output wire
    size: float             # um, side of one unit
    capacitance: float      # F per output wire, tt


@dataclass(frozen=True)
class Kept:
    """The sizing that the blocks are drawn from, as `python -m tidegen.design.sizing --kept` wrote it."""

    parts: dict[str, Part]
    base: int
    tail_step: float        # A of one tail per code
    compensation: dict[str, Compensation]  # CM compensation capacitor by form
    c1: float               # F, MIM units of C1 alone, tt
    g: dict[str, float]     # S of one OTA at code 16, by corner
    noise: dict[str, float]         # Vrms at one pair's input, code 16, by form and corner (ota1_tt)
    output: dict[str, float]        # F on one output wire from the OTA and its routing, code 16, by form and corner
    mim_unit: float                 # um, side of the MIM unit of C1 and C2
    c1_units: int
    c2_units: int
    tail_node: dict[str, float]     # V of the input-pair tail node at codes 0 and 31, by corner (tt_code0)
    delivered: dict[str, float]     # share of its mirrored current that the tail delivers there

    def tail(self, code: int) -> float:
        return self.tail_step * (self.base + code)

    def compensation_for(self, pairs: int) -> Compensation:
        """The CM compensation capacitor of an OTA with one or two input pairs."""
        if pairs not in PAIRS:
            raise KeptError(f"an OTA has 1 or 2 input pairs, not {pairs!r}")
        return self.compensation[PAIRS[pairs]]


# VALUES
def _number(table: dict, key: str, where: str) -> float:
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{where}{key} = {value!r} is not a positive number")
    return float(value)


def _count(table: dict, key: str, where: str) -> int:
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise ValueError(f"{where}{key} = {value!r} is not a whole number of 1 or more")
    return value


def _table(data: dict, key: str, names: tuple[str, ...], where: str = "") -> dict:
    table = data[key]
    if not isinstance(table, dict):
        raise ValueError(f"{where}{key} is not a table")
    unknown = set(table) - set(names)
    if unknown:
        raise ValueError(f"{where}{key} holds {', '.join(sorted(unknown))}, not one of {', '.join(names)}")
    return table


def _part(data: dict, role: str) -> Part:
    where = f"part.{role}."
    table = _table(_table(data, "part", ROLES), role, ("model", "width", "length", "fingers", "units"), "part.")
    if table["model"] not in MODELS:
        raise ValueError(f"{where}model = {table['model']!r} is not one of {', '.join(MODELS)}")
    return Part(table["model"], _number(table, "width", where), _number(table, "length", where),
                _count(table, "fingers", where), _count(table, "units", where))


def _compensation(data: dict, form: str) -> Compensation:
    where = "compensation."
    table = _table(data, "compensation", tuple(f"{name}_{key}" for name in FORMS for key in ("units", "unit_um", "ff")))
    return Compensation(_count(table, f"{form}_units", where), _number(table, f"{form}_unit_um", where),
                        _number(table, f"{form}_ff", where) * 1e-15)


def read(path: Path = FILE) -> Kept:
    try:
        data = tomllib.loads(Path(path).read_text())
        g = _table(data, "g_us", tuple(CORNERS))
        names = tuple(f"{form}_{corner}" for form in FORMS for corner in CORNERS)
        noise = _table(data, "noise_uvrms", names)
        output = _table(data, "output_ff", names)
        ends = tuple(f"{corner}_code{code}" for corner in CORNERS for code in END_CODES)
        return Kept(parts={role: _part(data, role) for role in ROLES},
                    base=_count(data, "base", ""),
                    tail_step=_number(data, "tail_step_na", "") * 1e-9,
                    compensation={form: _compensation(data, form) for form in FORMS},
                    c1=_number(data, "c1_pf", "") * 1e-12,
                    g={corner: _number(g, corner, "g_us.") * 1e-6 for corner in CORNERS},
                    noise={name: _number(noise, name, "noise_uvrms.") * 1e-6 for name in names},
                    output={name: _number(output, name, "output_ff.") * 1e-15 for name in names},
                    mim_unit=_number(data, "mim_unit_um", ""),
                    c1_units=_count(data, "c1_units", ""),
                    c2_units=_count(data, "c2_units", ""),
                    tail_node={name: _number(_table(data, "tail_node_mv", ends), name, "tail_node_mv.") * 1e-3 for name in ends},
                    delivered={name: _number(_table(data, "tail_delivered", ends), name, "tail_delivered.") for name in ends})
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise KeptError(f"{path}: the kept sizing can't be read ({type(error).__name__}: {error})") from None
