from __future__ import annotations

import math
import re
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

from tidegen.design.corners import CORNERS, MimTerms, default_library, mim_capacitance, mim_terms
from tidegen.design.pelgrom import NUMBER

KIT = "sky130_fd_pr__"
MIM = "sky130_fd_pr__cap_mim_m3_1"
GROUND = "0"
NODES = {"BP": ("BPP", "BPN"), "LP": ("OUTP", "OUTN"), "HP": ("HPP", "HPN")}
# The filter's signal nets, and the inputs of the two-pair OTA cell. Every other net is an AC ground.
SIGNALS = frozenset(("INP", "INN", "OUTP", "OUTN", "HPP", "HPN", "BPP", "BPN", "INP1", "INN1", "INP2", "INN2"))
SUPPLIES = ("VDD", "VSS", "VCM")
GROUPS = (*SUPPLIES, "other ports", "inner nets")
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_PLAIN = re.compile(rf"^{NUMBER}$")
_FARADS = re.compile(rf"(?i)^({NUMBER})(meg|[tgkmunpfa])?f?$")
_OHMS = re.compile(rf"(?i)^{NUMBER}(meg|[tgkmunpfa])?$")
_SCALED = re.compile(rf"(?i)^({NUMBER})(meg|[tgkmunpfa])?$")


class NodeError(ValueError):
    """An extracted netlist that can't be read, or a node that it does not hold."""


# NETLIST
def logical_lines(text: str) -> list[tuple[int, str]]:
    """Lines with their continuations joined, each with the number of its first line."""
    lines: list[tuple[int, str]] = []
    for number, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if stripped.startswith("+") and lines:
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {stripped[1:].strip()}")
        else:
            lines.append((number, stripped))
    return lines


@dataclass(frozen=True)
class Capacitor:
    name: str
    nets: tuple[str, str]
    farads: float
    line: int


@dataclass(frozen=True)
class Mim:
    name: str
    nets: tuple[str, str]
    width: float            # um
    length: float           # um
    line: int


@dataclass(frozen=True)
class Netlist:
    """The capacitors, MIM devices and nets of one extracted subcircuit."""

    source: str
    cell: str
    ports: tuple[str, ...]
    capacitors: tuple[Capacitor, ...]
    mims: tuple[Mim, ...]
    nets: frozenset[str]    # every net that an element touches

    def net(self, name: str) -> str:
        """The net as the netlist spells it; SPICE names are case-insensitive."""
        for net in self.nets:
            if net.casefold() == name.casefold():
                return net
        raise NodeError(f"{self.source}: {self.cell}: no element touches net {name}")


class _Reader:
    """One subcircuit's elements as they are read, with every net spelled as it first appeared."""

    def __init__(self, source: str, name: str, ports: tuple[str, ...], line: int):
        self.source, self.name, self.line = source, name, line
        self.spelling: dict[str, str] = {}
        self.ports = tuple(self.spell(port) for port in ports)
        self.capacitors: list[Capacitor] = []
        self.mims: list[Mim] = []
        self.nets: set[str] = set()

    def spell(self, net: str) -> str:
        return self.spelling.setdefault(net.casefold(), net)

    def touch(self, nets) -> tuple[str, ...]:
        spelled = tuple(self.spell(net) for net in nets)
        self.nets.update(spelled)
        return spelled

    def finish(self) -> Netlist:
        return Netlist(self.source, self.name, self.ports, tuple(self.capacitors), tuple(self.mims), frozenset(self.nets))


def capacitance(text: str, where: str) -> float:
    """A value in F with an optional scale and an optional F after it."""
    found = _FARADS.match(text)
    if not found:
        raise NodeError(f"{where}: value {text!r} is no capacitance in a unit that is read here")
    number, scale = found.groups()
    farads = float(number) * (SCALES[scale.lower()] if scale else 1.0)
    if not math.isfinite(farads) or farads < 0:
        raise NodeError(f"{where}: value {text} is not a finite capacitance of 0 or more")
    return farads


def read_capacitor(words: list[str], line: int, where: str, reader: _Reader) -> None:
    if len(words) != 4:
        raise NodeError(f"{where}: {' '.join(words)!r} does not read as a capacitor (name, two nets and a value)")
    name, first, second, text = words
    if first.casefold() == second.casefold():
        raise NodeError(f"{where}: capacitor {name} has both ends on {first}")
    reader.capacitors.append(Capacitor(name, reader.touch((first, second)), capacitance(text, where), line))


