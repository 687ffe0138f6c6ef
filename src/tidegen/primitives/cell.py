from __future__ import annotations

from functools import cached_property
from pathlib import Path

from tidegen.geometry.canvas import Canvas, GeometryError
from tidegen.netlist import Subcircuit, Transistor
from tidegen.primitives.base import Guard
from tidegen.units import ParameterError
from tidegen.writers import declaration, files, gds, lef, spice


class Cell:
    """Common views of a primitive: its logical view (ports and devices) and its geometry."""

    name: str
    laid_out = True         # a block drawn in schematic alone writes its SPICE view only

    # LOGICAL VIEW
    @property
    def ports(self) -> tuple[str, ...]:
        raise NotImplementedError

    def devices(self) -> list[Transistor]:
        raise NotImplementedError

    def directions(self) -> dict[str, str]:
        return {port: "INOUT" for port in self.ports}

    def uses(self) -> dict[str, str]:
        uses = {port: "SIGNAL" for port in self.ports}
        device = getattr(self, "device", "")
        if "B" in uses and device:
            uses["B"] = "GROUND" if device.startswith("nfet") else "POWER"
        return uses

    # DECLARATIONS
    def declared_pins(self) -> dict[str, str]:
        """The metal that each pinned port is declared on."""
        raise NotImplementedError

    def guards(self) -> list[Guard]:
        """The guard rings that the cell must close, for the ring check."""
        return []

    # GEOMETRY
    def draw(self) -> Canvas:
        raise NotImplementedError

    def check_drawable(self) -> None:
        """Draw once when the object is made, so that sizes the layout cannot hold fail there."""
        try:
            self.canvas
        except GeometryError as error:
            raise ParameterError(f"{self.name}: {error}") from None

    @cached_property
    def canvas(self) -> Canvas:
        canvas = self.draw()
        canvas.move_to_origin()
        return canvas

    # VIEWS
    def subcircuits(self) -> list[Subcircuit]:
        """The cell's subcircuit, after those of the cells it places."""
        return [Subcircuit(self.name, self.ports, tuple(self.devices()))]

    def spice(self) -> str:
        return spice.netlist(self.subcircuits())

    def lef(self) -> str:
        return lef.abstract(self.name, self.ports, self.directions(), self.uses(), self.canvas)

    def layout(self):
        return gds.layout(self.name, self.canvas)

    def declaration(self) -> str:
        return declaration.declaration(self.name, self.guards(), self.declared_pins())

    def write(self, build: Path) -> list[Path]:
        """Write GDS, SPICE, LEF and the declaration under build, all four or none (WriteError names the path that failed).

        A cell that is not laid out writes its SPICE view alone.
        """
        views = {
            Path("gds", f"{self.name}.gds"): lambda path: gds.write(self.name, self.canvas, path),
            Path("spice", f"{self.name}.spice"): lambda path: path.write_text(self.spice()),
            Path("lef", f"{self.name}.lef"): lambda path: path.write_text(self.lef()),
            Path("decl", f"{self.name}.toml"): lambda path: path.write_text(self.declaration()),
        }
        if not self.laid_out:
            views = {relative: writer for relative, writer in views.items() if relative.parts[0] == "spice"}
        return files.write_together(Path(build), views)
