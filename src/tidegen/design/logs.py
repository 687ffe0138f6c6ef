from __future__ import annotations

import math
import re

from tidegen.design.pelgrom import ERROR_LINE, NUMBER, SimulationError


def read_figures(log: str, names, error: type[Exception] = SimulationError) -> dict[str, float]:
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


def error_lines(log: str) -> list[str]:
    """The lines of a run log that report an ngspice error, as run_ngspice finds them."""
    return [line.strip() for line in log.splitlines() if ERROR_LINE.search(line)]
