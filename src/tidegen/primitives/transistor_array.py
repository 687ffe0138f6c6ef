from __future__ import annotations

from pydantic import model_validator
from pydantic.dataclasses import dataclass

from tidegen.geometry.array import Unit, draw_array
from tidegen.geometry.canvas import Canvas
from tidegen.netlist import Transistor
from tidegen.primitives.base import (FINGERS, FROZEN, GATE_LENGTH, WIDTH, Device, Guard, Name, PinLayers, Ring, check_keywords,
                                     check_ring, resolve_pins)
from tidegen.primitives.cell import Cell
from tidegen.tech import sky130


@dataclass(config=FROZEN)
class TransistorArray(Cell):
    """Units of one device type in rows, with the body on port B and an optional guard ring."""

    name: Name
    device: Device
    width: WIDTH
    length: GATE_LENGTH
    fingers: FINGERS = 1
    ring: Ring = "none"
    pin_layers: PinLayers = ()

    _check_keywords = model_validator(mode="before")(classmethod(check_keywords))

    def __post_init__(self) -> None:
        check_ring(self.device, self.ring)
        resolve_pins(self.ports, self.pin_layers, "B")
        self.check_drawable()

    def unit_rows(self) -> list[list[Unit]]:
        raise NotImplementedError

    def devices(self) -> list[Transistor]:
        model = sky130.model_name(self.device)
        devices = []
        counts: dict[str, int] = {}
        for row in self.unit_rows():
            for unit in row:
                counts[unit.letter] = counts.get(unit.letter, 0) + 1
                for finger in range(unit.fingers):
                    devices.append(Transistor(f"{unit.letter}{counts[unit.letter]}F{finger + 1}", model, unit.drain, unit.gate,
                                              unit.source, "B", float(self.width), float(self.length)))
        return devices

    def declared_pins(self) -> dict[str, str]:
        return resolve_pins(self.ports, self.pin_layers, "B")

    def guards(self) -> list[Guard]:
        return [] if self.ring == "none" else [Guard(self.ring, len(self.devices()))]

    def draw(self) -> Canvas:
        return draw_array(self.device, self.unit_rows(), float(self.width), float(self.length), list(self.ports), "B", self.ring,
                          resolve_pins(self.ports, self.pin_layers, "B"))
