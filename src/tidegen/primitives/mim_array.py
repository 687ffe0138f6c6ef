from __future__ import annotations

from typing import Annotated, Any

from pydantic import BeforeValidator, model_validator
from pydantic.dataclasses import dataclass

from tidegen.geometry.canvas import Canvas
from tidegen.geometry.mim import Plate, draw_mim
from tidegen.netlist import Capacitor
from tidegen.primitives.base import FROZEN, Name, PinLayers, check_keywords, resolve_pins
from tidegen.primitives.cell import Cell
from tidegen.tech import sky130
from tidegen.units import Count, Length, ParameterError, echo

MODEL = sky130.model_name("cap_mim_m3_1")
CAPACITORS = (2, 4)
RATIO = (1, 16)
UNITS = Count(1, 32)
UNIT_SIZE = Length(2.0, 30.0)
DUMMY = "DUM"
MAX_AREA = 50000.0                  # um2 of capm in the active units, about 100 pF

# Weights of the placement score, in pairs of slots
CROWDING = 0.25
NEIGHBOUR = 0.3


def check_ratios(value: Any) -> tuple[int, ...]:
    allowed = f"allowed {CAPACITORS[0]} to {CAPACITORS[1]} whole numbers, each {RATIO[0]} to {RATIO[1]}"
    if not isinstance(value, (tuple, list)):
        raise ParameterError(f"ratios = {echo(value)} is not a tuple of whole numbers ({allowed})")
    if not CAPACITORS[0] <= len(value) <= CAPACITORS[1]:
        raise ParameterError(f"ratios = {echo(tuple(value))} has {len(value)} entries ({allowed})")
    for item in value:
        if isinstance(item, bool) or not isinstance(item, int):
            raise ParameterError(f"ratios = {echo(tuple(value))} holds {echo(item)}, which is not a whole number ({allowed})")
        if not RATIO[0] <= item <= RATIO[1]:
            raise ParameterError(f"ratios = {echo(tuple(value))} holds {item}, outside the allowed range ({allowed})")
    return tuple(value)


def check_split(value: Any) -> bool:
    if not isinstance(value, bool):
        raise ParameterError(f"split = {echo(value)} is not a boolean (allowed: True, False)")
    return value


Ratios = Annotated[tuple[int, ...], BeforeValidator(check_ratios)]
Split = Annotated[bool, BeforeValidator(check_split)]