def read_device(words: list[str], line: int, where: str, reader: _Reader) -> None:
    """A kit device: name, nets, a sky130_fd_pr__ model and key=value parameters, each a plain number."""
    card = " ".join(words)
    models = [index for index, word in enumerate(words) if word.lower().startswith(KIT)]
    if len(models) != 1 or models[0] < 2:
        raise NodeError(f"{where}: {card!r} does not read as one kit device (name, nets, {KIT}... model, parameters)")
    at = models[0]
    model, nets = words[at].lower(), words[1:at]
    if any("=" in net for net in nets):
        raise NodeError(f"{where}: {card!r} has a parameter before its model")
    # Magic writes a large perimeter with a scale (ps=2.52054k), which only the MIM's sides may not carry
    parameters, scaled = {}, set()
    for word in words[at + 1:]:
        key, equals, value = word.partition("=")
        if not equals or not key or key.lower() in parameters:
            raise NodeError(f"{where}: {card!r} has parameter {word!r}, where key=value is read, each key once")
        found = _SCALED.match(value)
        number = float(found.group(1)) * (SCALES[found.group(2).lower()] if found and found.group(2) else 1.0) if found else math.nan
        if not math.isfinite(number):
            raise NodeError(f"{where}: {card!r} gives {key} as {value!r}, where a finite number is read")
        if found.group(2):
            scaled.add(key.lower())
        parameters[key.lower()] = number

    if model == MIM:
        # The kit's subcircuit takes w and l in um as plain numbers, so a scale suffix would be a wrong size
        if len(nets) != 2 or set(parameters) != {"w", "l"}:
            raise NodeError(f"{where}: {card!r} does not read as a MIM unit (two nets, w= and l= alone)")
        if scaled:
            raise NodeError(f"{where}: {card!r} gives a side with a scale, where a plain number in um is read")
        if not (parameters["w"] > 0 and parameters["l"] > 0):
            raise NodeError(f"{where}: {card!r} has a side that is not positive")
        reader.mims.append(Mim(words[0], reader.touch(nets), parameters["w"], parameters["l"], line))
    elif model.startswith(f"{KIT}cap"):
        raise NodeError(f"{where}: capacitor model {words[at]} is not valued here (only {MIM} is)")
    else:
        reader.touch(nets)


