from __future__ import annotations

import argparse
import json
import random
import sys
from pathlib import Path
from typing import Any, NamedTuple

from pydantic import ValidationError

from tidegen.checks import CheckError
from tidegen.checks.cell import check_cell
from tidegen.primitives.base import RINGS
from tidegen.primitives.differential_pair import DifferentialPair
from tidegen.primitives.guard_ring import GuardRing
from tidegen.primitives.mim_array import MimArray
from tidegen.primitives.mirror_array import PLACEMENTS, MirrorArray
from tidegen.primitives.mosfet import Mosfet
from tidegen.units import ParameterError, um

KINDS = (Mosfet, GuardRing, DifferentialPair, MirrorArray, MimArray)
LAYERS = ("met1", "met2", "met3", "met4")
RING_OF = {"nfet_01v8": "ptap", "pfet_01v8": "ntap"}

# TRANSISTORS
WIDTHS = (0.42, 0.425, 0.5, 0.87, 1.0, 3.3, 5.0, 12.5, 27.5, 40.0)
LENGTHS = (0.15, 0.155, 0.18, 0.5, 1.0, 2.0, 4.0)
FINGERS = (1, 2, 3, 4, 5, 8)
PAIR_PATTERNS = ("DABBAD/DBAABD", "DBAABD/DABBAD", "DABBABAABD", "DABBAD/DBAABD/DABBAD/DBAABD")

# MIRRORS
MIRROR_RATIOS = ((1, 1), (1, 2), (1, 4), (2, 2), (2, 4), (4, 4), (1, 6), (1, 2, 4), (1, 4, 4), (2, 2, 4), (1, 1, 2, 4), (2, 2, 2, 2))
MIRROR_ROWS = (1, 2, 3, 4)
MIRROR_PATTERNS = (
    ((1, 2), "D212D"),
    ((1, 6), "D2221222D"),
    ((1, 6), "D1222222D"),
    ((2, 2), "D12D/D21D"),
    ((2, 4), "D212D/D212D"),
    ((4, 4), "D1221D/D2112D"),
    ((4, 4), "D12D/D21D/D12D/D21D"),
    ((1, 2, 4), "D3231323D"),
    ((1, 4, 4), "D323D/D212D/D323D"),
    ((2, 2, 4), "D3123D/D3213D"),
    ((2, 2, 2, 2), "D12D/D34D/D43D/D21D"),
)

# CAPACITORS
MIM_RATIOS = (1, 1, 2, 3, 4, 5, 8, 16)
MIM_UNITS = (1, 2, 2, 3, 4, 6, 8)
MIM_SIZES = (2.0, 2.005, 3.3, 5.0, 9.6, 15.0, 30.0)


class Refusal(NamedTuple):
    name: str
    kind: str
    ring: str
    reason: str


def pin_layers(rng: random.Random, ports: tuple[str, ...]) -> dict[str, str]:
    return {port: rng.choice(LAYERS) for port in ports if rng.random() < 0.5}


def transistor(rng: random.Random) -> dict[str, Any]:
    device = rng.choice(sorted(RING_OF))
    return dict(device=device, width=um(rng.choice(WIDTHS)), length=um(rng.choice(LENGTHS)), fingers=rng.choice(FINGERS),
                ring=rng.choice((RING_OF[device], "none")))


def mosfet(rng: random.Random) -> dict[str, Any]:
    return dict(**transistor(rng), units=rng.choice((1, 2, 3)), pin_layers=pin_layers(rng, ("D", "G", "S", "B")))


def guard_ring(rng: random.Random) -> dict[str, Any]:
    arguments = mosfet(rng)
    arguments["ring"] = RING_OF[arguments["device"]]
    return arguments


def differential_pair(rng: random.Random) -> dict[str, Any]:
    arguments = dict(**transistor(rng), pattern=rng.choice(PAIR_PATTERNS))
    pins = pin_layers(rng, ("DA", "DB", "GA", "GB", "S", "B"))

    # The two sides of a pair take one layer
    for net_a, net_b in (("DA", "DB"), ("GA", "GB")):
        if net_a in pins or net_b in pins:
            pins[net_a] = pins[net_b] = pins.get(net_a, pins.get(net_b))
    return dict(**arguments, pin_layers=pins)


def mirror_array(rng: random.Random) -> dict[str, Any]:
    arguments = transistor(rng)
    if rng.random() < 0.3:
        ratios, pattern = rng.choice(MIRROR_PATTERNS)
        rows = pattern.count("/") + 1
    else:
        ratios, pattern, rows = rng.choice(MIRROR_RATIOS), "", rng.choice(MIRROR_ROWS)
    diode = rng.random() < 0.5
    drains = tuple(f"D{entry}" for entry in range(2 if diode else 1, len(ratios) + 1))
    return dict(**arguments, ratios=ratios, diode=diode, placement=rng.choice(PLACEMENTS), rows=rows, pattern=pattern,
                pin_layers=pin_layers(rng, ("G", *drains, "S", "B")))


