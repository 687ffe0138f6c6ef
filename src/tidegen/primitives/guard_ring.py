from __future__ import annotations

from pydantic.dataclasses import dataclass

from tidegen.primitives.base import FROZEN
from tidegen.primitives.mosfet import Mosfet
from tidegen.units import ParameterError, echo


@dataclass(config=FROZEN)
class GuardRing(Mosfet):
    """A transistor inside a closed tap ring: a p-tap ring, or an n-well with an n-tap ring."""

    ring: str = "ptap"

    def __post_init__(self) -> None:
        if self.ring not in ("ptap", "ntap"):
            raise ParameterError(f"ring = {echo(self.ring)} is not a guard ring (allowed: ptap, ntap)")
        needed = "ptap" if self.device.startswith("nfet") else "ntap"
        if self.ring != needed:
            raise ParameterError(f"ring = {echo(self.ring)} cannot guard a {self.device} (allowed: {needed})")
        super().__post_init__()