def read_netlist(path: Path, cell: str | None = None) -> Netlist:
    """One subcircuit of a flat extracted netlist: the named one, or the only one in the file.

    Inside it, C lines, kit devices on X lines and resistors to node 0 (substrate ties) are read, and any other card
    fails, so that no capacitance is dropped unseen.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise NodeError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise NodeError(f"{path}: can't be read as text ({error})") from None

    found: dict[str, Netlist] = {}
    reader: _Reader | None = None
    for number, line in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        where = f"{path}:{number}"

        # SUBCIRCUIT CARDS
        if keyword == ".subckt":
            if reader is not None:
                raise NodeError(f"{where}: .subckt inside {reader.name}, which has no .ends")
            if len(words) < 2:
                raise NodeError(f"{where}: .subckt card without a name")
            reader = _Reader(str(path), words[1], tuple(word for word in words[2:] if "=" not in word), number)
            continue
        if keyword == ".ends":
            if reader is None:
                raise NodeError(f"{where}: .ends outside any subcircuit")
            if reader.name.casefold() in found:
                raise NodeError(f"{where}: subcircuit {reader.name} is defined twice")
            found[reader.name.casefold()] = reader.finish()
            reader = None
            continue
        if reader is None:
            if keyword == ".end":
                continue
            raise NodeError(f"{where}: {line!r} lies outside any subcircuit")

        # ELEMENTS
        where = f"{where}: {reader.name}"
        letter = keyword[0]
        if letter == "c":
            read_capacitor(words, number, where, reader)
        elif letter == "x":
            read_device(words, number, where, reader)
        elif letter == "r" and len(words) == 4 and GROUND in words[1:3] and _OHMS.match(words[3]):
            continue
        else:
            raise NodeError(f"{where}: {line!r} is not a capacitor, a kit device or a substrate tie, and is not read here")

    if reader is not None:
        raise NodeError(f"{path}:{reader.line}: subcircuit {reader.name} has no .ends")
    if cell is not None:
        if cell.casefold() not in found:
            raise NodeError(f"{path}: no subcircuit {cell} (found: {', '.join(item.cell for item in found.values()) or 'none'})")
        return found[cell.casefold()]
    if len(found) != 1:
        raise NodeError(f"{path}: holds {len(found)} subcircuits, so the cell must be named")
    return next(iter(found.values()))


# NODE
def series(first: float, second: float) -> float:
    total = first + second
    return first * second / total if total > 0 else 0.0


def group_of(net: str, ports: tuple[str, ...]) -> str:
    if net.upper() in SUPPLIES:
        return net.upper()
    return "other ports" if net in ports else "inner nets"


@dataclass(frozen=True)
class Wire:
    """What one wire of a node carries to every net other than its partner (F, by net)."""

    name: str
    parasitic: dict[str, float]     # C lines to AC grounds
    mim: dict[str, float]           # MIM units to AC grounds, such as Cc to an OTA's PMOS diode gate
    coupling: dict[str, float]      # C lines and MIM units to other signal nets, which the node leaves out
    groups: dict[str, float]        # the parasitic to AC grounds by group

    @property
    def ground(self) -> float:
        return sum(self.parasitic.values()) + sum(self.mim.values())


@dataclass(frozen=True)
class DifferentialNode:
    name: str
    positive: Wire
    negative: Wire
    mim: float                      # F of MIM units across the wires
    parasitic: float                # F of C lines across the wires

    @property
    def across(self) -> float:
        return self.mim + self.parasitic

    @property
    def total(self) -> float:
        """The capacitance that the differential signal sees: across, and both wires' ground in series."""
        return self.across + series(self.positive.ground, self.negative.ground)


def wire_of(netlist: Netlist, name: str, partner: str, terms: MimTerms) -> Wire:
    parasitic: dict[str, float] = defaultdict(float)
    mim: dict[str, float] = defaultdict(float)
    coupling: dict[str, float] = defaultdict(float)
    values = [(element.nets, element.farads) for element in netlist.capacitors]
    units = [(element.nets, mim_capacitance(terms, element.width, element.length)) for element in netlist.mims]

    for pool, grounded in ((values, parasitic), (units, mim)):
        for nets, farads in pool:
            if name not in nets or partner in nets or nets[0] == nets[1]:
                continue
            other = nets[1] if nets[0] == name else nets[0]
            (coupling if other.upper() in SIGNALS else grounded)[other] += farads

    groups = dict.fromkeys(GROUPS, 0.0)
    for net, farads in parasitic.items():
        groups[group_of(net, netlist.ports)] += farads
    return Wire(name, dict(parasitic), dict(mim), dict(coupling), groups)


def node(netlist: Netlist, name: str, positive: str, negative: str, terms: MimTerms) -> DifferentialNode:
    """The node on two wires of an extracted netlist, with its MIM units valued by the kit's terms at one corner."""
    first, second = netlist.net(positive), netlist.net(negative)
    if first == second:
        raise NodeError(f"{netlist.source}: node {name} needs two wires, not {positive} twice")
    pair = {first, second}
    across = sum(element.farads for element in netlist.capacitors if set(element.nets) == pair)
    mim = sum(mim_capacitance(terms, element.width, element.length) for element in netlist.mims
              if set(element.nets) == pair)
    return DifferentialNode(name, wire_of(netlist, first, second, terms), wire_of(netlist, second, first, terms), mim, across)


def measure_nodes(path: Path, corner: str, names=tuple(NODES), library: Path | None = None,
            cell: str | None = None) -> dict[str, DifferentialNode]:
    """BP, LP and HP (or the nodes named) of an extracted netlist at one corner."""
    if corner not in CORNERS:
        raise NodeError(f"corner {corner!r} is not one of {', '.join(CORNERS)}")
    unknown = [name for name in names if name not in NODES]
    if unknown or not names:
        raise NodeError(f"nodes {list(names)} must be some of {', '.join(NODES)}")
    netlist = read_netlist(path, cell)
    terms = mim_terms(library or default_library(), corner)
    return {name: node(netlist, name, *NODES[name], terms) for name in names}


