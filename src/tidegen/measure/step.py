from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tidegen.measure.figures import NUMBER, MeasureError

MIN_SAMPLES = 10            # in the window before the step, after it, and in the late window
RESOLUTION = 1e-9           # V, the last digit that wrdata writes for a value near 1 V
TIME = "time"


@dataclass(frozen=True)
class Waveforms:
    """The columns of one wrdata file, written with wr_singlescale and wr_vecnames."""

    path: Path
    time: np.ndarray
    wires: dict[str, np.ndarray]

    def wire(self, name: str) -> np.ndarray:
        if name not in self.wires:
            raise MeasureError(f"{self.path}: no column {name} (columns: {', '.join(self.wires)})")
        return self.wires[name]


@dataclass(frozen=True)
class Step:
    initial: float          # V, mean before the step
    final: float            # V, mean of the late window
    overshoot_pct: float    # peak beyond the final value, in the sense of the step
    ringing_pct: float      # largest deviation from the final value in the late window


def read_waveforms(path: Path) -> Waveforms:
    path = Path(path)
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror or error}") from None
    if not lines:
        raise MeasureError(f"{path}: empty, where a header of vector names is needed")

    names = lines[0].split()
    if not names or names[0] != TIME or len(set(names)) != len(names):
        raise MeasureError(f"{path}:1: header {lines[0].strip()!r} does not start with {TIME} and name each column once")

    rows, numbers = [], []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(names) or not all(_is_number(word) for word in words):
            raise MeasureError(f"{path}:{number}: {line.strip()[:60]!r} is not {len(names)} finite numbers")
        rows.append([float(word) for word in words])
        numbers.append(number)
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} samples")

    data = np.array(rows)
    time = data[:, 0]
    if not np.all(np.diff(time) > 0):
        line = numbers[int(np.argmin(np.diff(time) > 0)) + 1]
        raise MeasureError(f"{path}:{line}: time does not rise")
    return Waveforms(path, time, {name: data[:, index] for index, name in enumerate(names[1:], 1)})


def _is_number(word: str) -> bool:
    return re.fullmatch(NUMBER, word) is not None and math.isfinite(float(word))


def _mean(time: np.ndarray, values: np.ndarray) -> float:
    """Mean over time, so that unevenly spaced samples count by the time they cover."""
    return float(np.trapezoid(values, time) / (time[-1] - time[0]))


def measure_step(time: np.ndarray, values: np.ndarray, step: float, late: tuple[float, float], what: str = "wire") -> Step:
    """The step response of one wire: the step at time `step` (s), the final value taken over `late` (s)."""
    start, end = time[0], time[-1]
    slack = 1e-6 * (end - start)
    late_start, late_end = late
    if not start < step < end:
        raise MeasureError(f"{what}: the step at {step:.4g} s lies outside the run, {start:.4g} s to {end:.4g} s")
    if not step < late_start < late_end <= end + slack:
        raise MeasureError(f"{what}: the late window {late_start:.4g} s to {late_end:.4g} s lies outside the run after "
                           f"the step, {step:.4g} s to {end:.4g} s")

    before = time < step
    after = time >= step
    window = (time >= late_start) & (time <= late_end + slack)
    for name, chosen in (("before the step", before), ("after the step", after), ("in the late window", window)):
        if np.count_nonzero(chosen) < MIN_SAMPLES:
            raise MeasureError(f"{what}: {np.count_nonzero(chosen)} samples {name}, where {MIN_SAMPLES} are needed")

    initial = _mean(time[before], values[before])
    final = _mean(time[window], values[window])
    change = final - initial
    if abs(change) < RESOLUTION:
        raise MeasureError(f"{what}: the final value equals the initial one, {initial:.6g} V, so the step is not seen")

    sense = math.copysign(1.0, change)
    overshoot = float(np.max(sense * (values[after] - final)))
    ringing = float(np.max(np.abs(values[window] - final)))
    return Step(initial, final, 100 * overshoot / abs(change), 100 * ringing / abs(change))
