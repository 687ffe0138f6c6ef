from __future__ import annotations

from typing import Annotated, Any

from pydantic import BeforeValidator
from pydantic.dataclasses import dataclass

from tidegen.geometry.array import Unit
from tidegen.primitives.base import FROZEN, pattern_rows
from tidegen.primitives.transistor_array import TransistorArray
from tidegen.units import ParameterError

MAX_UNITS = 64


def check_pattern(value: Any) -> str:
    """Rows of A, B and D (dummy) separated by '/', common centroid, a dummy at both ends of each row."""
    if not isinstance(value, str) or not value:
        raise ParameterError(f"pattern = {value!r} must be rows of unit letters such as 'DABBAD/DBAABD'")
    rows = pattern_rows(value, "ABD", "A, B and D for a dummy", 4)
    places = {letter: [(x, y) for y, row in enumerate(rows) for x, item in enumerate(row) if item == letter] for letter in "AB"}
    if len(places["A"]) != len(places["B"]) or not places["A"]:
        raise ParameterError(f"pattern = {value!r} has {len(places['A'])} A and {len(places['B'])} B units (they must be equal and at least 1)")
    if len(places["A"]) > MAX_UNITS:
        raise ParameterError(f"pattern = {value!r} has {len(places['A'])} units per device (allowed 1 to {MAX_UNITS})")
    centres = {}
    for letter, spots in places.items():
        centres[letter] = (sum(x for x, _ in spots) / len(spots), sum(y for _, y in spots) / len(spots))
    if abs(centres["A"][0] - centres["B"][0]) > 1e-9 or abs(centres["A"][1] - centres["B"][1]) > 1e-9:
        raise ParameterError(f"pattern = {value!r} is not common centroid (A at {centres['A']}, B at {centres['B']})")
    return value


Pattern = Annotated[str, BeforeValidator(check_pattern)]


@dataclass(config=FROZEN)
class DifferentialPair(TransistorArray):
    """Two matched devices A and B with a common source, placed common centroid with dummies."""

    pattern: Pattern = "DABBAD"

    @property
    def ports(self) -> tuple[str, ...]:
        return ("DA", "DB", "GA", "GB", "S", "B")

    def unit(self, letter: str) -> Unit:
        if letter == "D":
            return Unit("D", "B", "B", "B", 1)
        return Unit(letter, f"G{letter}", "S", f"D{letter}", self.fingers)

    def unit_rows(self) -> list[list[Unit]]:
        return [[self.unit(letter) for letter in row] for row in self.pattern.split("/")]
