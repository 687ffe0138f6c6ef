from __future__ import annotations

import os
from pathlib import Path

from tidegen.design import kept, logs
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
    return logs.read_figures(log, names, error)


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
