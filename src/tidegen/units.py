from __future__ import annotations

import math
import re
from dataclasses import dataclass
from typing import Annotated, Any

from pydantic import BeforeValidator

GRID_NM = 5
DBU_UM = 0.001


class ParameterError(ValueError):
    """A parameter value that the kit or the generator cannot take."""


class Micrometres(float):
    """A length in um."""

    @property
    def nm(self) -> int:
        return int(round(float(self) * 1000.0))

    def __repr__(self) -> str:
        return f"{float(self):.6f}".rstrip("0").rstrip(".") + " um"

    __str__ = __repr__


def um(value: float) -> Micrometres:
    return Micrometres(value)


def nm(value: float) -> Micrometres:
    return Micrometres(value / 1000.0)


ECHO_LIMIT = 40                     # characters of a refused value shown in a message


def echo(value: Any) -> str:
    """A value as a message shows it, cut after its first characters when it is long."""
    if isinstance(value, str):
        if len(value) <= ECHO_LIMIT:
            return repr(value)
        return f"{value[:ECHO_LIMIT]!r}... ({len(value)} characters)"
    text = repr(value)
    if len(text) <= ECHO_LIMIT:
        return text
    return f"{text[:ECHO_LIMIT]}... ({len(text)} characters)"


# Plain ASCII only, matched whole: no sign, exponent, space or newline, so that what is read is what was meant
_LENGTH_TEXT = re.compile(r"([0-9]+(?:\.[0-9]+)?)(um|nm)", re.ASCII)
LENGTH_FORM = ("um(0.425), nm(425) or text of ASCII digits with an optional decimal fraction and the unit um or nm, "
               "such as '0.425um' or '425nm', without sign, exponent or spaces")


def parse_length(value: Any) -> Micrometres:
    """Micrometres, or text with its unit such as "0.425um" or "425nm"; a bare number is refused."""
    if isinstance(value, Micrometres):
        return value
    if isinstance(value, str):
        match = _LENGTH_TEXT.fullmatch(value)
        if match:
            number = float(match.group(1))
            if match.group(2) == "nm":
                number /= 1000.0
            return Micrometres(number)
        raise ParameterError(f"{echo(value)} is not a length (write it as {LENGTH_FORM})")
    raise ParameterError(f"{echo(value)} has no unit (write it as {LENGTH_FORM})")


def on_grid(value: float, grid_nm: int = GRID_NM) -> bool:
    exact = float(value) * 1000.0
    return abs(exact - round(exact)) < 1e-6 and round(exact) % grid_nm == 0


def shown(value: float) -> str:
    return f"{float(value):.12g} um"


@dataclass(frozen=True)
class LengthRange:
    low: float
    high: float

    def check(self, raw: Any) -> Micrometres:
        allowed = f"allowed {self.low:g} to {self.high:g} um in {GRID_NM} nm steps"
        try:
            value = parse_length(raw)
        except ParameterError as error:
            raise ParameterError(f"{error}; {allowed}") from None
        if not math.isfinite(value):
            raise ParameterError(f"{echo(raw)} is not a finite length ({allowed}, as {LENGTH_FORM})")
        if not (self.low - 1e-9 <= float(value) <= self.high + 1e-9):
            raise ParameterError(f"{shown(value)} is outside the allowed range {self.low:g} to {self.high:g} um")
        if not on_grid(value):
            raise ParameterError(f"{shown(value)} is off the {GRID_NM} nm grid ({allowed})")

        # Stored as the grid point itself, so that every view prints the same number
        return Micrometres(round(float(value) * 1000.0) / 1000.0)


@dataclass(frozen=True)
class CountRange:
    low: int
    high: int

    def check(self, raw: Any) -> int:
        if isinstance(raw, bool) or not isinstance(raw, int):
            raise ParameterError(f"{echo(raw)} is not a whole number (allowed {self.low} to {self.high})")
        if not self.low <= raw <= self.high:
            raise ParameterError(f"{raw} is outside the allowed range {self.low} to {self.high}")
        return raw


def Length(low: float, high: float):
    return Annotated[Micrometres, BeforeValidator(LengthRange(low, high).check)]


def Count(low: int, high: int):
    return Annotated[int, BeforeValidator(CountRange(low, high).check)]


def snap(value_um: float, grid_nm: int = GRID_NM) -> float:
    """The nearest grid point, in um."""
    return round(float(value_um) * 1000.0 / grid_nm) * grid_nm / 1000.0


def snap_down(value_um: float, grid_nm: int = GRID_NM) -> float:
    return math.floor(float(value_um) * 1000.0 / grid_nm + 1e-6) * grid_nm / 1000.0


def snap_up(value_um: float, grid_nm: int = GRID_NM) -> float:
    return math.ceil(float(value_um) * 1000.0 / grid_nm - 1e-6) * grid_nm / 1000.0


def to_dbu(value_um: float) -> int:
    return int(round(float(value_um) / DBU_UM))
