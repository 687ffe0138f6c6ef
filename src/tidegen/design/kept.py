from __future__ import annotations

import tomllib
from dataclasses import dataclass
from pathlib import Path

FILE = Path(__file__).resolve().parents[3] / "views" / "sizing.toml"
ROLES = ("pair", "tail", "load", "cmfb")


class KeptError(ValueError):
    """The kept sizing can't be read."""


@dataclass(frozen=True)
class Part:
    model: str
    width: float            # um per finger
    length: float           # um
    fingers: int
    units: int


@dataclass(frozen=True)
class Kept:
    """The sizing that the blocks are drawn from, as `python -m tidegen.design.sizing` wrote it."""

    parts: dict[str, Part]
    base: int
    tail_step: float        # A of one tail per code
    compensation_units: int
    compensation_size: float        # um, MIM unit of the CM compensation capacitor
    c1: float               # F, MIM units of C1 alone, tt
    g: dict[str, float]     # S of one OTA at code 16, by corner

    def tail(self, code: int) -> float:
        return self.tail_step * (self.base + code)


def read(path: Path = FILE) -> Kept:
    try:
        data = tomllib.loads(Path(path).read_text())
        parts = {role: Part(**data["part"][role]) for role in ROLES}
        return Kept(parts, int(data["base"]), float(data["tail_step_na"]) * 1e-9, int(data["compensation_units"]),
                    float(data["compensation_unit_um"]), float(data["c1_pf"]) * 1e-12,
                    {corner: float(value) * 1e-6 for corner, value in data["g_us"].items()})
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise KeptError(f"{path}: the kept sizing can't be read ({type(error).__name__}: {error})") from None
