from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

from tidegen.design.pelgrom import SimulationError, kit_terms, run_ngspice, section_cards, unit_sigma_vt
from tidegen.design import logs
from tidegen.primitives.mirror_array import MirrorArray

VDD = 1.8
IIN_UA = 28.0               # input current of benches/mirror.sp
RATIO_LIMIT = 50.0          # %, an output further off its drawn ratio is not a mirror output
CURRENT_TOLERANCE = 0.01    # share of its part of the input current that the diode unit may miss


# LOGICAL VIEW
@dataclass(frozen=True)
class Branches:
    """The devices of a diode-input mirror, counted by drain net."""

    diode: str                  # first device of the input, whose drain and gate are G
    model: str
    input_units: int
    output_units: dict[str, int]

    def ratio(self, port: str) -> float:
        return self.output_units[port] / self.input_units


def branches(mirror: MirrorArray) -> Branches:
    if not mirror.diode:
        raise ValueError(f"{mirror.name} has diode = False, so it has no input for the bench to feed")

    devices = [device for device in mirror.devices() if device.gate == "G"]
    inputs = [device for device in devices if device.drain == "G"]
    outputs = {port: sum(device.drain == port for device in devices) for port in mirror.ports if port not in ("G", "S", "B")}
    if not inputs or not outputs or 0 in outputs.values():
        raise ValueError(f"{mirror.name} has {len(inputs)} input devices and outputs {outputs}; a mirror needs both")
    return Branches(inputs[0].name, inputs[0].model, len(inputs), outputs)


# BIAS
def net(name: str, copy: int | None = None) -> str:
    return name.lower() if copy is None else f"{name.lower()}_{copy}"


def bias_lines(branches: Branches, cell: str, copy: int | None = None, iin_ua: float = IIN_UA) -> list[str]:
    """The input fed from the supply and every output drain held at the gate voltage, as in benches/mirror.sp."""
    gate = net("g", copy)
    lines = [f"I{net('in', copy)} vdd {net('gin', copy)} {1e-6 * iin_ua:.6g}", f"V{net('in', copy)} {net('gin', copy)} {gate} 0"]
    for port in branches.output_units:
        drain, held = net(port, copy), net("e" + port, copy)
        lines += [f"E{drain} {held} 0 {gate} 0 1", f"V{drain} {held} {drain} 0"]
    drains = " ".join(net(port, copy) for port in branches.output_units)
    return lines + [f"X{net('dut', copy)} {gate} {drains} 0 0 {cell}"]


def subcircuit_name(cell: str) -> str:
    found = re.findall(r"(?im)^\s*\.subckt\s+(\S+)", cell)
    if len(found) != 1:
        raise ValueError(f"the cell text holds {len(found)} subcircuits, where one is needed")
    return found[0]


# FIGURES
def read_figures(log: str, names: list[str]) -> dict[str, float]:
    """Each named figure, printed exactly once as a finite number."""
    return logs.read_figures(log, names, error=SimulationError)


# OPERATING POINT
def unit_gm_id(mirror: MirrorArray, library: Path, folder: Path, section: str = "tt", vdd: float = VDD, iin_ua: float = IIN_UA) -> float:
    """gm/ID (1/V) of one input unit at the bench's bias, from a nominal operating point of the schematic."""
    parts = branches(mirror)

    # The kit's subcircuit names its transistor M followed by the model name
    device = f"@m.xdut.x{parts.diode}.m{parts.model}".lower()
    deck = [f"Operating point of {mirror.name}", *section_cards(library, section), mirror.spice().strip(), f"Vdd vdd 0 {vdd}",
            *bias_lines(parts, mirror.name, iin_ua=iin_ua), ".control", "set num_threads=1", "op",
            f"let unit_gm = {device}[gm]", f"let unit_id = {device}[id]", "let gate_v = v(g)",
            "print unit_gm", "print unit_id", "print gate_v", ".endc", ".end"]
    figures = read_figures(run_ngspice("\n".join(deck) + "\n", folder), ["unit_gm", "unit_id", "gate_v"])
    return judged_gm_id(figures, parts.input_units, vdd, iin_ua)


def judged_gm_id(figures: dict[str, float], input_units: int, vdd: float = VDD, iin_ua: float = IIN_UA) -> float:
    """gm/ID of the input unit, once its current is its share of the input and its gate lies between ground and the supply."""
    share = 1e-6 * iin_ua / input_units
    if abs(figures["unit_id"] - share) > CURRENT_TOLERANCE * share or not 0 < figures["gate_v"] < vdd:
        raise SimulationError(f"the input unit carries {figures['unit_id']:.4g} A at {figures['gate_v']:.4g} V, where {share:.4g} A "
                              f"between 0 and {vdd} V is expected")
    if not figures["unit_gm"] > 0:
        raise SimulationError(f"the input unit has a gm of {figures['unit_gm']} S")
    return figures["unit_gm"] / figures["unit_id"]


