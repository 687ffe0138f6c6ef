from __future__ import annotations

import math
from functools import cached_property
from pathlib import Path

from pydantic import model_validator
from pydantic.dataclasses import dataclass

from tidegen.blocks.block import Block, Part, pins
from tidegen.blocks.ota import Ota
from tidegen.blocks.trim_dac import TrimDac
from tidegen.design import kept
from tidegen.geometry.canvas import Canvas
from tidegen.primitives.base import FROZEN, Name, check_keywords
from tidegen.primitives.mim_array import MimArray
from tidegen.units import ParameterError, um
from tidegen.writers import files

@dataclass(config=FROZEN)
class Biquad(Block):
    """The fully differential four-OTA gm-C lowpass with its trim DAC.

    OTA 1 adds IN and subtracts LP onto HP, OTA 2 adds BP and subtracts HP onto HP, OTA 3 integrates HP onto BP across
    C1, and OTA 4 integrates BP onto LP (OUTP, OUTN) across C2. OTA 1 and OTA 2 are the two-pair form (cell ota2), OTA 3
    and OTA 4 the one-pair form (cell ota1). Until the block is laid out only its SPICE view is written.
    """

    name: Name
    laid_out = False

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

    # VIEWS
    def draw(self) -> Canvas:
        raise ParameterError(f"{self.name}: the biquad is not laid out yet, so it has a SPICE view only")

    def write(self, build: Path) -> list[Path]:
        return files.write_together(Path(build), {Path("spice", f"{self.name}.spice"): lambda path: path.write_text(self.spice())})
