from __future__ import annotations

from pathlib import Path

import klayout.db as kdb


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


def declared_cell(name: str):
    """The reference cell that declares the rings and pin layers of a built layout of that name."""
    from tidegen.cells.reference import REFERENCE

    if name not in REFERENCE:
        raise CheckError(f"no reference cell named {name} declares what its layout must hold")
    return REFERENCE[name]
