from __future__ import annotations

from pydantic.dataclasses import dataclass

from tidegen.geometry.array import Unit
from tidegen.primitives.base import FROZEN, UNITS
from tidegen.primitives.transistor_array import TransistorArray


@dataclass(config=FROZEN)
class Mosfet(TransistorArray):
    """A row of identical units in parallel, each its own diffusion with its fingers."""

    units: UNITS = 1

    @property
    def ports(self) -> tuple[str, ...]:
        return ("D", "G", "S", "B")

    def unit_rows(self) -> list[list[Unit]]:
        return [[Unit("M", "G", "S", "D", self.fingers) for _ in range(self.units)]]
