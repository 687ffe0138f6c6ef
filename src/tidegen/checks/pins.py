from __future__ import annotations

import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from tidegen.checks import CheckError, declared_pins, read_gds
from tidegen.tech import sky130
from tidegen.units import GRID_NM

# Conductors whose labels can place a port on a layer
LABELLED = ("li1",) + sky130.PIN_LAYERS

_NUMBER = re.compile(r"^[-+]?(\d+(\.\d*)?|\.\d+)([eE][-+]?\d+)?$")

# Words that open or close a LEF statement, and so never stand as the argument of another
_KEYWORDS = {"END", "MACRO", "PIN", "PORT", "OBS", "LAYER", "RECT", "POLYGON", "PATH", "VIA", "DIRECTION", "USE", "CLASS",
             "FOREIGN", "ORIGIN", "SIZE", "SYMMETRY", "SITE", "SHAPE", "PROPERTY", "VERSION"}

# Statements read by their arguments alone, per block
_LIBRARY_STATEMENTS = {"VERSION", "BUSBITCHARS", "DIVIDERCHAR", "NAMESCASESENSITIVE", "MANUFACTURINGGRID", "CLEARANCEMEASURE",
                       "USEMINSPACING"}
_MACRO_STATEMENTS = {"CLASS", "FOREIGN", "EEQ", "SYMMETRY", "SITE", "SOURCE", "FIXEDMASK", "PROPERTY"}
_PIN_STATEMENTS = {"SHAPE", "TAPERRULE", "NETEXPR", "SUPPLYSENSITIVITY", "GROUNDSENSITIVITY", "MUSTJOIN", "PROPERTY",
                   "ANTENNAPARTIALMETALAREA", "ANTENNAPARTIALMETALSIDEAREA", "ANTENNAPARTIALCUTAREA", "ANTENNADIFFAREA",
                   "ANTENNAMODEL", "ANTENNAGATEAREA", "ANTENNAMAXAREACAR", "ANTENNAMAXSIDEAREACAR", "ANTENNAMAXCUTCAR"}
_DIRECTIONS = (["INPUT"], ["OUTPUT"], ["OUTPUT", "TRISTATE"], ["INOUT"], ["FEEDTHRU"])
_USES = ("SIGNAL", "ANALOG", "POWER", "GROUND", "CLOCK")


# REPORT
@dataclass(frozen=True)
class PinReport:
    """What the pin check found in one cell: its declared pins and every fault."""

    cell: str
    pins: int
    faults: tuple[str, ...]

    @property
    def passed(self) -> bool:
        return not self.faults

    def lines(self) -> list[str]:
        if self.passed:
            return [f"{self.cell}: {self.pins} pins on their declared layers"]
        count = len(self.faults)
        summary = f"{self.cell}: {count} fault{'s' if count > 1 else ''} in {self.pins} declared pins"
        return [summary] + [f"{self.cell}: {fault}" for fault in self.faults]


# DECLARATIONS
def checked_declaration(cell: str, pins: dict[str, str]) -> dict[str, str]:
    if not pins:
        raise CheckError(f"{cell}: no pinned port is declared")
    for port, layer in pins.items():
        if layer not in sky130.PIN_LAYERS:
            raise CheckError(f"{cell}: port {port} is declared on {layer!r} (allowed: {', '.join(sky130.PIN_LAYERS)})")
    return dict(pins)


def declared_layers(layout_path: Path, cell: str) -> dict[str, str]:
    """The pin layers that the reference cell of this name declares, or else the layout's declaration view."""
    return checked_declaration(cell, declared_pins(layout_path, cell))


def parse_pin_options(options: list[str]) -> dict[str, str]:
    """Declarations given as PORT:LAYER."""
    pins: dict[str, str] = {}
    for option in options:
        port, colon, layer = option.partition(":")
        if not colon or not port or not layer:
            raise CheckError(f"--pin {option!r} must read PORT:LAYER")
        if layer not in sky130.PIN_LAYERS:
            raise CheckError(f"--pin {option!r} names layer {layer!r} (allowed: {', '.join(sky130.PIN_LAYERS)})")
        if port in pins:
            raise CheckError(f"--pin {option!r} declares port {port} a second time")
        pins[port] = layer
    return pins