def choose_grid(count: int, odd: bool) -> tuple[int, int]:
    """Rows and columns for count units: near square with few empty slots, both odd when a unit must sit at the centre."""
    best = None
    for rows in range(1, count + 1):
        columns = -(-count // rows)
        if odd:
            if rows % 2 == 0:
                continue
            columns += 1 - columns % 2
        empty = rows * columns - count
        key = (empty + abs(rows - columns), empty, rows)
        if best is None or key < best[0]:
            best = (key, rows, columns)
    return best[1], best[2]


def interleave(pairs: list[int], rows: int, columns: int) -> list[list[int | None]]:
    """A label for every slot, the same on each slot (r, c) and its mirror (rows-1-r, columns-1-c).

    pairs holds the number of slot pairs of each label. The pairs are filled in raster order, and
    each takes the label that is furthest behind its even share, less a penalty for that label's
    count in the rows and columns of both slots and next to them, so that no label gathers in a
    block, a row or a column. An odd grid leaves its centre slot as None.
    """
    total = rows * columns
    slots = total // 2
    grid: list[list[int | None]] = [[None] * columns for _ in range(rows)]
    placed = [0] * len(pairs)
    in_row = [[0] * len(pairs) for _ in range(rows)]
    in_column = [[0] * len(pairs) for _ in range(columns)]
    for step in range(slots):
        row, column = divmod(step, columns)
        both = ((row, column), (rows - 1 - row, columns - 1 - column))
        best = None
        for label, count in enumerate(pairs):
            if placed[label] >= count:
                continue
            share = 2 * count / total
            behind = count * (step + 1) / slots - placed[label]
            crowding = sum((in_row[r][label] + 1) / (columns * share) + (in_column[c][label] + 1) / (rows * share) for r, c in both)
            neighbours = sum(1 for r, c in both for dr, dc in ((-1, 0), (1, 0), (0, -1), (0, 1))
                             if 0 <= r + dr < rows and 0 <= c + dc < columns and grid[r + dr][c + dc] == label)
            key = (-(behind - CROWDING * crowding - NEIGHBOUR * neighbours), label)
            if best is None or key < best[0]:
                best = (key, label)
        label = best[1]
        placed[label] += 1
        for r, c in both:
            grid[r][c] = label
            in_row[r][label] += 1
            in_column[c][label] += 1
    return grid


@dataclass(config=FROZEN)
class MimArray(Cell):
    """MIM capacitors with a ratio, in common centroid with a ring of dummy units.

    Capacitor k is units * ratios[k] square units of sky130_fd_pr__cap_mim_m3_1 between
    Pk and Nk. With split, it is two equal halves: half A has its top plate on Pk, half B
    on Nk, and each unit of half A is the point mirror of one of half B.
    """

    name: Name
    ratios: Ratios
    units: UNITS
    unit_size: UNIT_SIZE
    split: Split = True
    pin_layers: PinLayers = ()

    _check_keywords = model_validator(mode="before")(classmethod(check_keywords))

    def __post_init__(self) -> None:
        resolve_pins(self.ports, self.pin_layers, "")
        area = sum(self.counts()) * float(self.unit_size) ** 2
        if area > MAX_AREA:
            raise ParameterError(f"units = {self.units} with ratios = {self.ratios} and unit_size = {self.unit_size} give "
                                 f"{area:.0f} um2 of capacitor (allowed at most {MAX_AREA:.0f} um2, so fewer or smaller units)")
        odd = [(index, count) for index, count in enumerate(self.counts(), start=1) if count % 2]
        if self.split and odd:
            index, count = odd[0]
            raise ParameterError(f"units = {self.units} with ratios = {self.ratios} gives C{index} {count} units, which split = True "
                                 "cannot halve (allowed: an even unit count for every capacitor, so an even value of units or even ratios, "
                                 "or split = False)")
        if len(odd) > 1:
            names = " and ".join(f"C{index} ({count})" for index, count in odd)
            raise ParameterError(f"units = {self.units} with ratios = {self.ratios} gives odd unit counts to {names}, and only one "
                                 "capacitor can hold the centre slot of a common centroid (allowed: at most one odd count, so an "
                                 "even value of units or even ratios)")
        self.check_drawable()

    # LOGICAL VIEW
    @property
    def ports(self) -> tuple[str, ...]:
        terminals = [f"{side}{index}" for index in range(1, len(self.ratios) + 1) for side in "PN"]
        return (*terminals, DUMMY)

    def uses(self) -> dict[str, str]:
        uses = super().uses()
        uses[DUMMY] = "GROUND"
        return uses

    def counts(self) -> list[int]:
        return [self.units * ratio for ratio in self.ratios]

    def placement(self) -> list[list[Plate]]:
        """Every unit of the array, row 0 at the bottom, the dummy ring included."""
        counts = self.counts()
        centre_label = next((index for index, count in enumerate(counts) if count % 2), None)
        rows, columns = choose_grid(sum(counts), centre_label is not None)
        pairs = [count // 2 for count in counts]
        pairs.append(rows * columns // 2 - sum(pairs))
        labels = interleave(pairs, rows, columns)
        if rows * columns % 2:
            labels[rows // 2][columns // 2] = centre_label

        # Halves alternate between the two slots of a pair, so that neither half gathers on one side
        halves: dict[tuple[int, int], str] = {}
        seen = [0] * len(counts)
        for step in range(rows * columns // 2):
            row, column = divmod(step, columns)
            label = labels[row][column]
            if label is None or label == len(counts):
                continue
            first, second = ("A", "B") if seen[label] % 2 == 0 else ("B", "A")
            halves[(row, column)] = first
            halves[(rows - 1 - row, columns - 1 - column)] = second
            seen[label] += 1

        numbers: dict[str, int] = {}
        grid = []
        for row in range(-1, rows + 1):
            units = []
            for column in range(-1, columns + 1):
                inside = 0 <= row < rows and 0 <= column < columns
                label = labels[row][column] if inside else None
                if label is None or label == len(counts):
                    prefix, top, bottom = "D", DUMMY, DUMMY
                else:
                    positive, negative = f"P{label + 1}", f"N{label + 1}"
                    half = halves[(row, column)] if self.split else ""
                    prefix = f"C{label + 1}{half}" if self.split else f"C{label + 1}_"
                    top, bottom = (negative, positive) if half == "B" else (positive, negative)
                numbers[prefix] = numbers.get(prefix, 0) + 1
                units.append(Plate(f"{prefix}{numbers[prefix]}", top, bottom))
            grid.append(units)
        return grid

    def devices(self) -> list[Capacitor]:
        size = float(self.unit_size)
        plates = [plate for row in self.placement() for plate in row]
        order = {port: index for index, port in enumerate(self.ports)}
        plates.sort(key=lambda plate: (plate.top == DUMMY, order[plate.top], len(plate.name), plate.name))
        return [Capacitor(plate.name, MODEL, plate.top, plate.bottom, size, size) for plate in plates]

    def declared_pins(self) -> dict[str, str]:
        return resolve_pins(self.ports, self.pin_layers, "")

    # GEOMETRY
    def buses(self) -> list[str]:
        """Nets of the buses of a channel from the bottom up.

        A dummy bus lies between the capacitors and at both edges, so that Pk and Nk have the same
        neighbours and a bus of one capacitor never runs beside a bus of another.
        """
        buses = [DUMMY]
        for index in range(1, len(self.ratios) + 1):
            buses += [f"P{index}", f"N{index}", DUMMY]
        return buses

    def draw(self) -> Canvas:
        return draw_mim(self.placement(), float(self.unit_size), self.buses(), self.declared_pins())