def mim_array(rng: random.Random) -> dict[str, Any]:
    ratios = tuple(rng.choice(MIM_RATIOS) for _ in range(rng.randint(2, 4)))
    ports = (*(f"{side}{index}" for index in range(1, len(ratios) + 1) for side in "PN"), "DUM")
    return dict(ratios=ratios, units=rng.choice(MIM_UNITS), unit_size=um(rng.choice(MIM_SIZES)), split=rng.random() < 0.5,
                pin_layers=pin_layers(rng, ports))


ARGUMENTS = {Mosfet: mosfet, GuardRing: guard_ring, DifferentialPair: differential_pair, MirrorArray: mirror_array, MimArray: mim_array}


def choices(seed: int, count: int) -> list[tuple[type, dict[str, Any]]]:
    """The kind and keyword arguments of every cell of a draw, refused ones included."""
    rng = random.Random(seed)
    drawn = []
    for index in range(count):
        kind = rng.choice(KINDS)
        drawn.append((kind, dict(name=f"score{seed}_{index}", **ARGUMENTS[kind](rng))))
    return drawn


def reason_of(error: Exception) -> str:
    """The message of the ParameterError behind a refusal; any other error is a fault of the draw and is raised again."""
    if isinstance(error, ValidationError):
        cause = error.errors()[0].get("ctx", {}).get("error")
        if isinstance(cause, ParameterError):
            return str(cause)
        raise error
    return str(error)


def draw(seed: int, count: int) -> tuple[list, list[Refusal]]:
    """A fixed-seed random draw of primitives. Sizes the generator refuses are counted apart."""
    cells, refused = [], []
    for kind, arguments in choices(seed, count):
        try:
            cells.append(kind(**arguments))
        except (ParameterError, ValidationError) as error:
            refused.append(Refusal(arguments["name"], kind.__name__, arguments.get("ring", ""), reason_of(error)))
    return cells, refused


def tally(cells: list, refused: list[Refusal]) -> list[str]:
    lines = [f"{'':18}{'drawn':>7}{'refused':>9}"]
    for kind in KINDS:
        made = sum(type(cell) is kind for cell in cells)
        lines.append(f"{kind.__name__:18}{made:7}{sum(item.kind == kind.__name__ for item in refused):9}")
    for ring in RINGS:
        made = sum(getattr(cell, "ring", "") == ring for cell in cells)
        lines.append(f"{'ring ' + ring:18}{made:7}{sum(item.ring == ring for item in refused):9}")
    return lines


# TABLE
SIGNOFF_COLUMNS = {"drc": "DRC", "lvs": "LVS", "pex": "extraction", "lef": "LEF"}
OWN_COLUMNS = ("rings", "pins")


class ScoreError(RuntimeError):
    """A sign-off report that the score cannot read, which fails the score."""


class Mark(NamedTuple):
    """One cell's result in one column, with the reasons of a failure."""

    text: str
    passed: bool
    reasons: tuple[str, ...] = ()


def own_marks(cell, build: Path) -> dict[str, Mark]:
    """The ring and pin checks of a written cell against its own object."""
    try:
        report = check_cell(cell, build)
    except CheckError as error:
        failed = Mark("error", False, (str(error),))
        return dict.fromkeys(OWN_COLUMNS, failed)
    if not cell.guards():
        rings = Mark("none", True)
    elif report.rings_passed:
        rings = Mark(f"{len(report.rings)} closed", True)
    else:
        rings = Mark("FAIL", False, tuple(str(finding) for finding in report.rings if not finding.passed))
    pins = Mark("pass", True) if report.pins.passed else Mark("FAIL", False, tuple(report.pins.lines()[1:]))
    return dict(rings=rings, pins=pins)


def read_report(path: Path) -> dict[str, list[dict]]:
    """The items of each check of signoff's report.json that the table shows."""
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise ScoreError(f"{path}: no sign-off report (signoff run did not write one)") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ScoreError(f"{path}: not a readable sign-off report ({error})") from None
    checks = data.get("checks") if isinstance(data, dict) else None
    if not isinstance(checks, dict):
        raise ScoreError(f"{path}: not a sign-off report (no table of checks)")
    items = {}
    for check in SIGNOFF_COLUMNS:
        found = checks.get(check, {}).get("items") if isinstance(checks.get(check), dict) else None
        if not isinstance(found, list) or not all(isinstance(item, dict) for item in found):
            raise ScoreError(f"{path}: check {check} was not run or has no items")
        items[check] = found
    return items


