from __future__ import annotations

import math
from functools import cached_property

from pydantic import model_validator
from pydantic.dataclasses import dataclass

from tidegen.blocks.block import Block, Part, pins
from tidegen.blocks.floorplan import Floorplan
from tidegen.design import kept
from tidegen.geometry.canvas import Canvas
from tidegen.primitives.base import FROZEN, Name, check_keywords
from tidegen.primitives.mirror_array import MirrorArray, port_names
from tidegen.primitives.mosfet import Mosfet
from tidegen.units import ParameterError, um

IREF = 10e-6                # A into the block
BITS = 5
FIXED = 2                   # FIX sinks, OTA 1 and OTA 2

# UNIT CELLS
# The cells run at a few hundred nA in weak inversion, so they are long for matching and output resistance.
CELL = dict(device="nfet_01v8", width=um(2), length=um(4))
MIRROR = dict(device="pfet_01v8", width=um(2), length=um(2))
SWITCH = dict(device="nfet_01v8", width=um(1), length=um(0.5))

# The PMOS sum diode takes I_T/4 in eight units, and the NB output as many. The four OTAs' one-unit diodes share NB,
# so each OTA's error against the others is that of its own tails alone, and Q, which follows the G ratios, spreads less.
SUM_UNITS = 8
OUTPUT_UNITS = 8
SINK_UNITS = 2              # tail units on NB, I_T/8 out of FIX




@dataclass(config=FROZEN)
class TrimDac(Block):
    """The 5-bit binary current DAC that sets every tail current.

    IREF enters an NMOS diode of unit cells. B fixed cells and groups of 1, 2, 4, 8 and 16 cells, each behind a series
    NMOS switched by its TRIM bit, feed a PMOS sum diode, and the PMOS mirror sends I_T/4 into NB, where the one-unit
    diodes of the four OTAs take I_T/16 each. Two sinks of tail units on NB draw the fixed share I_T/8 out of FIX1 and FIX2.
    """

    name: Name

    _check_keywords = model_validator(mode="before")(classmethod(check_keywords))

    def __post_init__(self) -> None:
        self.iref_units
        super().__post_init__()

    @property
    def ports(self) -> tuple[str, ...]:
        return ("IREF", *self.trims, "NB", *self.fixes, "VDD", "VSS")

    @property
    def trims(self) -> tuple[str, ...]:
        return tuple(f"TRIM{bit}" for bit in range(BITS))

    @property
    def fixes(self) -> tuple[str, ...]:
        return tuple(f"FIX{ota}" for ota in range(1, FIXED + 1))

    def directions(self) -> dict[str, str]:
        directions = {port: "INPUT" for port in ("IREF", *self.trims)}
        directions.update({port: "OUTPUT" for port in ("NB", *self.fixes)})
        directions.update(VDD="INOUT", VSS="INOUT")
        return directions

    # SIZING
    @cached_property
    def sizing(self) -> kept.Kept:
        return kept.read()

    @cached_property
    def iref_units(self) -> int:
        """Cells in the IREF diode. A cell carries a quarter of the tail current per code, and IREF is a whole number of cells."""
        cells = 4 * IREF / self.sizing.tail_step
        if abs(cells - round(cells)) > 1e-3:
            raise ParameterError(f"{self.name}: IREF is {cells:.4f} DAC cells of the kept sizing's tail step, not a whole number")
        return round(cells)

    # PRIMITIVES
    @cached_property
    def cells(self) -> dict[str, object]:
        tail = self.sizing.parts["tail"]
        sink = dict(device=tail.model, width=um(tail.width), length=um(tail.length), fingers=tail.fingers)
        bits = tuple(2 ** bit for bit in range(BITS))
        found = {
            "reference": MirrorArray(name=f"{self.name}_ref", **CELL, ratios=(self.iref_units, self.sizing.base), rows=7, ring="ptap",
                                     pin_layers=pins(port_names((1, 1), True))),
            "bits": MirrorArray(name=f"{self.name}_bits", **CELL, ratios=bits, diode=False, rows=5, ring="ptap",
                                pin_layers=pins(port_names(bits, False))),
            "sum": MirrorArray(name=f"{self.name}_sum", **MIRROR, ratios=(SUM_UNITS, OUTPUT_UNITS), rows=2, ring="ntap",
                               pin_layers=pins(port_names((1, 1), True))),
            # A switch takes a finger for every cell behind it, so that every group drops the same few mV
            **{f"switch{count}": Mosfet(name=f"{self.name}_switch{count}", **SWITCH, fingers=count, ring="ptap",
                                        pin_layers=pins(("D", "G", "S", "B"))) for count in sorted({self.sizing.base, *bits})},
            "sinks": MirrorArray(name=f"{self.name}_sinks", **sink, ratios=(SINK_UNITS,) * FIXED, diode=False, ring="ptap",
                                 pin_layers=pins(port_names((1,) * FIXED, False))),
        }
        return found

    # CONNECTION TABLE
    def parts(self) -> list[Part]:
        cells = self.cells
        table = [Part("reference", cells["reference"], dict(G="IREF", D2="CB", S="VSS", B="VSS")),
                 Part("bits", cells["bits"], dict(G="IREF", **{f"D{bit + 1}": f"C{bit}" for bit in range(BITS)}, S="VSS", B="VSS"))]

        # SWITCHES
        # The fixed cells sit behind a switch that is always on, so that every group sees the same drain
        table.append(Part("switch_base", cells[f"switch{self.sizing.base}"], dict(D="SUM", G="VDD", S="CB", B="VSS")))
        for bit in range(BITS):
            table.append(Part(f"switch{bit}", cells[f"switch{2 ** bit}"], dict(D="SUM", G=f"TRIM{bit}", S=f"C{bit}", B="VSS")))

        # SUM AND TURNAROUND
        table.append(Part("sum", cells["sum"], dict(G="SUM", D2="NB", S="VDD", B="VDD")))
        table.append(Part("sinks", cells["sinks"], dict(G="NB", **{f"D{ota}": f"FIX{ota}" for ota in range(1, FIXED + 1)},
                                                        S="VSS", B="VSS")))
        return table

    # LAYOUT
    def rows(self) -> list[list[str]]:
        switches = ["switch_base", *(f"switch{bit}" for bit in range(BITS))]
        return [["bits"], ["reference"], switches, ["sum", "sinks"]]

    def draw(self) -> Canvas:
        table = {part.name: part for part in self.table}
        lower = ["IREF", "VSS", "CB", *(f"C{bit}" for bit in range(BITS))]
        upper = ["SUM", "VDD", *self.trims, "NB", *self.fixes]
        plan = Floorplan(self.name, self.rows(), {name: (part.cell.name, part.cell.canvas) for name, part in table.items()},
                         {name: part.nets for name, part in table.items()}, self.ports,
                         {**{net: 0 for net in lower}, **{net: 1 for net in upper}})
        return plan.draw()


def bits_of(code: int) -> tuple[int, ...]:
    if not 0 <= code < 2 ** BITS or isinstance(code, bool) or code != math.floor(code):
        raise ValueError(f"code {code!r} is not a whole number from 0 to {2 ** BITS - 1}")
    return tuple((code >> bit) & 1 for bit in range(BITS))
