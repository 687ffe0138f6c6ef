from __future__ import annotations

import math
import re
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from tidegen.design import corners
from tidegen.design.pelgrom import SimulationError, run_ngspice
from tidegen.measure.figures import read_figures
from tidegen.tech.sky130 import KitError

BENCH = Path(__file__).resolve().parents[2] / "benches/trim.sp"
CODES = 32
PORTS = 13                  # INP INN OUTP OUTN VCM IREF TRIM0 to TRIM4 VDD VSS
TARGET_MHZ = 10.0
RESOLUTION_MHZ = 1e-5       # the bench keeps f0 in steps of 10 Hz
SWEEP_MHZ = (3.0, 30.0)
MINUTES = 10                # a bound on one run, never a measure of it
FIGURES = ("f0_mhz", "q", "gain_db", "code", "f0_min_step_pct", "f0_code0_mhz", "f0_code31_mhz", "cm_error_mv",
           "hp_cm_mv", "bp_cm_mv", "inner_cm_mv")
TABLE_ROWS = "table_rows"


class CalibrationError(RuntimeError):
    """The trim bench could not run, or its log holds no whole and consistent code table."""


@dataclass(frozen=True)
class CodeStep:
    code: int               # the step from this code to the next
    pct: float


@dataclass(frozen=True)
class Calibration:
    """The code table of one corner and the figures of the trim bench at the trimmed code.

    A table in which f0 falls from one code to the next is returned as it was measured, with f0_min_step_pct
    negative, and `falls` names each such step. The trimmed code is still the one nearest 10 MHz.
    """
    corner: str
    code: int
    f0_mhz: tuple[float, ...]
    q: tuple[float, ...]
    figures: dict[str, float] = field(default_factory=dict)

    @property
    def steps(self) -> list[CodeStep]:
        return [CodeStep(code, 100 * (self.f0_mhz[code + 1] / self.f0_mhz[code] - 1)) for code in range(CODES - 1)]

    @property
    def falls(self) -> list[CodeStep]:
        return [step for step in self.steps if step.pct < 0]


# TRIM RULE
def steps_of(f0_mhz) -> list[int]:
    """f0 in whole steps of 10 Hz, the numbers that the bench compares."""
    return [round(value / RESOLUTION_MHZ) for value in f0_mhz]


def nearest_code(f0_mhz) -> int:
    """The code whose f0 (MHz) is nearest 10 MHz. Of two codes equally near, the lower is taken, as in Trim.code.

    The distances are taken in whole steps of 10 Hz, so a tie in the printed table is a tie here too.
    """
    if len(f0_mhz) == 0:
        raise CalibrationError("the code table is empty")
    target = round(TARGET_MHZ / RESOLUTION_MHZ)
    distances = [abs(steps - target) for steps in steps_of(f0_mhz)]
    return distances.index(min(distances))


# RUN LOG
def read_calibration(log: str, corner: str) -> Calibration:
    """The code table and the figures of one run log, after checking each against the others."""
    names = [*FIGURES, *(f"f0_mhz_code{code}" for code in range(CODES)), *(f"q_code{code}" for code in range(CODES)),
             TABLE_ROWS]
    figures = read_figures(log, names, error=CalibrationError)
    if figures[TABLE_ROWS] != CODES:
        raise CalibrationError(f"the run log holds {figures[TABLE_ROWS]:g} rows of the code table, where {CODES} are needed")

    f0 = tuple(figures[f"f0_mhz_code{code}"] for code in range(CODES))
    q = tuple(figures[f"q_code{code}"] for code in range(CODES))
    low, high = SWEEP_MHZ
    outside = [code for code, value in enumerate(f0) if not low <= value <= high]
    if outside:
        raise CalibrationError(f"f0 of code {outside[0]} is {f0[outside[0]]:g} MHz, outside the sweep from {low:g} to "
                               f"{high:g} MHz")
    off_grid = [code for code, value in enumerate(f0) if abs(value / RESOLUTION_MHZ - round(value / RESOLUTION_MHZ)) > 1e-3]
    if off_grid:
        raise CalibrationError(f"f0 of code {off_grid[0]} is {f0[off_grid[0]]!r} MHz, not a whole number of 10 Hz steps as the "
                               f"bench prints it")
    unmeasured = [code for code, value in enumerate(q) if not value > 0]
    if unmeasured:
        raise CalibrationError(f"Q of code {unmeasured[0]} is {q[unmeasured[0]]:g}, where a gain ratio above 0 is needed")

    # TRIMMED CODE
    code = figures["code"]
    if code != round(code) or not 0 <= code < CODES:
        raise CalibrationError(f"the bench gives code {code:g}, which is not a code from 0 to {CODES - 1}")
    code = round(code)
    nearest = nearest_code(f0)
    if code != nearest:
        raise CalibrationError(f"the bench picked code {code} ({f0[code]:g} MHz), where its table puts code {nearest} "
                               f"({f0[nearest]:g} MHz) nearest {TARGET_MHZ:g} MHz")

    # FIGURES AGAINST THE TABLE
    result = Calibration(corner=corner, code=code, f0_mhz=f0, q=q, figures={name: figures[name] for name in FIGURES})
    expected = {"f0_mhz": f0[code], "q": q[code], "f0_code0_mhz": f0[0], "f0_code31_mhz": f0[-1],
                "f0_min_step_pct": min(step.pct for step in result.steps),
                "inner_cm_mv": max(figures["hp_cm_mv"], figures["bp_cm_mv"])}
    for name, value in expected.items():
        if not math.isclose(figures[name], value, rel_tol=1e-6, abs_tol=1e-9):
            raise CalibrationError(f"{name} is {figures[name]:g} in the run log, where the table and the other figures "
                                   f"give {value:g}")
    return result