def signoff_marks(items: dict[str, list[dict]], name: str) -> dict[str, Mark]:
    """A cell's DRC, LVS, extraction and LEF. The LEF check has several items per cell, named CELL/WHAT."""
    marks = {}
    for check in SIGNOFF_COLUMNS:
        own = [item for item in items[check] if item.get("name") == name or str(item.get("name", "")).startswith(name + "/")]
        failed = [item for item in own if item.get("status") != "pass"]
        if not own:
            marks[check] = Mark("missing", False, (f"{SIGNOFF_COLUMNS[check]}: no item of {name} in the report",))
        elif failed:
            marks[check] = Mark("FAIL", False, tuple(f"{SIGNOFF_COLUMNS[check]}: {item.get('name')}: {item.get('text', '')}" for item in failed))
        else:
            marks[check] = Mark("pass", True)
    return marks


def table(cells: list, marks: dict[str, dict[str, Mark]], columns: list[str]) -> list[str]:
    titles = [SIGNOFF_COLUMNS.get(column, column) for column in columns]
    widths = [max(len(title), 9) + 2 for title in titles]
    width = max([len(cell.name) for cell in cells] + [4]) + 2
    lines = [f"{'cell':{width}}{'kind':18}" + "".join(f"{title:>{size}}" for title, size in zip(titles, widths))]
    for cell in cells:
        row = marks[cell.name]
        lines.append(f"{cell.name:{width}}{type(cell).__name__:18}" + "".join(f"{row[column].text:>{size}}" for column, size in zip(columns, widths)))
    failed = [sum(not marks[cell.name][column].passed for cell in cells) for column in columns]
    lines.append(f"{'failed':{width}}{'':18}" + "".join(f"{count:>{size}}" for count, size in zip(failed, widths)))
    rings = sum(len(cell.guards()) for cell in cells if marks[cell.name]["rings"].passed)
    lines.append(f"{len(cells)} cells, {rings} rings closed")
    for cell in cells:
        for column in columns:
            lines += [f"{cell.name}: {reason}" for reason in marks[cell.name][column].reasons]
    return lines


def judge(cells: list, build: Path, report: Path | None) -> tuple[list[str], bool]:
    """The score's table of written cells: sign-off's columns from its report, when given, then the ring and pin checks."""
    items = read_report(report) if report is not None else None
    marks = {}
    for cell in cells:
        marks[cell.name] = {**(signoff_marks(items, cell.name) if items is not None else {}), **own_marks(cell, build)}
    columns = ([*SIGNOFF_COLUMNS] if items is not None else []) + list(OWN_COLUMNS)
    passed = all(mark.passed for row in marks.values() for mark in row.values())
    return table(cells, marks, columns), passed


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m tidegen.score")
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--count", type=int, required=True)
    parser.add_argument("--out", type=Path, default=Path("build/score"))
    parser.add_argument("--judge", action="store_true", help="judge the cells written under --out against their own objects")
    parser.add_argument("--report", type=Path, help="signoff's report.json of the score run, for the DRC, LVS, extraction and LEF columns")
    args = parser.parse_args(argv)
    if args.report and not args.judge:
        parser.error("--report needs --judge")

    cells, refused = draw(args.seed, args.count)
    if args.judge:
        try:
            lines, passed = judge(cells, args.out, args.report)
        except ScoreError as error:
            print(f"score: {error}", file=sys.stderr)
            return 2
        print("\n".join(lines))
        return 0 if passed else 1

    for cell in cells:
        cell.write(args.out)
    names = [cell.name for cell in cells]
    config = args.out / "score.toml"
    config.write_text(
        'include = "signoff/primitives.limits.toml"\n'
        'name = "score"\n'
        "[library]\n"
        f"cells = {json.dumps(names)}\n"
        f'layout = "{args.out}/gds/{{cell}}.gds"\n'
        f'schematic = "{args.out}/spice/{{cell}}.spice"\n'
        f'lef = ["{args.out}/lef/{{cell}}.lef"]\n'
    )
    (args.out / "cells.txt").write_text("".join(f"{cell!r}\n" for cell in cells))
    for item in refused:
        print(f"refused {item.name}: {item.reason}")
    print("\n".join(tally(cells, refused)))
    print(f"{len(cells)} cells drawn, {len(refused)} refused; run: signoff run {config} --only drc,lvs,pex,lef, then this command with --judge")
    return 0


if __name__ == "__main__":
    sys.exit(main())
