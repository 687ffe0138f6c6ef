from __future__ import annotations

from dataclasses import dataclass


@dataclass(frozen=True)
class Transistor:
    """One finger."""

    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    width: float
    length: float

    @property
    def nets(self) -> tuple[str, ...]:
        return (self.drain, self.gate, self.source, self.body)


@dataclass(frozen=True)
class Capacitor:
    """One capacitor unit, top plate first."""

    name: str
    model: str
    top: str
    bottom: str
    width: float
    length: float

    @property
    def nets(self) -> tuple[str, ...]:
        return (self.top, self.bottom)


@dataclass(frozen=True)
class Instance:
    """One subcircuit placed in another, its nets in the order of the placed subcircuit's ports."""

    name: str
    cell: str
    nets: tuple[str, ...]


Element = Transistor | Capacitor | Instance


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple[str, ...]
    elements: tuple[Element, ...]

    def __post_init__(self) -> None:
        names = [element.name for element in self.elements]
        twice = sorted({name for name in names if names.count(name) > 1})
        if twice:
            raise ValueError(f"{self.name} names {', '.join(twice)} more than once")

    def nets(self) -> list[str]:
        """Every net, ports first, then inner nets in the order they first appear."""
        found = dict.fromkeys(self.ports)
        for element in self.elements:
            found.update(dict.fromkeys(element.nets))
        return list(found)


def check_hierarchy(subcircuits: list[Subcircuit]) -> None:
    """Every instance names a subcircuit defined before it, with one net for each of its ports."""
    defined: dict[str, Subcircuit] = {}
    for subcircuit in subcircuits:
        for element in subcircuit.elements:
            if not isinstance(element, Instance):
                continue
            placed = defined.get(element.cell)
            if placed is None:
                raise ValueError(f"{subcircuit.name}: instance {element.name} places {element.cell}, which is not defined before it")
            if len(element.nets) != len(placed.ports):
                raise ValueError(f"{subcircuit.name}: instance {element.name} gives {len(element.nets)} nets to the "
                                 f"{len(placed.ports)} ports of {element.cell}")
        if subcircuit.name in defined and defined[subcircuit.name] != subcircuit:
            raise ValueError(f"two different subcircuits are named {subcircuit.name}")
        defined[subcircuit.name] = subcircuit
