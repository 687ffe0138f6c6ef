from __future__ import annotations

from tidegen.primitives.base import Capacitor, Transistor


def _size(value: float) -> str:
    return f"{value:.3f}".rstrip("0").rstrip(".")


def _terminals(device: Transistor | Capacitor) -> str:
    if isinstance(device, Capacitor):
        return f"{device.top} {device.bottom}"
    return f"{device.drain} {device.gate} {device.source} {device.body}"


def subcircuit(name: str, ports: tuple[str, ...], devices: list[Transistor | Capacitor]) -> str:
    lines = [f"* {name}, written by tidegen from its logical view", f".subckt {name} {' '.join(ports)}"]
    for device in devices:
        lines.append(f"X{device.name} {_terminals(device)} {device.model} w={_size(device.width)} l={_size(device.length)}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
