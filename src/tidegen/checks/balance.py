from __future__ import annotations

import argparse
import re
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

from tidegen.checks import CheckError

PORTS = ("DA", "DB", "GA", "GB", "S", "B")
LIMIT_PCT = 3.0
SMALL_FF = 1.7    # below this on both sides, the difference is judged against FLOOR_FF
FLOOR_FF = 0.05   # difference that reads LIMIT_PCT on the small branch
GROUND = "0"

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18}
_VALUE = re.compile(r"(?i)^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?(f)?$")


# NETLIST
@dataclass(frozen=True)
class Capacitor:
    name: str
    nets: tuple[str, str]
    femtofarads: float
    line: int


@dataclass(frozen=True)
class Subcircuit:
    """The ports and capacitors of one extracted subcircuit, with the file and line of its .subckt card."""

    name: str
    ports: tuple[str, ...]
    capacitors: tuple[Capacitor, ...]
    source: str
    line: int


def spice_value(text: str) -> float | None:
    """A SPICE number with an optional scale suffix and an optional F after it, or None."""
    found = _VALUE.match(text)
    if not found:
        return None
    number, scale, _ = found.groups()
    return float(number) * (SCALES[scale.lower()] if scale else 1.0)


def logical_lines(text: str) -> list[tuple[int, str]]:
    """Lines with their continuations joined, each with the number of its first physical line."""
    lines: list[tuple[int, str]] = []
    for number, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if stripped.startswith("+") and lines:
            start, joined = lines[-1]
            lines[-1] = (start, f"{joined} {stripped[1:].strip()}")
        else:
            lines.append((number, stripped))
    return lines


def read_capacitor(words: list[str], line: int, where: str) -> Capacitor:
    card = " ".join(words)
    if len(words) != 4:
        raise CheckError(f"{where}: {card!r} does not read as a capacitor (name, two nodes and a value; it has {len(words)} fields)")
    name, first, second, text = words
    farads = spice_value(text)
    if farads is None:
        raise CheckError(f"{where}: {card!r} does not read as a capacitor (value {text!r} is not a SPICE number)")
    if farads < 0:
        raise CheckError(f"{where}: {card!r} does not read as a capacitor (value {text} is negative)")
    if first.upper() == second.upper():
        raise CheckError(f"{where}: {card!r} does not read as a capacitor (both nodes are {first})")
    return Capacitor(name, (first, second), farads * 1e15, line)


