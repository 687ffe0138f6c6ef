from __future__ import annotations

import dataclasses
import math
from typing import Annotated, Any

from pydantic import BeforeValidator, StrictBool, model_validator
from pydantic.dataclasses import dataclass
from pydantic_core import ArgsKwargs

from tidegen.geometry.array import Unit
from tidegen.geometry.canvas import Rect
from tidegen.primitives.base import FROZEN, pattern_rows
from tidegen.primitives.transistor_array import TransistorArray
from tidegen.units import Count, ParameterError, echo

PLACEMENTS = ("common_centroid", "interdigitated")
MAX_ENTRIES = 9
MAX_UNITS = 64
CENTROID_TOLERANCE = 0.005      # um, one grid step


def check_ratios(value: Any) -> tuple[int, ...]:
    # A set or a map has no order of its own, and the order names the ports
    if not isinstance(value, (tuple, list)):
        raise ParameterError(f"ratios = {echo(value)} must be a tuple or list of whole numbers such as (1, 6), in the order of the ports "
                             f"(allowed 2 to {MAX_ENTRIES} entries)")
    ratios = tuple(value)
    if not 2 <= len(ratios) <= MAX_ENTRIES:
        raise ParameterError(f"ratios = {echo(ratios)} has {len(ratios)} entries (allowed 2 to {MAX_ENTRIES})")
    for ratio in ratios:
        if isinstance(ratio, bool) or not isinstance(ratio, int) or not 1 <= ratio <= MAX_UNITS:
            raise ParameterError(f"ratios = {echo(ratios)} holds {echo(ratio)} (allowed whole numbers 1 to {MAX_UNITS})")
    if sum(ratios) > MAX_UNITS:
        raise ParameterError(f"ratios = {echo(ratios)} add up to {sum(ratios)} units (allowed at most {MAX_UNITS})")
    return ratios


def check_placement(value: Any) -> str:
    if value not in PLACEMENTS:
        raise ParameterError(f"placement = {echo(value)} is not a placement (allowed: {', '.join(PLACEMENTS)})")
    return value


def check_pattern_text(value: Any) -> str:
    if not isinstance(value, str):
        raise ParameterError(f"pattern = {echo(value)} must be text such as 'D2221222D', or '' to draw it from the placement")
    return value


Ratios = Annotated[tuple[int, ...], BeforeValidator(check_ratios)]
Placement = Annotated[str, BeforeValidator(check_placement)]
PatternText = Annotated[str, BeforeValidator(check_pattern_text)]


# PLACEMENT
def interleave(counts: list[int]) -> list[int]:
    """Indices of counts in a sequence where each index recurs as evenly as its count allows."""
    total = sum(counts)
    placed = [0] * len(counts)
    order = []
    for step in range(total):
        behind = [count * (step + 1) / total - done for count, done in zip(counts, placed)]
        index = max(range(len(counts)), key=lambda k: (behind[k], -k))
        placed[index] += 1
        order.append(index)
    return order


