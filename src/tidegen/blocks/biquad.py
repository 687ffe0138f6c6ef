from __future__ import annotations

import math
from functools import cached_property

from pydantic import model_validator
from pydantic.dataclasses import dataclass

from tidegen.blocks.block import Block, Part, pins
from tidegen.blocks.block_plan import BlockPlan
from tidegen.blocks.ota import Ota
from tidegen.blocks.trim_dac import TrimDac
from tidegen.design import kept
from tidegen.geometry.canvas import Canvas
from tidegen.primitives.base import FROZEN, Guard, Name, check_keywords
from tidegen.primitives.mim_array import MimArray
from tidegen.units import um

INNER = ("HPP", "HPN", "BPP", "BPN")     # labelled in the top cell, so that a bench can probe them under a layout fault

@dataclass(config=FROZEN)
class Biquad(Block):
    """The fully differential four-OTA gm-C lowpass with its trim DAC.

    OTA 1 adds IN and subtracts LP onto HP, OTA 2 adds BP and subtracts HP onto HP, OTA 3 integrates HP onto BP across
    C1, and OTA 4 integrates BP onto LP (OUTP, OUTN) across C2. OTA 1 and OTA 2 are the two-pair form (cell ota2), OTA 3
    and OTA 4 the one-pair form (cell ota1).

    The four OTAs stand in a row in signal order with the MIM array beside OTA 4, and the DAC lies below the bus,
    under OTA 1. Each OTA takes its inputs at its left edge and gives its outputs at its right edge, so HP, BP and LP
    run from one OTA to the next within the gap between them.
    """

    name: Name

    _check_keywords = model_validator(mode="before")(classmethod(check_keywords))

    @property
    def ports(self) -> tuple[str, ...]:
        return ("INP", "INN", "OUTP", "OUTN", "VCM", "IREF", *(f"TRIM{bit}" for bit in range(5)), "VDD", "VSS")

    # PARTS
    @cached_property
    def sizing(self) -> kept.Kept:
        return kept.read()

    @cached_property
    def cells(self) -> dict[str, object]:
        # The OTA forms and the DAC keep their own names, so the block places the cells that are signed off alone
        c1, c2 = self.sizing.c1_units, self.sizing.c2_units
        common = math.gcd(c1, c2)
        return {
            "one_pair": Ota(name="ota1", pairs=1),
            "two_pairs": Ota(name="ota2", pairs=2),
            "dac": TrimDac(name="trim_dac"),
            "capacitors": MimArray(name=f"{self.name}_caps", ratios=(c1 // common, c2 // common), units=common,
                                   unit_size=um(self.sizing.mim_unit),
                                   pin_layers=pins(("P1", "N1", "P2", "N2", "DUM"))),
        }

    # CONNECTION TABLE
    def parts(self) -> list[Part]:
        cells = self.cells
        common = dict(VCM="VCM", VDD="VDD", VSS="VSS")

        # A rise of INP over INN drives current into OUTP, so a node is subtracted by taking it crossed
        return [
            Part("ota1", cells["two_pairs"], dict(INP1="INP", INN1="INN", INP2="OUTN", INN2="OUTP", OUTP="HPP", OUTN="HPN",
                                                  NB="NB", FIX="FIX1", **common)),
            Part("ota2", cells["two_pairs"], dict(INP1="BPP", INN1="BPN", INP2="HPN", INN2="HPP", OUTP="HPP", OUTN="HPN",
                                                  NB="NB", FIX="FIX2", **common)),
            Part("ota3", cells["one_pair"], dict(INP="HPN", INN="HPP", OUTP="BPP", OUTN="BPN", NB="NB", **common)),
            Part("ota4", cells["one_pair"], dict(INP="BPN", INN="BPP", OUTP="OUTP", OUTN="OUTN", NB="NB", **common)),
            Part("dac", cells["dac"], dict(IREF="IREF", **{f"TRIM{bit}": f"TRIM{bit}" for bit in range(5)},
                                           NB="NB", FIX1="FIX1", FIX2="FIX2",
                                           VDD="VDD", VSS="VSS")),
            # Each capacitor is split in halves of opposite orientation, so both wires see the same bottom plate
            Part("capacitors", cells["capacitors"], dict(P1="BPP", N1="BPN", P2="OUTP", N2="OUTN", DUM="VSS")),
        ]

    # LAYOUT
    def guards(self) -> list[Guard]:
        inner = super().guards()
        return [*inner, Guard("ptap", sum(guard.devices for guard in inner))]

    def draw(self) -> Canvas:
        table = {part.name: part for part in self.table}
        cells = {name: (part.cell.name, part.cell.canvas) for name, part in table.items()}

        # The DAC's gap lies under the body of OTA 1, so that its wires to the bus pass no gap of the row above
        under = table["ota1"].cell.canvas.bbox().width / 4
        plan = BlockPlan(self.name, [["dac"], ["ota1", "ota2", "ota3", "ota4", "capacitors"]], cells,
                         {name: part.nets for name, part in table.items()}, self.ports,
                         labels=INNER, shifts={"dac": under}, risers=("capacitors",))
        return plan.draw()