# GDS
def _lies_on(drawn: kdb.Region, point: kdb.Point) -> bool:
    # A probe of 2 dbu overlaps a shape exactly when the point is inside it or on its edge
    probe = kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    return not (drawn & probe).is_empty()


def _labels(layout: kdb.Layout, top: kdb.Cell, declared: dict[str, str]) -> dict[str, list[tuple[str, kdb.Point]]]:
    """Labels of declared ports in the top cell, with their layer and place."""
    labels: dict[str, list[tuple[str, kdb.Point]]] = {}
    for layer in LABELLED:
        index = layout.find_layer(sky130.LAYERS[layer][0], sky130.LABEL_PURPOSE)
        if index is None:
            continue
        for shape in top.shapes(index).each(kdb.Shapes.STexts):
            text = shape.text
            if text.string in declared:
                labels.setdefault(text.string, []).append((layer, kdb.Point(text.x, text.y)))
    return labels


def _drawn(layout: kdb.Layout, top: kdb.Cell, layer: str) -> kdb.Region:
    index = layout.find_layer(*sky130.LAYERS[layer])
    return kdb.Region() if index is None else kdb.Region(top.begin_shapes_rec(index)).merged()


def gds_faults(layout: kdb.Layout, top: kdb.Cell, declared: dict[str, str]) -> list[str]:
    """Port labels in the top cell that are missing, on another metal, or on no drawn shape of their metal."""
    labels = _labels(layout, top, declared)
    drawn: dict[str, kdb.Region] = {}
    faults = []
    for port, metal in declared.items():
        found = labels.get(port, [])
        others = sorted({layer for layer, _ in found if layer != metal})
        points = [point for layer, point in found if layer == metal]
        if others:
            faults.append(f"GDS label {port} is on {', '.join(others)}, but the port is declared on {metal}")
        if not points:
            faults.append(f"GDS has no label {port} on {metal}")
            continue
        if metal not in drawn:
            drawn[metal] = _drawn(layout, top, metal)
        for point in points:
            if not _lies_on(drawn[metal], point):
                faults.append(f"GDS label {port} at ({point.x * layout.dbu:.3f}, {point.y * layout.dbu:.3f}) lies on no drawn {metal}")
    return faults


# ACCESS
# Landings are shrunk by 2 nm before they are fitted. Drawn edges lie on the 5 nm grid, so a via
# on that grid fits exactly when its shrunk landing fits, and a landing that only meets an edge,
# as the rules allow, still counts.
SLACK = 2


@dataclass(frozen=True)
class Via:
    """The via that a pin on one metal takes from the layer above, with landing half sizes in nm in both orientations."""

    name: str
    upper: str
    lower: tuple[tuple[int, int], ...]
    keep_out: tuple[tuple[int, int], ...]   # upper landing grown by the upper spacing
    offset: int                             # of a cut centre from the grid


def _nm(value: float) -> int:
    return round(value * 1000)