# DECK
def subcircuit_ports(netlist: str, cell: str) -> list[str]:
    """The ports of one subcircuit of a SPICE text, continuation lines joined."""
    text = re.sub(r"\n[ \t]*\+", " ", netlist)
    found = re.findall(rf"(?im)^[ \t]*\.subckt[ \t]+{re.escape(cell)}[ \t]+(.*)$", text)
    if len(found) != 1:
        raise CalibrationError(f"the netlist defines the subcircuit {cell} {len(found)} times, where once is needed")
    return [word for word in found[0].split() if "=" not in word]


def trim_deck(netlist: str, corner: str, cell: str = "biquad", library: Path | None = None) -> str:
    """benches/trim.sp with the corner's models, temperature and supply and the netlist ahead of its body, as signoff
    builds it, and the block's instance taken to the named cell."""
    ports = subcircuit_ports(netlist, cell)
    if len(ports) != PORTS:
        raise CalibrationError(f"the subcircuit {cell} has {len(ports)} ports, where the trim bench drives {PORTS}")
    try:
        title, *body = BENCH.read_text().splitlines()
    except OSError as error:
        raise CalibrationError(f"{BENCH}: {error.strerror or error}") from None

    instance = re.compile(r"(?i)^(xdut[ \t].*[ \t])biquad[ \t]*$")
    if sum(bool(instance.match(line)) for line in body) != 1:
        raise CalibrationError(f"{BENCH} holds no single instance xdut of biquad")
    body = [instance.sub(lambda found: found[1] + cell, line) for line in body]

    # A netlist file may close with .end, which would end the deck ahead of the bench
    cells = [line for line in netlist.strip().splitlines() if line.strip().lower() != ".end"]
    header = corners.header(library or corners.default_library(), corner)
    return "\n".join([title, *header, *cells, *body]) + "\n"


# CALIBRATION
def calibrate(netlist, corner: str, cell: str = "biquad", folder=None) -> Calibration:
    """Run the trim bench on the subcircuit `cell` of a SPICE file at one corner (tt, ss_hot or ff_cold).

    The run goes into `folder` (deck.sp and deck.log), or into a temporary folder that is removed afterwards. An
    ngspice error, an f0 outside the sweep or an inverted output at any code, or a log that is cut short, garbled or inconsistent raises
    CalibrationError. A table in which f0 falls at some step is returned (see Calibration).
    """
    try:
        corners.corner(corner)
    except ValueError as error:
        raise CalibrationError(str(error)) from None
    try:
        text = Path(netlist).read_text(errors="replace")
    except OSError as error:
        raise CalibrationError(f"{netlist}: {error.strerror or error}") from None
    try:
        deck = trim_deck(text, corner, cell)
    except KitError as error:
        raise CalibrationError(str(error)) from None

    if folder is None:
        with tempfile.TemporaryDirectory(prefix="tidegen_trim_") as scratch:
            return _run(deck, Path(scratch), corner)
    return _run(deck, Path(folder), corner)


def _run(deck: str, folder: Path, corner: str) -> Calibration:
    try:
        log = run_ngspice(deck, folder, minutes=MINUTES)
    except SimulationError as error:
        path = folder / "deck.log"
        log = path.read_text(errors="replace") if path.is_file() else ""
        # An inverted output leaves f0 outside the sweep too, so it is named first
        inverted = re.findall(r"(?m)^Error: the output of code (\d+) is inverted", log)
        if inverted:
            raise CalibrationError(f"the output of code {', '.join(inverted)} at {corner} is inverted at 10 kHz") from None
        outside = re.findall(r"(?m)^Error: f0 of code (\d+) is outside the sweep", log)
        if outside:
            raise CalibrationError(f"f0 of code {', '.join(outside)} at {corner} is outside the sweep from "
                                   f"{SWEEP_MHZ[0]:g} to {SWEEP_MHZ[1]:g} MHz") from None
        raise CalibrationError(f"the trim bench failed at {corner}: {error}") from None
    return read_calibration(log, corner)
