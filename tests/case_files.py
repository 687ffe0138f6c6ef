import tomllib
from pathlib import Path


def case_tables(folder: Path, outcomes) -> list[tuple[Path, dict]]:
    """Every case file of a folder with its tables, each named for an outcome that the reader knows."""
    tables = []
    for source in sorted(folder.glob("*.toml")):
        with source.open("rb") as handle:
            table = tomllib.load(handle)
        if not set(table) <= set(outcomes):
            raise ValueError(f"{source.name}: tables {sorted(table)} (allowed: {sorted(outcomes)})")
        tables.append((source, table))
    return tables