def _halves(cut: int, enclosure: tuple[float, float], least: int = 0) -> tuple[tuple[int, int], ...]:
    around, opposite = _nm(enclosure[0]), _nm(enclosure[1])
    smallest = -(-least // 2)
    halves = {(max(cut // 2 + x, smallest), max(cut // 2 + y, smallest)) for x, y in ((opposite, around), (around, opposite))}
    return tuple(sorted(halves))


def via_above(layer: str) -> Via:
    name, upper = sky130.VIA_ABOVE[layer]
    size, _, below, above = sky130.CUTS[name]
    cut = _nm(size)
    space = _nm(sky130.METAL_SPACE[upper])
    # A met5 landing is widened to m5.1, since via4 with its enclosure spans only 1.42 um
    landing = _halves(cut, above, _nm(sky130.METAL_WIDTH[upper]))
    return Via(name, upper, _halves(cut, below), tuple((x + space, y + space) for x, y in landing), (cut // 2) % GRID_NM)


def _in_nm(layout: kdb.Layout, region: kdb.Region) -> kdb.Region:
    scale = layout.dbu * 1000
    return region if scale == 1 else region.transformed(kdb.ICplxTrans(scale))


def _manhattan(region: kdb.Region) -> bool:
    return all(polygon.is_rectilinear() for polygon in region.each())


def _place(region: kdb.Region, offset: int) -> kdb.Point | None:
    """A point on the grid inside a Manhattan region, or None."""
    for piece in region.decompose_trapezoids_to_region(kdb.Polygon.TD_htrapezoids).each():
        if not piece.is_box():
            raise CheckError(f"a region of via centres at {_box_text(piece.bbox())} is not Manhattan")
        box = piece.bbox()
        x = -((offset - box.left) // GRID_NM) * GRID_NM + offset
        y = -((offset - box.bottom) // GRID_NM) * GRID_NM + offset
        if x <= box.right and y <= box.top:
            return kdb.Point(x, y)
    return None


def _box_text(box: kdb.Box) -> str:
    return f"({box.left / 1000:.3f}, {box.bottom / 1000:.3f}) to ({box.right / 1000:.3f}, {box.top / 1000:.3f})"


def access_fault(port: str, metal: str, pin: kdb.Region, lower: kdb.Region, upper: kdb.Region) -> str | None:
    """Why a pin takes no via from the layer above, or None when a via centre exists.

    All regions are in nm. The cut with its lower enclosures must lie inside the pin and on drawn
    metal, and the upper landing grown by the upper spacing must touch no drawn shape of the upper
    layer, own net included.
    """
    via = via_above(metal)
    box = _box_text(pin.bbox())
    slanted = f"GDS pin {port} on {metal} at {box} or the {via.upper} beside it is not Manhattan, which this check cannot judge"
    area = pin & lower
    if not _manhattan(area):
        return slanted
    centres = kdb.Region()
    for x, y in via.lower:
        centres += area.sized(-(x - SLACK), -(y - SLACK), 2)
    centres.merge()
    if centres.is_empty():
        x, y = via.lower[0]
        return f"GDS pin {port} on {metal} at {box} has no room on drawn {metal} for a {via.name} landing of " \
               f"{2 * x / 1000:.3f} by {2 * y / 1000:.3f} um in either orientation"

    reach = max(max(x, y) for x, y in via.keep_out)
    near = upper.interacting(kdb.Region(centres.bbox().enlarged(reach, reach)))
    if not _manhattan(near):
        return slanted
    blocked = None
    for x, y in via.keep_out:
        grown = near.sized(x - SLACK, y - SLACK, 2)
        blocked = grown if blocked is None else blocked & grown
    if _place(centres - blocked, via.offset) is not None:
        return None

    in_way = near.interacting(centres.sized(reach, reach, 2))
    shapes = sorted((polygon.bbox() for polygon in in_way.each()), key=lambda b: (b.bottom, b.left))
    listed = ", ".join(f"{via.upper} at {_box_text(shape)}" for shape in shapes[:3])
    more = f" and {len(shapes) - 3} more" if len(shapes) > 3 else ""
    space = sky130.METAL_SPACE[via.upper]
    return f"GDS pin {port} on {metal} at {box} takes no {via.name}: every landing comes within {space:.3f} um of {listed}{more}"


def access_faults(layout: kdb.Layout, top: kdb.Cell, declared: dict[str, str]) -> list[str]:
    """Ports whose pin under a label on drawn metal cannot take a via from the layer above.

    The pin is the pin shape (purpose 16) in the top cell under the label, and not the LEF PIN
    RECT, so that the pin and the metal in its way come from the one file that DRC and LVS judge.
    A label on no drawn metal is a fault of its own and is not tried here.
    """
    labels = _labels(layout, top, declared)
    drawn: dict[str, kdb.Region] = {}
    faults = []
    for port, metal in declared.items():
        points = [point for layer, point in labels.get(port, []) if layer == metal]
        if not points:
            continue
        upper = sky130.VIA_ABOVE[metal][1]
        for layer in (metal, upper):
            if layer not in drawn:
                drawn[layer] = _drawn(layout, top, layer)
        index = layout.find_layer(sky130.LAYERS[metal][0], sky130.PIN_PURPOSE)
        pins = kdb.Region() if index is None else kdb.Region(top.shapes(index)).merged()
        for point in points:
            if not _lies_on(drawn[metal], point):
                continue
            under = kdb.Region([polygon for polygon in pins.each() if _lies_on(kdb.Region(polygon), point)])
            if under.is_empty():
                faults.append(f"GDS has no pin shape under label {port} on {metal}")
                continue
            fault = access_fault(port, metal, _in_nm(layout, under), _in_nm(layout, drawn[metal]), _in_nm(layout, drawn[upper]))
            if fault:
                faults.append(fault)
    return faults


# LEF
@dataclass
class LefPin:
    name: str
    layers: list[str] = field(default_factory=list)
    rects: int = 0
    empty_rects: int = 0
    vias: int = 0


def _tokens(path: Path, text: str) -> list[tuple[str, int]]:
    tokens = []
    for number, line in enumerate(text.splitlines(), start=1):
        position = 0
        while position < len(line):
            if line[position].isspace():
                position += 1
                continue
            if line[position] == "#":
                break
            if line[position] == '"':
                end = line.find('"', position + 1)
                if end < 0:
                    raise CheckError(f"{path}:{number}: garbled LEF, a string is not closed")
                tokens.append((line[position:end + 1], number))
                position = end + 1
                continue
            end = position
            while end < len(line) and not line[end].isspace():
                end += 1
            tokens.append((line[position:end], number))
            position = end
    return tokens


class LefReader:
    """A strict reader of the MACRO, PIN and PORT statements of a LEF file."""

    def __init__(self, path: Path, text: str):
        self.path = path
        self.tokens = _tokens(path, text)
        self.position = 0
        self.line = 0

    def garbled(self, message: str) -> CheckError:
        return CheckError(f"{self.path}:{self.line}: garbled LEF, {message}")

    def take(self, inside: str) -> str:
        if self.position >= len(self.tokens):
            raise self.garbled(f"the file ends inside {inside}")
        token, self.line = self.tokens[self.position]
        self.position += 1
        return token

    def arguments(self, keyword: str, inside: str) -> list[str]:
        """The words of a statement up to its semicolon."""
        words = []
        start = self.line
        while True:
            token = self.take(f"{keyword} of {inside}")
            if token == ";":
                return words
            if token in _KEYWORDS:
                self.line = start
                raise self.garbled(f"{keyword} in {inside} is not terminated by ;")
            words.append(token)

    def numbers(self, words: list[str], keyword: str) -> list[float]:
        if not all(_NUMBER.match(word) for word in words):
            raise self.garbled(f"{keyword} {' '.join(words)} holds a word where a number must stand")
        return [float(word) for word in words]

    # LIBRARY
    def read(self) -> dict[str, dict[str, LefPin]]:
        macros: dict[str, dict[str, LefPin]] = {}
        while True:
            token = self.take("the library (no END LIBRARY)")
            if token == "MACRO":
                name = self.take("MACRO")
                if name in macros:
                    raise self.garbled(f"MACRO {name} is defined twice")
                macros[name] = self.macro(name)
            elif token == "END":
                word = self.take("END LIBRARY")
                if word != "LIBRARY":
                    raise self.garbled(f"END {word} where END LIBRARY must stand")
                if self.position < len(self.tokens):
                    self.line = self.tokens[self.position][1]
                    raise self.garbled("text follows END LIBRARY")
                return macros
            elif token in _LIBRARY_STATEMENTS:
                if not self.arguments(token, "the library"):
                    raise self.garbled(f"{token} has no value")
            else:
                raise self.garbled(f"unknown statement {token} in the library")

    # MACRO
    def macro(self, name: str) -> dict[str, LefPin]:
        inside = f"MACRO {name}"
        pins: dict[str, LefPin] = {}
        while True:
            token = self.take(inside)
            if token == "PIN":
                pin = self.pin(self.take(f"PIN of {inside}"), inside)
                if pin.name in pins:
                    raise self.garbled(f"PIN {pin.name} is defined twice in {inside}")
                pins[pin.name] = pin
            elif token == "OBS":
                self.geometry(LefPin("OBS"), f"OBS of {inside}")
            elif token == "END":
                word = self.take(inside)
                if word != name:
                    raise self.garbled(f"END {word} closes {inside}")
                return pins
            elif token == "ORIGIN":
                if len(self.numbers(self.arguments(token, inside), token)) != 2:
                    raise self.garbled(f"ORIGIN of {inside} needs two numbers")
            elif token == "SIZE":
                words = self.arguments(token, inside)
                if len(words) != 3 or words[1] != "BY":
                    raise self.garbled(f"SIZE {' '.join(words)} of {inside} must read SIZE width BY height")
                self.numbers([words[0], words[2]], token)
            elif token in _MACRO_STATEMENTS:
                self.arguments(token, inside)
            else:
                raise self.garbled(f"unknown statement {token} in {inside}")

    # PIN
    def pin(self, name: str, macro: str) -> LefPin:
        inside = f"PIN {name} of {macro}"
        pin = LefPin(name)
        while True:
            token = self.take(inside)
            if token == "PORT":
                self.geometry(pin, f"PORT of {inside}")
            elif token == "END":
                word = self.take(inside)
                if word != name:
                    raise self.garbled(f"END {word} closes {inside}")
                return pin
            elif token == "DIRECTION":
                words = self.arguments(token, inside)
                if words not in _DIRECTIONS:
                    raise self.garbled(f"DIRECTION {' '.join(words)} of {inside} is no direction")
            elif token == "USE":
                words = self.arguments(token, inside)
                if len(words) != 1 or words[0] not in _USES:
                    raise self.garbled(f"USE {' '.join(words)} of {inside} is no use (allowed: {', '.join(_USES)})")
            elif token in _PIN_STATEMENTS:
                self.arguments(token, inside)
            else:
                raise self.garbled(f"unknown statement {token} in {inside}")

    # PORT AND OBS
    def geometry(self, pin: LefPin, inside: str) -> None:
        """Shapes of a PORT or OBS block, counted into pin, up to its END."""
        layer = ""
        while True:
            token = self.take(inside)
            if token == "END":
                return
            if token == "CLASS" and inside.startswith("PORT"):
                words = self.arguments(token, inside)
                if words not in (["NONE"], ["CORE"], ["BUMP"]):
                    raise self.garbled(f"CLASS {' '.join(words)} of {inside} is no port class")
            elif token == "LAYER":
                words = self.arguments(token, inside)
                if not words:
                    raise self.garbled(f"LAYER of {inside} names no layer")
                self.layer_options(words[1:], inside)
                layer = words[0]
                pin.layers.append(layer)
            elif token in ("RECT", "POLYGON", "PATH", "VIA"):
                words = self.arguments(token, inside)
                if not layer and token != "VIA":
                    raise self.garbled(f"{token} of {inside} comes before any LAYER")
                if words[:1] == ["MASK"]:
                    self.numbers(words[1:2], "MASK")
                    words = words[2:]
                self.shape(pin, token, words, inside)
            else:
                raise self.garbled(f"unknown statement {token} in {inside}")

    def layer_options(self, words: list[str], inside: str) -> None:
        index = 0
        while index < len(words):
            if words[index] == "EXCEPTPGNET":
                index += 1
            elif words[index] in ("SPACING", "DESIGNRULEWIDTH", "WIDTH") and index + 1 < len(words):
                self.numbers(words[index + 1:index + 2], words[index])
                index += 2
            else:
                raise self.garbled(f"LAYER {' '.join(words)} of {inside} holds an unknown option {words[index]}")

    def shape(self, pin: LefPin, keyword: str, words: list[str], inside: str) -> None:
        if "ITERATE" in words:
            raise self.garbled(f"{keyword} ITERATE of {inside} is not read by this check")
        if keyword == "VIA":
            if len(words) != 3:
                raise self.garbled(f"VIA of {inside} must give a point and a via name")
            self.numbers(words[:2], keyword)
            pin.vias += 1
            return
        values = self.numbers(words, keyword)
        least = {"RECT": 4, "POLYGON": 6, "PATH": 2}[keyword]
        if len(values) < least or len(values) % 2 or (keyword == "RECT" and len(values) != 4):
            raise self.garbled(f"{keyword} {' '.join(words)} of {inside} has a wrong count of coordinates")
        if keyword == "RECT":
            x0, y0, x1, y1 = values
            if x0 == x1 or y0 == y1:
                pin.empty_rects += 1
            else:
                pin.rects += 1


def read_lef(path: Path) -> dict[str, dict[str, LefPin]]:
    """The pins of every MACRO in a LEF file."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: not a readable LEF ({error})") from None
    return LefReader(path, text).read()


def lef_faults(path: Path, cell: str, declared: dict[str, str]) -> list[str]:
    """Pins of the cell's MACRO that are missing, extra, on another metal, or without a RECT."""
    macros = read_lef(path)
    if cell not in macros:
        raise CheckError(f"{path}: no MACRO {cell} (found: {', '.join(macros) or 'none'})")
    pins = macros[cell]
    faults = []
    for port, metal in declared.items():
        pin = pins.get(port)
        if pin is None:
            faults.append(f"LEF has no PIN {port}")
            continue
        others = sorted(set(pin.layers) - {metal})
        if others:
            faults.append(f"LEF PIN {port} is on {', '.join(others)}, but the port is declared on {metal}")
        if pin.vias:
            faults.append(f"LEF PIN {port} holds a VIA, whose layers this check cannot confirm")
        if pin.empty_rects:
            faults.append(f"LEF PIN {port} holds {pin.empty_rects} RECT of no area")
        if not pin.rects:
            faults.append(f"LEF PIN {port} has no RECT")
    for name in pins:
        if name not in declared:
            faults.append(f"LEF PIN {name} is not a declared port")
    return faults


# CHECK
def check_pins(gds: Path, lef: Path | None = None, declared: dict[str, str] | None = None) -> PinReport:
    """Check that every declared port of a layout is pinned on its metal in the GDS and the LEF.

    Without declared, the reference cell of the top cell's name declares the pins, or else the
    declaration view decl/CELL.toml beside the GDS folder. Without lef, the LEF is taken from
    lef/CELL.lef beside the GDS folder.
    """
    gds = Path(gds)
    layout, top = read_gds(gds)
    cell = top.name
    try:
        pins = declared_layers(gds, cell) if declared is None else checked_declaration(cell, declared)
    except CheckError as error:
        raise CheckError(f"{gds}: {error}") from None
    lef = Path(os.path.normpath(gds.parent / ".." / "lef" / f"{cell}.lef")) if lef is None else Path(lef)
    faults = gds_faults(layout, top, pins) + access_faults(layout, top, pins) + lef_faults(lef, cell, pins)
    return PinReport(cell, len(pins), tuple(faults))


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m tidegen.checks.pins",
                                     description="Check that every port is pinned on its declared metal in the GDS and the LEF.")
    parser.add_argument("gds", nargs="+", type=Path)
    parser.add_argument("--lef", type=Path, help="LEF of a single GDS, in place of ../lef/CELL.lef beside the GDS folder")
    parser.add_argument("--pin", action="append", default=[], metavar="PORT:LAYER",
                        help="declare the metal of a port, in place of the reference cell's or the declaration view's (repeatable)")
    args = parser.parse_args(argv)
    if len(args.gds) > 1 and (args.lef or args.pin):
        parser.error("--lef and --pin apply to a single GDS")
    try:
        declared = parse_pin_options(args.pin) if args.pin else None
    except CheckError as error:
        parser.error(str(error))

    failed = False
    for path in args.gds:
        try:
            report = check_pins(path, args.lef, declared)
        except CheckError as error:
            print(error)
            failed = True
            continue
        print("\n".join(report.lines()))
        failed = failed or not report.passed
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
