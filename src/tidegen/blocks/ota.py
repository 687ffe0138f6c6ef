from __future__ import annotations

from functools import cached_property

from pydantic import model_validator
from pydantic.dataclasses import dataclass

from tidegen.blocks.block import Block, Part, pins
from tidegen.blocks.floorplan import Floorplan
from tidegen.design import kept
from tidegen.geometry.canvas import Canvas
from tidegen.primitives.base import FROZEN, Name, check_keywords
from tidegen.primitives.differential_pair import DifferentialPair
from tidegen.primitives.mim_array import MimArray
from tidegen.primitives.mirror_array import MirrorArray, port_names
from tidegen.units import Count, um

# UNITS PER BRANCH
# A tail unit carries I_T/16 and a load unit I_T/8, so the tail takes 16 units and each load side four per pair.
TAIL_UNITS = 16
BIAS_UNITS = 1              # NMOS diode on NB, fed with I_T/16
CMFB_TAIL_UNITS = 2         # per CMFB pair, I_T/8
FIXED_SHARE = 1 / 8         # of I_T, drawn out of FIX in the two-pair form
LOAD_UNITS = 4              # per side and pair
DIODE_UNITS = {1: 1, 2: 2}  # the PMOS diode takes I_T/8, or I_T/4 with the fixed share of OTA 1 and OTA 2
PAIR_PATTERN = "DABBAD/DBAABD"
CMFB_PATTERN = "DABBAD/DBAABD"


@dataclass(config=FROZEN)
class Ota(Block):
    """A transconductor: NMOS input pairs on one set of PMOS loads, NMOS tails, and its own common-mode feedback.

    With pairs = 2 the two pairs share the loads and the CMFB, and the extra current of the PMOS diode is drawn
    from FIX as a fixed share. Bias currents enter through ports: I_T/16 into NB, and I_T/8 out of FIX.
    """

    name: Name
    pairs: Count(1, 2) = 1

    _check_keywords = model_validator(mode="before")(classmethod(check_keywords))

    @property
    def ports(self) -> tuple[str, ...]:
        inputs = ("INP", "INN") if self.pairs == 1 else ("INP1", "INN1", "INP2", "INN2")
        bias = ("NB",) if self.pairs == 1 else ("NB", "FIX")
        return (*inputs, "OUTP", "OUTN", "VCM", *bias, "VDD", "VSS")

    @property
    def diode(self) -> str:
        return "PG" if self.pairs == 1 else "FIX"

    def inputs(self, pair: int) -> tuple[str, str]:
        return ("INP", "INN") if self.pairs == 1 else (f"INP{pair}", f"INN{pair}")

    def tail(self, pair: int) -> str:
        return "TAIL" if self.pairs == 1 else f"TAIL{pair}"

    # PRIMITIVES
    @cached_property
    def sizing(self) -> kept.Kept:
        return kept.read()

    def _array(self, role: str, suffix: str, **values) -> MirrorArray:
        part = self.sizing.parts[role]
        ring = "ptap" if part.model.startswith("nfet") else "ntap"
        array = dict(name=f"{self.name}_{suffix}", device=part.model, width=um(part.width), length=um(part.length),
                     fingers=part.fingers, ring=ring)
        array.update(values)
        return MirrorArray(**array, pin_layers=pins(port_names(array["ratios"], array.get("diode", True))))

    def _pair(self, role: str, suffix: str, pattern: str) -> DifferentialPair:
        part = self.sizing.parts[role]
        ports = ("DA", "DB", "GA", "GB", "S", "B")
        return DifferentialPair(name=f"{self.name}_{suffix}", device=part.model, width=um(part.width), length=um(part.length),
                                fingers=part.fingers, pattern=pattern, ring="ptap", pin_layers=pins(ports))

    @cached_property
    def cells(self) -> dict[str, object]:
        tails = (TAIL_UNITS,) * self.pairs
        compensation = self.sizing.compensation_for(self.pairs)
        return {
            "tails": self._array("tail", "tails", ratios=(BIAS_UNITS, *tails, CMFB_TAIL_UNITS, CMFB_TAIL_UNITS), rows=3),
            "pair": self._pair("pair", "pair", PAIR_PATTERN),
            "cmfb": self._pair("cmfb", "cmfb", CMFB_PATTERN),
            "loads": self._array("load", "loads", ratios=(DIODE_UNITS[self.pairs], LOAD_UNITS * self.pairs, LOAD_UNITS * self.pairs),
                                 rows=3 if self.pairs == 1 else 2),
            "compensation": MimArray(name=f"{self.name}_cc", ratios=(1, 1), units=compensation.units,
                                     unit_size=um(compensation.size), pin_layers=pins(("P1", "N1", "P2", "N2", "DUM"))),
        }

    # CONNECTION TABLE
    def parts(self) -> list[Part]:
        cells = self.cells
        pg = self.diode
        table = []

        # TAILS
        drains = [f"D{entry}" for entry in range(2, self.pairs + 4)]
        nets = [self.tail(pair) for pair in range(1, self.pairs + 1)] + ["CT1", "CT2"]
        table.append(Part("tails", cells["tails"], dict(G="NB", **dict(zip(drains, nets)), S="VSS", B="VSS")))

        # INPUT PAIRS
        # Device A drains OUTN, so a rise of INP over INN drives current into OUTP
        for pair in range(1, self.pairs + 1):
            positive, negative = self.inputs(pair)
            table.append(Part(f"pair{pair}" if self.pairs > 1 else "pair", cells["pair"],
                              dict(DA="OUTN", DB="OUTP", GA=positive, GB=negative, S=self.tail(pair), B="VSS")))

        # COMMON-MODE FEEDBACK
        # The VCM side feeds the PMOS diode, so a rise of the output common mode lowers the load current
        table.append(Part("cmfb1", cells["cmfb"], dict(DA="VDD", DB=pg, GA="OUTP", GB="VCM", S="CT1", B="VSS")))
        table.append(Part("cmfb2", cells["cmfb"], dict(DA="VDD", DB=pg, GA="OUTN", GB="VCM", S="CT2", B="VSS")))

        # LOADS AND COMPENSATION
        table.append(Part("loads", cells["loads"], dict(G=pg, D2="OUTN", D3="OUTP", S="VDD", B="VDD")))
        table.append(Part("compensation", cells["compensation"], dict(P1="OUTP", N1=pg, P2="OUTN", N2=pg, DUM="VDD")))
        return table

    # LAYOUT
    def rows(self) -> list[list[str]]:
        if self.pairs == 1:
            middle = ["cmfb1", "pair", "cmfb2"]
        else:
            middle = ["cmfb1", "pair1", "pair2", "cmfb2"]
        return [["tails"], middle, ["loads", "compensation"]]

    def draw(self) -> Canvas:
        table = {part.name: part for part in self.table}
        lower = ["NB", "VSS", "CT1", "CT2", *(self.tail(pair) for pair in range(1, self.pairs + 1)),
                 *(net for pair in range(1, self.pairs + 1) for net in self.inputs(pair))]
        upper = ["OUTP", "OUTN", self.diode, "VDD", "VCM"]
        plan = Floorplan(self.name, self.rows(), {name: (part.cell.name, part.cell.canvas) for name, part in table.items()},
                         {name: part.nets for name, part in table.items()}, self.ports,
                         {**{net: 0 for net in lower}, **{net: 1 for net in upper}}, anchors=("loads", "tails"),
                         right=("OUTP", "OUTN"))
        return plan.draw()
