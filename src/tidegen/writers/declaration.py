from __future__ import annotations

from tidegen.primitives.base import Guard


def declaration(name: str, guards: list[Guard], pins: dict[str, str]) -> str:
    """The rings and pin layers that a cell's layout must hold, as TOML for the ring and pin checks."""
    rings = [f'    {{ kind = "{guard.kind}", devices = {guard.devices} }},' for guard in guards]
    lines = [
        f"# {name}, written by tidegen from its object",
        f'cell = "{name}"',
        *(["guards = [", *rings, "]"] if rings else ["guards = []"]),
        "",
        "[pins]",
        *(f'{port} = "{layer}"' for port, layer in pins.items()),
        "",
    ]
    return "\n".join(lines)
