from __future__ import annotations

from tidegen.netlist import Capacitor, Instance, Subcircuit, Transistor, check_hierarchy


def _size(value: float) -> str:
    return f"{value:.3f}".rstrip("0").rstrip(".")


def _line(element: Transistor | Capacitor | Instance) -> str:
    if isinstance(element, Instance):
        return f"X{element.name} {' '.join(element.nets)} {element.cell}"
    return f"X{element.name} {' '.join(element.nets)} {element.model} w={_size(element.width)} l={_size(element.length)}"


def subcircuit(definition: Subcircuit) -> str:
    lines = [f".subckt {definition.name} {' '.join(definition.ports)}"]
    lines += [_line(element) for element in definition.elements]
    lines.append(f".ends {definition.name}")
    return "\n".join(lines) + "\n"


def netlist(subcircuits: list[Subcircuit]) -> str:
    """The subcircuits of a cell, those it places first, each once, the cell's own last."""
    check_hierarchy(subcircuits)
    top = subcircuits[-1]
    written: list[str] = []
    text = []
    for definition in subcircuits:
        if definition.name in written:
            continue
        written.append(definition.name)
        text.append(subcircuit(definition))
    source = "logical view" if len(written) == 1 else "connection table and those of its parts"
    return f"* {top.name}, written by tidegen from its {source}\n" + "\n".join(text)