# HAND FIGURE
def ratio_error_sigma(gm_id: float, unit_sigma_vt: float, output_units: int, input_units: int) -> float:
    """Sigma (%) of an output's ratio error, 100 x gm/ID x sigma_VT of one device x sqrt(1/output_units + 1/input_units)."""
    for field, value in (("gm_id", gm_id), ("unit_sigma_vt", unit_sigma_vt)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{field} = {value!r} must be a finite number above 0")
    for field, value in (("output_units", output_units), ("input_units", input_units)):
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise ValueError(f"{field} = {value!r} must be a whole number of devices, 1 or more")
    return 100 * gm_id * unit_sigma_vt * math.sqrt(1 / output_units + 1 / input_units)


@dataclass(frozen=True)
class HandFigure:
    gm_id: float                # 1/V, of one unit at the bench's bias
    unit_sigma_vt: float        # V, of one device of the drawn W and L
    sigmas: dict[str, float]    # %, by output port


def hand_figure(mirror: MirrorArray, library: Path, folder: Path, section: str = "tt_mm", nominal: str = "tt",
                vdd: float = VDD, iin_ua: float = IIN_UA) -> HandFigure:
    """Ratio-error sigma of every output of a diode-input mirror, from the kit's threshold mismatch and one gm/ID.

    Assumptions:
    - The kit draws a threshold shift alone, on its own for every finger (kit_terms refuses a kit that draws more).
    - Every unit sits at the same gate and drain voltage, because the bench holds the output drains at the gate, so one
      gm/ID holds for all and channel-length modulation drops out.
    - A shift dVT moves a unit's current by gm/ID x dVT, which holds while the errors stay at a few %.
    - The input's draw moves every output alike, so the outputs' errors are correlated through the 1/n_in term.
    """
    parts = branches(mirror)
    width, length = float(mirror.width), float(mirror.length)
    terms = kit_terms(library, parts.model, width, length, section)
    unit_sigma = unit_sigma_vt(terms.matching, width, length, terms.factor)

    gm_id = unit_gm_id(mirror, library, folder, nominal, vdd, iin_ua)
    sigmas = {port: ratio_error_sigma(gm_id, unit_sigma, units, parts.input_units) for port, units in parts.output_units.items()}
    return HandFigure(gm_id, unit_sigma, sigmas)


# MONTE CARLO
def error_name(port: str, copy: int | str = "") -> str:
    return f"ratio_error_{port.lower()}_pct{copy}"


def monte_carlo_deck(mirror: MirrorArray, cell: str, library: Path, copies: int, seed: int, section: str = "tt_mm",
                     vdd: float = VDD, iin_ua: float = IIN_UA) -> str:
    """Copies of the mirror at the bias of benches/mirror.sp, in one deck. The kit draws each device's mismatch on its own."""
    parts = branches(mirror)
    name = subcircuit_name(cell)
    lines = [f"Ratio error of {copies} copies of {name}, seed {seed}", *section_cards(library, section), f".option seed={seed}",
             cell.strip(), f"Vdd vdd 0 {vdd}"]
    for copy in range(copies):
        lines += bias_lines(parts, name, copy, iin_ua)

    lines += [".control", "set num_threads=1", "op"]
    for copy in range(copies):
        lines += [f"let gate_v{copy} = v({net('g', copy)})", f"print gate_v{copy}"]
        for port in parts.output_units:
            lines += [f"let {error_name(port, copy)} = 100*(i(v{net(port, copy)})/({parts.ratio(port):.12g}*i(v{net('in', copy)}))-1)",
                      f"print {error_name(port, copy)}"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def read_monte_carlo(log: str, mirror: MirrorArray, copies: int, vdd: float = VDD) -> dict[str, list[float]]:
    """The ratio errors (%) of every copy by output port, after checking that each copy's input and outputs are live."""
    ports = list(branches(mirror).output_units)
    gates = [f"gate_v{copy}" for copy in range(copies)]
    figures = read_figures(log, gates + [error_name(port, copy) for port in ports for copy in range(copies)])

    stuck = [copy for copy, gate in enumerate(gates) if not 0 < figures[gate] < vdd]
    if stuck:
        raise SimulationError(f"the inputs of copies {stuck[:4]} sit outside 0 to {vdd} V")
    errors = {port: [figures[error_name(port, copy)] for copy in range(copies)] for port in ports}
    stray = [(port, copy) for port, values in errors.items() for copy, value in enumerate(values) if abs(value) > RATIO_LIMIT]
    if stray:
        raise SimulationError(f"outputs {stray[:4]} stray more than {RATIO_LIMIT} % from their ratio")
    return errors
