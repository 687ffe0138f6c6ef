from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from tidegen.checks import CheckError, declared_guards, read_gds
from tidegen.primitives.base import Guard
from tidegen.tech.sky130 import LAYERS

KINDS = ("ptap", "ntap")
NEEDED = {"ptap": ("tap", "psdm", "poly", "diff"), "ntap": ("tap", "nsdm", "nwell", "poly", "diff")}
CONDUCTORS = ("licon", "li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4")


@dataclass(frozen=True)
class Finding:
    """One guard of one cell, met or not."""

    cell: str
    passed: bool
    text: str

    def __str__(self) -> str:
        return f"{self.cell}: {self.text}"


class Shapes:
    """Flattened and merged layers of a top cell, by layer name."""

    def __init__(self, layout: kdb.Layout, top: kdb.Cell) -> None:
        self.layout = layout
        self.top = top
        self.regions: dict[str, kdb.Region] = {}

    def __getitem__(self, name: str) -> kdb.Region:
        if name not in self.regions:
            index = self.layout.find_layer(*LAYERS[name])
            region = kdb.Region() if index is None else kdb.Region(self.top.begin_shapes_rec(index))
            self.regions[name] = region.merged()
        return self.regions[name]

    def um(self, value: int) -> float:
        return value * self.layout.dbu


def ring_layer(shapes: Shapes, kind: str) -> kdb.Region:
    if kind == "ptap":
        return (shapes["tap"] & shapes["psdm"]) - shapes["nwell"]
    return shapes["tap"] & shapes["nsdm"] & shapes["nwell"]


def hull(polygon: kdb.Polygon) -> kdb.Region:
    return kdb.Region(kdb.Polygon(list(polygon.each_point_hull())))


def hole(polygon: kdb.Polygon) -> kdb.Region:
    return kdb.Region(kdb.Polygon(list(polygon.each_point_hole(0))))


def juts_into_hole(polygon: kdb.Polygon) -> bool:
    """Two edges of the hole face each other across tap, as the sides of a strip that runs into it do."""
    edges = kdb.Edges(list(polygon.each_edge(1)))
    span = polygon.bbox().width() + polygon.bbox().height()
    return not edges.width_check(span, False, kdb.Metrics.Projection).is_empty()


def joined_taps(ring: kdb.Polygon, taps: kdb.Region, shapes: Shapes) -> kdb.Region:
    """The tap polygons that a ring reaches through contacts and metal inside its outline.

    Shapes are clipped to the ring's outline, which keeps the search small in a block of many rings. A path that
    leaves the outline is not followed, so a tap joined only that way reads as loose, never the other way round.
    """
    outline = hull(ring)
    chain = [taps & outline] + [shapes[name] & outline for name in CONDUCTORS]

    # Each pass looks only from the polygons that the pass before reached, so a block of many rings is searched once
    reached = kdb.Region(ring)
    fresh = [kdb.Region(ring)] + [kdb.Region() for _ in CONDUCTORS]
    while any(not region.is_empty() for region in fresh):
        found = []
        for index, conductor in enumerate(chain):
            neighbours = kdb.Region()
            if index > 0:
                neighbours += fresh[index - 1]
            if index + 1 < len(chain):
                neighbours += fresh[index + 1]
            found.append(conductor.overlapping(neighbours) if not neighbours.is_empty() else kdb.Region())
        for index, region in enumerate(found):
            chain[index] = chain[index].not_overlapping(region)
        reached += found[0]
        fresh = found
    return reached.merged()


def plural(count: int, word: str) -> str:
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


def place(shapes: Shapes, polygon: kdb.Polygon) -> str:
    centre = polygon.bbox().center()
    return f"({shapes.um(centre.x):.3f}, {shapes.um(centre.y):.3f}) um"


# JUDGEMENT
def judge(cell: str, guard: Guard, shapes: Shapes, taps: kdb.Region, gates: kdb.Region, taken: set[tuple[str, int]]) -> Finding:
    kind, count = guard.kind, guard.devices
    polygons = list(taps.each())

    # CANDIDATES, OUTERMOST FIRST
    held = {index: gates.inside(hole(polygon)).count() for index, polygon in enumerate(polygons) if polygon.holes() == 1}
    fitting = sorted((index for index, devices in held.items() if devices == count), key=lambda index: -hull(polygons[index]).area())
    free = [index for index in fitting if (kind, index) not in taken]

    if not free:
        if fitting:
            return Finding(cell, False, f"{kind} ring open (every {kind} ring holding {plural(count, 'device')} is taken by another declared guard)")
        for polygon in polygons:
            if polygon.holes() > 1 and gates.inside(hull(polygon)).count() == count:
                return Finding(cell, False, f"{kind} ring touched by an inner tap (the tap polygon around the {plural(count, 'declared device')} "
                                            f"has {polygon.holes()} holes, where a ring has one)")
        found = ", ".join(str(devices) for devices in sorted(held.values(), reverse=True))
        detail = f"; the one-hole polygons found hold {found}" if found else ""
        return Finding(cell, False, f"{kind} ring open (no {kind} tap polygon with one hole holds the {plural(count, 'declared device')}{detail})")

    index = free[0]
    taken.add((kind, index))
    ring = polygons[index]
    if juts_into_hole(ring):
        return Finding(cell, False, f"{kind} ring touched by an inner tap (tap runs from the ring into its hole)")

    # INNER TAPS ON METAL
    inner = taps.inside(hole(ring))
    loose = inner.not_overlapping(joined_taps(ring, taps, shapes))
    closed = f"{kind} ring closed, {plural(count, 'device')} inside"
    if not loose.is_empty():
        where = ", ".join(place(shapes, polygon) for polygon in loose.each())
        return Finding(cell, False, f"{closed}, but {loose.count()} of {plural(inner.count(), 'inner tap')} not joined to it on metal "
                                    f"(at {where})")
    if not inner.is_empty():
        closed += f", {plural(inner.count(), 'inner tap')} joined on metal"
    return Finding(cell, True, closed)


