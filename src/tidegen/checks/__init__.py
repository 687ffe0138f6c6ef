from __future__ import annotations

import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from tidegen.primitives.base import Guard

DECLARATION_KEYS = ("cell", "guards", "pins")


class CheckError(RuntimeError):
    """An input that a check cannot read or judge, which fails the check."""


def read_gds(path: Path) -> tuple[kdb.Layout, kdb.Cell]:
    """The layout of a GDS file and its one top cell."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: not a readable GDS ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path}: {len(tops)} top cells, where one is needed")
    return layout, tops[0]


# DECLARATIONS
@dataclass(frozen=True)
class Declaration:
    """What a layout must hold: its guard rings and the metal of each pinned port."""

    cell: str
    guards: tuple[Guard, ...]
    pins: dict[str, str]


def declaration_path(layout_path: Path, cell: str) -> Path:
    """The declaration view that write puts in decl/ beside the gds/ folder of a layout."""
    return Path(os.path.normpath(Path(layout_path).parent / ".." / "decl" / f"{cell}.toml"))


def read_declaration(path: Path, cell: str) -> Declaration:
    """The declaration view of a cell. A file that is missing, empty, garbled or for another cell fails."""
    from tidegen.checks.rings import KINDS
    from tidegen.tech.sky130 import PIN_LAYERS

    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no declaration view of {cell}")
    try:
        data = tomllib.loads(path.read_text())
    except UnicodeDecodeError:
        raise CheckError(f"{path}: not a readable declaration view (not text)") from None
    except OSError as error:
        raise CheckError(f"{path}: not a readable declaration view ({error.strerror or error})") from None
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"{path}: garbled declaration view ({error})") from None
    if not data:
        raise CheckError(f"{path}: empty declaration view, which declares nothing for {cell}")

    unknown = sorted(set(data) - set(DECLARATION_KEYS))
    missing = [key for key in DECLARATION_KEYS if key not in data]
    if unknown or missing:
        found = f"no {', '.join(missing)}" if missing else f"unknown keys {', '.join(unknown)}"
        raise CheckError(f"{path}: garbled declaration view, {found} (allowed keys: {', '.join(DECLARATION_KEYS)})")
    if data["cell"] != cell:
        raise CheckError(f"{path}: declaration view of {data['cell']!r}, where the layout's top cell is {cell}")

    guards = []
    if not isinstance(data["guards"], list):
        raise CheckError(f"{path}: garbled declaration view, guards is not a list")
    for entry in data["guards"]:
        kind = entry.get("kind") if isinstance(entry, dict) else None
        devices = entry.get("devices") if isinstance(entry, dict) else None
        if set(entry if isinstance(entry, dict) else ()) != {"kind", "devices"} or kind not in KINDS \
                or type(devices) is not int or devices < 1:
            raise CheckError(f"{path}: garbled declaration view, guard {entry!r} is not a ring "
                             f"(allowed: kind {' or '.join(KINDS)} and devices of 1 or more)")
        guards.append(Guard(kind, devices))

    pins = data["pins"]
    if not isinstance(pins, dict):
        raise CheckError(f"{path}: garbled declaration view, pins is not a table")
    for port, layer in pins.items():
        if layer not in PIN_LAYERS:
            raise CheckError(f"{path}: garbled declaration view, port {port} is declared on {layer!r} (allowed: {', '.join(PIN_LAYERS)})")
    return Declaration(cell, tuple(guards), dict(pins))


def declared_cell(name: str):
    """The reference cell that declares the rings and pin layers of a built layout of that name, or None."""
    from tidegen.cells.reference import REFERENCE

    return REFERENCE.get(name)


def own_declaration(layout_path: Path, name: str) -> Declaration:
    """The declaration view beside a layout that no reference cell declares."""
    path = declaration_path(layout_path, name)
    if not os.path.lexists(path):
        raise CheckError(f"no reference cell named {name} declares what its layout must hold, and it has no declaration view {path}")
    return read_declaration(path, name)


def declared_guards(layout_path: Path, name: str) -> list[Guard]:
    """The guards of the reference cell of that name, or else of the layout's declaration view."""
    cell = declared_cell(name)
    return cell.guards() if cell is not None else list(own_declaration(layout_path, name).guards)


def declared_pins(layout_path: Path, name: str) -> dict[str, str]:
    """The pin layers of the reference cell of that name, or else of the layout's declaration view."""
    cell = declared_cell(name)
    if cell is None:
        return own_declaration(layout_path, name).pins
    try:
        return cell.declared_pins()
    except NotImplementedError:
        raise CheckError(f"{name}: the reference cell declares no pin layers") from None
