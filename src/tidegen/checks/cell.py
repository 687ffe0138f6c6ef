from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from tidegen.checks import CheckError
from tidegen.checks.pins import PinReport, check_pins
from tidegen.checks.rings import Finding, check


@dataclass(frozen=True)
class CellReport:
    """The ring and pin checks of one written cell, judged against its own object."""

    cell: str
    rings: tuple[Finding, ...]
    pins: PinReport

    @property
    def rings_passed(self) -> bool:
        return all(finding.passed for finding in self.rings)

    @property
    def passed(self) -> bool:
        return self.rings_passed and self.pins.passed

    def lines(self) -> list[str]:
        return [str(finding) for finding in self.rings] + self.pins.lines()


def check_cell(cell, build: Path) -> CellReport:
    """Hold the GDS and LEF that cell.write(build) put under build to the rings and pin layers of the object itself."""
    if not cell.laid_out:
        raise CheckError(f"{cell.name} is not laid out, so it has no layout to check")
    build = Path(build)
    gds = build / "gds" / f"{cell.name}.gds"
    lef = build / "lef" / f"{cell.name}.lef"
    rings = tuple(check(gds, cell.guards()))
    return CellReport(cell.name, rings, check_pins(gds, lef, cell.declared_pins()))
