from __future__ import annotations

from dataclasses import dataclass
from functools import cached_property

from tidegen.geometry.array import LATCHUP_REACH, far_from_taps
from tidegen.netlist import Instance, Subcircuit, Transistor
from tidegen.primitives.base import Guard
from tidegen.primitives.cell import Cell
from tidegen.units import ParameterError


@dataclass(frozen=True)
class Part:
    """One instance of a block: its name, the cell it places, and the block's net on each of the cell's ports."""

    name: str
    cell: Cell
    nets: dict[str, str]

    def instance(self) -> Instance:
        missing = [port for port in self.cell.ports if port not in self.nets]
        extra = [port for port in self.nets if port not in self.cell.ports]
        if missing or extra:
            raise ParameterError(f"part {self.name} of {self.cell.name}: ports {' '.join(missing)} not connected"
                                 f"{'; no such ports ' + ' '.join(extra) if extra else ''}")
        return Instance(self.name, self.cell.name, tuple(self.nets[port] for port in self.cell.ports))


PINS = "met3"                # every port of a block and of its parts, where the floorplan pins it


def pins(ports) -> dict[str, str]:
    return {port: PINS for port in ports}


class Block(Cell):
    """A cell built from primitive instances. Its connection table is the logical view, written as X lines."""

    def __post_init__(self) -> None:
        """A drawn block is drawn when it is made, and holds latch-up reach on its own flattened geometry."""
        self.check_drawable()
        self.check_latchup()

    # PORTS
    def directions(self) -> dict[str, str]:
        directions = {port: "INPUT" for port in self.ports}
        directions.update({port: "OUTPUT" for port in ("OUTP", "OUTN") if port in directions})
        directions.update(VDD="INOUT", VSS="INOUT")
        return directions

    def uses(self) -> dict[str, str]:
        uses = {port: "SIGNAL" for port in self.ports}
        uses.update(VDD="POWER", VSS="GROUND")
        return uses

    def declared_pins(self) -> dict[str, str]:
        return pins(self.ports)

    # CONNECTION TABLE
    def parts(self) -> list[Part]:
        raise NotImplementedError

    @cached_property
    def table(self) -> list[Part]:
        return self.parts()

    def subcircuits(self) -> list[Subcircuit]:
        placed: list[Subcircuit] = []
        for part in self.table:
            for definition in part.cell.subcircuits():
                if definition not in placed:
                    placed.append(definition)
        return [*placed, Subcircuit(self.name, self.ports, tuple(part.instance() for part in self.table))]

    def devices(self) -> list[Transistor]:
        """Every transistor of every part, flattened, for counts and the ring check."""
        found = []
        for part in self.table:
            found += [device for device in part.cell.devices() if isinstance(device, Transistor)]
        return found

    def guards(self) -> list[Guard]:
        return [guard for part in self.table for guard in part.cell.guards()]

    def check_latchup(self) -> None:
        """Hold every diffusion of the block within reach of a tap contact, on the block's own flattened geometry."""
        if far_from_taps(self.canvas):
            raise ParameterError(f"{self.name}: some diffusion lies more than {LATCHUP_REACH} um from every tap contact (LU.2, LU.3)")