def check(layout_path: Path, guards: list[Guard] | None = None) -> list[Finding]:
    """Judge every guard ring of a GDS. Without guards, the reference cell of the top cell's name declares them, or else
    the declaration view decl/CELL.toml beside the GDS folder.

    A ring is closed only when its diffusion is closed, so the ring layer is tap with its implant:
    tap AND psdm outside nwell for a p-tap ring, tap AND nsdm AND nwell for an n-tap ring. Metal
    neither closes nor opens a ring. The devices are the gates (poly AND diff, one polygon per finger).

    Each declared guard (kind, device count) takes its own polygon of its kind's ring layer, one that
    has exactly one hole holding exactly the declared count of gates. Guards take polygons one to one
    and the outermost polygon first, so a ring nested in another needs its own declaration, and the
    outer one counts every gate inside it. The ring passes when, in addition, no tap juts into its
    hole and every other tap polygon of its kind in the hole is joined to it on metal (licon up to
    met4). A polygon with two or more holes is a ring touched by an inner strip or bar and never
    counts as a ring.
    """
    layout, top = read_gds(layout_path)
    if guards is None:
        try:
            guards = declared_guards(layout_path, top.name)
        except CheckError as error:
            raise CheckError(f"{layout_path}: {error}") from None
    if not guards:
        return [Finding(top.name, True, "no guard ring declared")]

    for guard in guards:
        if guard.kind not in KINDS or guard.devices < 1:
            raise CheckError(f"{layout_path}: guard {guard.kind}:{guard.devices} is not a ring to check "
                             f"(allowed: kind {' or '.join(KINDS)}, at least 1 device)")
    shapes = Shapes(layout, top)
    needed = dict.fromkeys(name for guard in guards for name in NEEDED[guard.kind])
    missing = [name for name in needed if shapes[name].is_empty()]
    if missing:
        named = ", ".join(f"{name} ({LAYERS[name][0]}/{LAYERS[name][1]})" for name in missing)
        raise CheckError(f"{layout_path}: {top.name} declares {' and '.join(sorted({g.kind for g in guards}))} rings but has no shapes on {named}")

    gates = shapes["poly"] & shapes["diff"]
    taps = {kind: ring_layer(shapes, kind) for kind in dict.fromkeys(guard.kind for guard in guards)}
    taken: set[tuple[str, int]] = set()
    return [judge(top.name, guard, shapes, taps[guard.kind], gates, taken) for guard in guards]


# COMMAND LINE
def parse_guard(text: str) -> Guard:
    kind, _, count = text.partition(":")
    if kind not in KINDS:
        raise argparse.ArgumentTypeError(f"guard {text!r}: kind {kind!r} is not a ring (allowed: {', '.join(KINDS)})")
    try:
        devices = int(count)
    except ValueError:
        raise argparse.ArgumentTypeError(f"guard {text!r}: count {count!r} is not a whole number (allowed: 1 or more)") from None
    if devices < 1:
        raise argparse.ArgumentTypeError(f"guard {text!r}: count {devices} is out of range (allowed: 1 or more)")
    return Guard(kind, devices)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m tidegen.checks.rings", description="guard-ring closure on built GDS files")
    parser.add_argument("layouts", nargs="+", type=Path, metavar="GDS")
    parser.add_argument("--guard", action="append", type=parse_guard, metavar="KIND:COUNT",
                        help="a guard ring the layouts must hold, in place of the reference cell's or the declaration view's (repeatable)")
    args = parser.parse_args(argv)

    status = 0
    for path in args.layouts:
        try:
            findings = check(path, args.guard)
        except CheckError as error:
            print(f"rings: {error}", file=sys.stderr)
            status = 2
            continue
        for finding in findings:
            print(finding)
            if not finding.passed:
                status = max(status, 1)
    return status


if __name__ == "__main__":
    sys.exit(main())
