from __future__ import annotations

from typing import Annotated, Any

from pydantic import BeforeValidator
from pydantic.dataclasses import dataclass

from tidegen.geometry.array import Unit
from tidegen.geometry.canvas import Canvas
from tidegen.geometry.pair import centroid_error, draw_pair
from tidegen.primitives.base import FROZEN, pattern_rows, resolve_pins
from tidegen.primitives.transistor_array import TransistorArray
from tidegen.units import ParameterError, echo

MAX_UNITS = 64


def check_pattern(value: Any) -> str:
    """Rows of A, B and D (dummy) separated by '/', common centroid, a dummy at both ends of each row."""
    if not isinstance(value, str) or not value:
        raise ParameterError(f"pattern = {echo(value)} must be rows of unit letters such as 'DABBAD/DBAABD'")
    rows = pattern_rows(value, "ABD", "A, B and D for a dummy", 4)
    places = {letter: [(x, y) for y, row in enumerate(rows) for x, item in enumerate(row) if item == letter] for letter in "AB"}
    if len(places["A"]) != len(places["B"]) or not places["A"]:
        raise ParameterError(f"pattern = {echo(value)} has {len(places['A'])} A and {len(places['B'])} B units (they must be equal and at least 1)")
    if len(places["A"]) > MAX_UNITS:
        raise ParameterError(f"pattern = {echo(value)} has {len(places['A'])} units per device (allowed 1 to {MAX_UNITS})")
    centres = {}
    for letter, spots in places.items():
        centres[letter] = (sum(x for x, _ in spots) / len(spots), sum(y for _, y in spots) / len(spots))
    if abs(centres["A"][0] - centres["B"][0]) > 1e-9 or abs(centres["A"][1] - centres["B"][1]) > 1e-9:
        raise ParameterError(f"pattern = {echo(value)} is not common centroid (A at {centres['A']}, B at {centres['B']})")
    return value


Pattern = Annotated[str, BeforeValidator(check_pattern)]


@dataclass(config=FROZEN)
class DifferentialPair(TransistorArray):
    """Two matched devices A and B with a common source, placed common centroid with dummies."""

    pattern: Pattern = "DABBAD/DBAABD"

    def __post_init__(self) -> None:
        layers = resolve_pins(self.ports, self.pin_layers, "B")
        for net_a, net_b in (("DA", "DB"), ("GA", "GB")):
            if layers[net_a] != layers[net_b]:
                raise ParameterError(f"pin_layers puts {net_a} on {layers[net_a]} and {net_b} on {layers[net_b]}; the two sides of a pair "
                                     "take the same layer, so that their wiring stays alike")
        super().__post_init__()
        self.check_centroids()

    @property
    def ports(self) -> tuple[str, ...]:
        return ("DA", "DB", "GA", "GB", "S", "B")

    def unit(self, letter: str) -> Unit:
        # A dummy has the fingers of the units beside it, and every terminal on S
        if letter == "D":
            return Unit("D", "S", "S", "S", self.fingers)
        return Unit(letter, f"G{letter}", "S", f"D{letter}", self.fingers)

    def unit_rows(self) -> list[list[Unit]]:
        return [[self.unit(letter) for letter in row] for row in self.pattern.split("/")]

    def draw(self) -> Canvas:
        layout = draw_pair(self.device, self.pattern, float(self.width), float(self.length), self.fingers, self.ring,
                           resolve_pins(self.ports, self.pin_layers, "B"))
        layout.canvas.places = layout.gates
        return layout.canvas

    def check_centroids(self) -> None:
        error = centroid_error(self.canvas.places)
        if error:
            raise ParameterError(f"pattern = {echo(self.pattern)} is not common centroid as drawn at {self.fingers} finger(s): {error}")
