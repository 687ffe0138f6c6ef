from __future__ import annotations

import math
import os
import re
from pathlib import Path

from tidegen.design import kept

from tidegen.design.pelgrom import NUMBER

RUN_LOG = "run.log"


class MeasureError(RuntimeError):
    """A run log or a waveform that can't be measured, which fails the bench."""


def read_log(folder: Path) -> str:
    path = Path(folder) / RUN_LOG
    try:
        return path.read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror or error}") from None


def read_figures(log: str, names, error: type[Exception] = MeasureError) -> dict[str, float]:
    """Each named figure, printed exactly once as "name = number" with a finite number; raises error otherwise."""
    printed: dict[str, list[str]] = {}
    for name, value in re.findall(r"(?m)^[ \t]*(\w+)[ \t]*=[ \t]*(\S+)[ \t]*$", log):
        printed.setdefault(name.lower(), []).append(value)

    figures = {}
    for name in names:
        values = printed.get(name.lower(), [])
        if len(values) != 1:
            raise error(f"{name} is printed {len(values)} times in the run log, where once is needed")
        if not re.fullmatch(NUMBER, values[0]) or not math.isfinite(float(values[0])):
            raise error(f"{name} is {values[0]!r} in the run log, not a number")
        figures[name] = float(values[0])
    return figures


def signoff_environment(name: str) -> str:
    """A variable that signoff sets for a post script, such as SIGNOFF_DIR."""
    value = os.environ.get(name, "")
    if not value:
        raise MeasureError(f"{name} is not set; signoff sets it for a post script")
    return value


def read_kept(path: Path = kept.FILE) -> kept.Kept:
    try:
        return kept.read(path)
    except kept.KeptError as error:
        raise MeasureError(str(error)) from None
