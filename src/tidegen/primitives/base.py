from __future__ import annotations

import dataclasses
import difflib
import re
from dataclasses import dataclass
from typing import Annotated, Any

from pydantic import BeforeValidator, ConfigDict
from pydantic_core import ArgsKwargs

from tidegen.tech import sky130
from tidegen.units import Count, Length, ParameterError, echo

FROZEN = ConfigDict(frozen=True, arbitrary_types_allowed=True, extra="forbid")

WIDTH = Length(0.42, 100.0)
GATE_LENGTH = Length(0.15, 20.0)
FINGERS = Count(1, 64)
UNITS = Count(1, 64)
RINGS = ("ptap", "ntap", "none")


def _device(value: Any) -> str:
    if value not in sky130.DEVICES:
        raise ParameterError(f"{echo(value)} is not a device of the kit (allowed: {', '.join(sky130.DEVICES)})")
    return value


def _ring(value: Any) -> str:
    if value not in RINGS:
        raise ParameterError(f"{echo(value)} is not a guard ring (allowed: {', '.join(RINGS)})")
    return value


def _pin_layers(value: Any) -> tuple[tuple[str, str], ...]:
    if isinstance(value, (set, frozenset)):
        raise ParameterError(f"{echo(value)} is a set, which has no order (allowed: a map of port to pin layer, or a list of (port, layer) pairs)")
    items = value.items() if isinstance(value, dict) else value
    try:
        pairs = tuple((str(port), str(layer)) for port, layer in items)
    except (TypeError, ValueError):
        raise ParameterError(f"{echo(value)} is not a map of port to pin layer") from None
    seen = set()
    for port, layer in pairs:
        if layer not in sky130.PIN_LAYERS:
            raise ParameterError(f"pin layer {echo(layer)} of port {echo(port)} does not exist (allowed: {', '.join(sky130.PIN_LAYERS)})")
        if port in seen:
            raise ParameterError(f"pin_layers names port {echo(port)} twice (allowed: one layer for each port)")
        seen.add(port)
    return pairs


# GDSII readers take structure names of up to 32 characters
NAME_LENGTH = 32
_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*", re.ASCII)


def check_name(name: Any) -> str:
    allowed = f"allowed: 1 to {NAME_LENGTH} ASCII letters, digits and _, starting with a letter"
    if not isinstance(name, str) or not _NAME.fullmatch(name):
        raise ParameterError(f"name = {echo(name)} is not a cell name ({allowed})")
    if len(name) > NAME_LENGTH:
        raise ParameterError(f"name = {echo(name)} has {len(name)} characters ({allowed})")
    return name


def check_keywords(cls: type, values: Any) -> Any:
    """Refuse a keyword that is not a field, so that a misspelt one is not dropped for its default."""
    keywords = {}
    if isinstance(values, ArgsKwargs):
        keywords = values.kwargs or {}
    elif isinstance(values, dict):
        keywords = values
    allowed = [field.name for field in dataclasses.fields(cls)]
    for keyword in keywords:
        if keyword not in allowed:
            close = difflib.get_close_matches(str(keyword), allowed, n=1)
            hint = f"; did you mean {close[0]}?" if close else ""
            raise ParameterError(f"{cls.__name__} has no field {echo(keyword)} (allowed fields: {', '.join(allowed)}){hint}")
    return values


Device = Annotated[str, BeforeValidator(_device)]
Ring = Annotated[str, BeforeValidator(_ring)]
PinLayers = Annotated[tuple[tuple[str, str], ...], BeforeValidator(_pin_layers)]
Name = Annotated[str, BeforeValidator(check_name)]


def pattern_rows(value: str, letters: str, allowed: str, shortest: int) -> list[str]:
    """The rows of a placement pattern, each of the given letters, of one length, with a dummy D at both ends."""
    rows = value.split("/")
    for row in rows:
        unknown = set(row) - set(letters)
        if unknown:
            raise ParameterError(f"pattern = {echo(value)} holds {echo(''.join(sorted(unknown)))} (allowed letters: {allowed})")
        if len(row) < shortest or row[0] != "D" or row[-1] != "D":
            raise ParameterError(f"pattern = {echo(value)} needs a dummy D at both ends of every row and a device between")
    if len({len(row) for row in rows}) != 1:
        raise ParameterError(f"pattern = {echo(value)} has rows of unequal length")
    return rows


def check_ring(device: str, ring: str) -> None:
    if device.startswith("pfet") and ring == "ptap":
        raise ParameterError("ring = 'ptap' cannot hold a pfet_01v8, which needs an n-well ring (allowed: ntap, none)")
    if device.startswith("nfet") and ring == "ntap":
        raise ParameterError("ring = 'ntap' cannot hold an nfet_01v8, which needs a p-tap ring (allowed: ptap, none)")


@dataclass(frozen=True)
class Guard:
    """A guard ring that a cell declares: its kind and how many transistors (fingers, dummies too) its hole holds."""

    kind: str
    devices: int


def resolve_pins(ports: tuple[str, ...], given: tuple[tuple[str, str], ...], body: str) -> dict[str, str]:
    layers = {port: ("met1" if port == body else "met2") for port in ports}
    for port, layer in given:
        if port not in layers:
            raise ParameterError(f"pin_layers names port {echo(port)}, which the cell does not have (ports: {' '.join(ports)})")
        layers[port] = layer
    return layers