def read_netlist(path: Path, cells: Sequence[str]) -> dict[str, Subcircuit]:
    """The named subcircuits of an extracted netlist, by the names asked for.

    Every subcircuit of the file must end. Inside a named one, only capacitors, X and M devices and resistors to node 0
    (the substrate ties that the extraction adds) are read; any other card fails, so wiring resistance is never dropped.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CheckError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: cannot be read as text ({error})") from None

    wanted = {cell.lower(): cell for cell in cells}
    found: dict[str, Subcircuit] = {}
    lines = logical_lines(text)
    current: dict | None = None

    for number, line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()

        # SUBCIRCUIT CARDS
        if keyword == ".subckt":
            if current is not None:
                raise CheckError(f"{path}:{current['line']}: {current['name']}: subcircuit never ends "
                                 f"(a .subckt follows at line {number} before its .ends)")
            if len(words) < 2:
                raise CheckError(f"{path}:{number}: .subckt card without a name")
            ports = tuple(word for word in words[2:] if "=" not in word)
            current = dict(name=words[1], line=number, ports=ports, capacitors=[])
            continue
        if current is None:
            continue
        cell = current["name"]
        where = f"{path}:{number}: {cell}"
        if keyword == ".ends":
            if len(words) > 1 and words[1].lower() != cell.lower():
                raise CheckError(f"{where}: .ends names {words[1]}, where {cell} is open")
            if cell.lower() in wanted:
                if cell.lower() in found:
                    raise CheckError(f"{path}:{current['line']}: {cell}: defined twice (first at line {found[cell.lower()].line})")
                found[cell.lower()] = Subcircuit(cell, current["ports"], tuple(current["capacitors"]), str(path), current["line"])
            current = None
            continue
        if cell.lower() not in wanted:
            continue

        # ELEMENTS OF A NAMED CELL
        letter = keyword[0]
        if letter == "c":
            current["capacitors"].append(read_capacitor(words, number, where))
        elif letter == "r":
            if len(words) != 4 or spice_value(words[3]) is None:
                raise CheckError(f"{where}: {line!r} does not read as a resistor (name, two nodes and a value)")
            if GROUND not in words[1:3]:
                raise CheckError(f"{where}: resistor {words[0]} between {words[1]} and {words[2]} is resistance extraction, "
                                 "which this reading does not handle (extract with parasitics \"c\")")
        elif letter not in "xm":
            raise CheckError(f"{where}: {line!r} is not a capacitor, transistor or substrate tie, and is not read here")

    last = lines[-1][0] if lines else 0
    if current is not None:
        raise CheckError(f"{path}:{current['line']}: {current['name']}: subcircuit never ends (the file ends at line {last})")
    for cell in cells:
        if cell.lower() not in found:
            names = ", ".join(subcircuit.name for subcircuit in found.values()) or "none of the cells asked for"
            raise CheckError(f"{path}:{last}: {cell}: no subcircuit of this name before the end of the file (found: {names})")
    return {cell: found[cell.lower()] for cell in cells}


# MEASUREMENT
def reading(a: float, b: float) -> float:
    """Imbalance of two capacitances in fF, scaled so that the limit reads LIMIT_PCT on either branch."""
    larger = max(a, b)
    if larger >= SMALL_FF:
        return 100 * abs(a - b) / larger
    return LIMIT_PCT * abs(a - b) / FLOOR_FF


@dataclass(frozen=True)
class Comparison:
    label: str
    a: float   # fF
    b: float   # fF

    @property
    def reading(self) -> float:
        return reading(self.a, self.b)


@dataclass(frozen=True)
class Balance:
    """The A against B comparisons of one pair, and the worst of them."""

    cell: str
    comparisons: tuple[Comparison, ...]

    @property
    def worst(self) -> Comparison:
        return max(self.comparisons, key=lambda comparison: comparison.reading)

    @property
    def imbalance(self) -> float:
        return self.worst.reading

    def summary(self) -> str:
        worst = self.worst
        return f"{self.cell}: worst is {worst.label}, {worst.a:.4f} fF against {worst.b:.4f} fF"


def measure(subcircuit: Subcircuit) -> Balance:
    """Total capacitance of each A and B net, and their coupling to S and to B, compared side against side."""
    where = f"{subcircuit.source}:{subcircuit.line}: {subcircuit.name}"
    ports = {port.upper() for port in subcircuit.ports}
    absent = [port for port in PORTS if port not in ports]
    if absent:
        raise CheckError(f"{where}: no port {', '.join(absent)} (ports {' '.join(subcircuit.ports) or 'none'}; "
                         f"needed {' '.join(PORTS)})")

    total: dict[str, float] = defaultdict(float)
    coupling: dict[frozenset[str], float] = defaultdict(float)
    for capacitor in subcircuit.capacitors:
        first, second = (net.upper() for net in capacitor.nets)
        total[first] += capacitor.femtofarads
        total[second] += capacitor.femtofarads
        coupling[frozenset((first, second))] += capacitor.femtofarads
    bare = [port for port in PORTS if port not in total]
    if bare:
        raise CheckError(f"{where}: no capacitor touches net {', '.join(bare)}")

    def between(net: str, other: str) -> float:
        return coupling.get(frozenset((net, other)), 0.0)

    return Balance(subcircuit.name, (
        Comparison("DA against DB in total", total["DA"], total["DB"]),
        Comparison("GA against GB in total", total["GA"], total["GB"]),
        Comparison("DA-S against DB-S", between("DA", "S"), between("DB", "S")),
        Comparison("GA-S against GB-S", between("GA", "S"), between("GB", "S")),
        Comparison("DA-B against DB-B", between("DA", "B"), between("DB", "B")),
        Comparison("GA-B against GB-B", between("GA", "B"), between("GB", "B")),
    ))


def check(path: Path, cells: Sequence[str]) -> list[Balance]:
    if not cells:
        raise CheckError(f"{path}: no cell named to measure")
    cells = list(dict.fromkeys(cells))
    subcircuits = read_netlist(path, cells)
    return [measure(subcircuits[cell]) for cell in cells]


# COMMAND LINE
def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m tidegen.checks.balance",
                                     description="A against B wiring capacitance of differential pairs in an extracted netlist.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--cells", nargs="+", required=True, metavar="CELL")
    args = parser.parse_args(argv)

    try:
        balances = check(args.netlist, args.cells)
    except CheckError as error:
        print(f"balance: {error}", file=sys.stderr)
        return 2
    for balance in balances:
        print(balance.summary())
        print(f"imbalance_pct = {balance.imbalance:.12g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