def centroid_slots(counts: list[int], rows: int) -> list[list[int]]:
    """Entries (1 and up, 0 for a filler dummy) on a grid of rows, point symmetric about its centre."""
    active = sum(counts)
    shortest = math.ceil(active / rows)

    # One odd count can sit at the centre of a grid of odd rows and columns, so a row longer by one
    # unit is taken where that turns the grid odd
    for columns in (shortest, shortest + 1):
        filler = rows * columns - active
        odd = [index for index, count in enumerate([filler] + counts) if count % 2]
        centre = rows * columns % 2 == 1
        if len(odd) <= (1 if centre else 0):
            break
    else:
        columns = shortest
        filler = rows * columns - active
        odd = [index for index, count in enumerate([filler] + counts) if count % 2]
        names = ", ".join("filler dummies" if index == 0 else f"entry {index}" for index in odd)
        rows_hint = ", take an odd number of rows" if rows % 2 == 0 and sum(count % 2 for count in counts) == 1 else ""
        raise ParameterError(f"a common centroid of {counts} units on {rows} row(s) holds at most one odd count, at the centre of a grid "
                             f"of odd rows and columns, but {names} are odd on {rows} row(s) of {columns}; double the ratios{rows_hint} "
                             "or use placement = 'interdigitated'")

    grid = [[0] * columns for _ in range(rows)]
    mid_row, mid_column = (rows - 1) / 2, (columns - 1) / 2
    pairs = [(row, column) for row in range(rows) for column in range(columns)
             if row * columns + column < (rows - 1 - row) * columns + (columns - 1 - column)]
    pairs.sort(key=lambda slot: ((slot[0] - mid_row) ** 2 + (slot[1] - mid_column) ** 2, slot))
    if centre:
        grid[rows // 2][columns // 2] = odd[0]

    # Filler dummies take the outermost pairs, so the active units stay together
    filler_pairs = filler // 2
    inner, outer = pairs[:len(pairs) - filler_pairs], pairs[len(pairs) - filler_pairs:]
    for (row, column), entry in zip(inner, [index + 1 for index in interleave([count // 2 for count in counts])]):
        grid[row][column] = grid[rows - 1 - row][columns - 1 - column] = entry
    for row, column in outer:
        grid[row][column] = grid[rows - 1 - row][columns - 1 - column] = 0
    return grid


def interdigitated_slots(counts: list[int], rows: int) -> list[list[int]]:
    order = [index + 1 for index in interleave(counts)]
    columns = math.ceil(len(order) / rows)
    order += [0] * (rows * columns - len(order))
    return [order[row * columns:(row + 1) * columns] for row in range(rows)]


def pattern_text(grid: list[list[int]]) -> str:
    return "/".join("D" + "".join(str(entry) if entry else "D" for entry in row) + "D" for row in grid)


def parse_pattern(value: str, ratios: tuple[int, ...]) -> list[list[int]]:
    allowed = "D" + "".join(str(index + 1) for index in range(len(ratios)))
    rows = pattern_rows(value, allowed, f"{', '.join(allowed)}, D for a dummy", 3)
    for index, ratio in enumerate(ratios):
        found = value.count(str(index + 1))
        if found != ratio:
            raise ParameterError(f"pattern = {echo(value)} holds {found} units of entry {index + 1}, where ratios = {ratios} asks for {ratio}")
    return [[0 if letter == "D" else int(letter) for letter in row[1:-1]] for row in rows]


def centroid_offset(places: list[tuple[str, Rect]]):
    """The first entry whose drawn islands centre more than a grid step from those of the lowest entry, or None."""
    centres: dict[str, list[tuple[float, float]]] = {}
    for letter, island in places:
        if letter != "D":
            centres.setdefault(letter, []).append((island.cx, island.cy))
    means = {letter: (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points)) for letter, points in centres.items()}
    first = min(means)
    for letter, (x, y) in sorted(means.items()):
        if abs(x - means[first][0]) > CENTROID_TOLERANCE + 1e-9 or abs(y - means[first][1]) > CENTROID_TOLERANCE + 1e-9:
            return letter, (x, y), first, means[first]
    return None


def port_names(ratios: tuple[int, ...], diode: bool) -> tuple[str, ...]:
    """G, a drain port for each entry but a diode input, then S and B."""
    first = 2 if diode else 1
    return ("G", *(f"D{entry}" for entry in range(first, len(ratios) + 1)), "S", "B")


def rows_of_pattern(cls: type, values: Any) -> Any:
    """Take rows from a given pattern, and refuse rows given beside it with another count."""
    if not isinstance(values, ArgsKwargs):
        return values
    names = [field.name for field in dataclasses.fields(cls)]
    if len(values.args or ()) > len(names):
        return values
    keywords = {**dict(zip(names, values.args or ())), **(values.kwargs or {})}
    pattern = keywords.get("pattern")
    if not isinstance(pattern, str) or not pattern:
        return values
    count = pattern.count("/") + 1
    if "rows" not in keywords:
        keywords["rows"] = count
        return ArgsKwargs((), keywords)
    if keywords["rows"] != count:
        raise ParameterError(f"rows = {echo(keywords['rows'])} disagrees with pattern = {echo(pattern)}, which has {count} row(s) "
                             "(allowed: rows left out or equal to the pattern's row count)")
    return values


@dataclass(config=FROZEN)
class MirrorArray(TransistorArray):
    """Units of one device on a common gate and source, ratios[k] units on the drain of entry k, dummies at the row ends.

    With diode set, entry 1 is the diode-connected input and its drain is the gate G. Entry k drives the port Dk.
    """

    ratios: Ratios = ()             # required, given after the fields that the base class defaults
    diode: StrictBool = True
    placement: Placement = "common_centroid"
    rows: Count(1, 8) = 1
    pattern: PatternText = ""

    _rows_of_pattern = model_validator(mode="before")(classmethod(rows_of_pattern))

    def __post_init__(self) -> None:
        if not self.ratios:
            raise ParameterError("ratios must be given, for example ratios = (1, 6) for an input of one unit and an output of six")
        if self.rows > sum(self.ratios):
            raise ParameterError(f"rows = {self.rows} exceeds the {sum(self.ratios)} units of ratios = {self.ratios} (allowed 1 to {sum(self.ratios)})")
        self.grid()
        super().__post_init__()
        if self.placement == "common_centroid":
            self.check_centroids()

    def grid(self) -> list[list[int]]:
        if self.pattern:
            return parse_pattern(self.pattern, self.ratios)
        if self.placement == "common_centroid":
            return centroid_slots(list(self.ratios), self.rows)
        return interdigitated_slots(list(self.ratios), self.rows)

    @property
    def drawn_pattern(self) -> str:
        return pattern_text(self.grid())

    @property
    def ports(self) -> tuple[str, ...]:
        return port_names(self.ratios, self.diode)

    def drain(self, entry: int) -> str:
        return "G" if self.diode and entry == 1 else f"D{entry}"

    def unit(self, entry: int) -> Unit:
        if entry == 0:
            return Unit("D", "B", "B", "B", self.fingers)
        return Unit(f"M{entry}U", "G", "S", self.drain(entry), self.fingers)

    def unit_rows(self) -> list[list[Unit]]:
        return [[self.unit(entry) for entry in [0, *row, 0]] for row in self.grid()]

    def check_centroids(self) -> None:
        offset = centroid_offset(self.canvas.places)
        if offset is not None:
            letter, (x, y), first, (x0, y0) = offset
            raise ParameterError(f"pattern {echo(self.drawn_pattern)} is not common centroid as drawn: entry {letter[1:-1]} lies at "
                                 f"({x:.3f}, {y:.3f}) um and entry {first[1:-1]} at ({x0:.3f}, {y0:.3f}) um; use placement = "
                                 "'interdigitated' or another pattern")
