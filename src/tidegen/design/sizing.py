from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass, field, replace
from functools import cache
from pathlib import Path

import numpy as np

from tidegen.design import formulas, gmid
from tidegen.design.corners import CORNERS, MimTerms, default_library, mim_capacitance, mim_terms

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# SPECIFICATION
F0 = 10e6
SUPPLY_LIMIT = 300e-6       # A at code 16, tt, IREF included
IREF = 10e-6
VCM = 0.9
CM_LOW = 0.025              # input common mode taken this far below VCM for every margin (A4)
BENCH_LOAD = 50e-15         # F from each output wire to VSS in every bench
CODES = 32
END_MARGIN = {"schematic": 0.05, "extracted": 0.03}
HALF_STEP_LIMIT = 0.025
NOISE_BAND = (1e4, 1e8)
NOISE_LIMIT = 200e-6        # Vrms, stretch
NOISE_SPREAD = 0.05         # noise worth trading for a lower current where the limit is out of reach
THD_LIMIT = -40.0           # dB at 1 MHz, 100 mVpp differential
THD_FREQUENCY, THD_AMPLITUDE = 1e6, 0.05
HARMONICS = range(2, 10)

# DESIGN CHOICES
TAILS = (28e-6, 32e-6)      # one input-pair tail at code 16, tt (28 uA in the current table of the plan)
SUPPLY_TARGET = 270e-6      # the simulated total may differ from the table by 10 %
THD_TARGET = THD_LIMIT - 3.0  # the estimate read 1.8 dB low against a transistor-level run of the first sizing
Q_WINDOW = (0.6222, 0.7918)
Q_MARGIN = 0.03             # share of the window's ends kept for extraction and mismatch
SCREEN_BASES = (12, 16, 20)
BASES = range(12, 21)
TT_CODE = 13.5              # tt is centred between codes 13 and 14
C1_UNITS = 6
C2_UNITS = (14, 16, 18)      # C2 over the 6 units of C1; 12 puts Q over its window once Cc loads HP
PAIR_AREAS = (12.0, 16.0, 24.0)  # um2 of gate per device, for flicker noise (R9)
PAIR_LENGTHS = (0.5, 1.0)   # at 2 um the pair's VGS leaves the tail node under 0.1 V
MIN_GAIN = 34.0             # twice the 17 V/V that the passband row needs
TAIL_LENGTH, TAIL_GM_ID = 1.0, 20.0
LOAD_LENGTH, LOAD_GM_ID = 1.0, 14.0
CMFB_LENGTH, CMFB_GM_ID = 1.0, 15.0
WIRE_ALLOWANCE = 30e-15     # F per wire for drains and routing, until extraction replaces it
# F from each output wire to its own OTA's PG, by form: one pair (OTA 3 and OTA 4) or two pairs (OTA 1 and OTA 2).
# Two two-pair OTAs share each HP wire, and 50 fF each held the CM overshoot of that node to 2.3 % to 5.4 %.
COMPENSATION = {"ota1": 100e-15, "ota2": 50e-15}
COMPENSATION_UNITS = 2      # square MIM units per wire
FORMS = {"ota1": 1, "ota2": 2}      # input pairs per form
DRAWN_UNITS = 4             # units per device of the pair pattern DABBAD/DBAABD, used for the input and CMFB pairs
MARGIN_MIN = 0.0            # V of VDS above saturation
WIDTH_GRID = 0.05           # um
# The kit bins its models by finger width, and the tables were taken on one finger of 4 um. Fingers from 3 to 5 um
# agree with them within 1 %, while one finger of 8 um is 6 % off (nfet) and 15 % off (pfet).
FINGER, FINGER_RANGE = 4.0, (3.0, 5.0)

# Wiring of the MIM array per um of unit size, from the extraction of mim_c1c2 (6 and 12 units of 9.6 um) in
# `signoff run signoff/primitives.toml` at 94f350e. The array's buses grow with the unit's side, not its area.
MIM_REFERENCE_SIZE, MIM_REFERENCE_UNITS = 9.6, 12
MIM_COUPLING = {"C1": 115.44e-15, "C2": 172.31e-15}         # F between the two plates' buses
MIM_GROUND = {"C1": (70.96e-15 + 12.81e-15), "C2": (75.72e-15 + 19.87e-15)}  # F per wire to dummies and substrate


class SizingError(ValueError):
    """The sizing can't meet a limit, or its inputs can't be read."""


# CURRENT TABLE
@dataclass(frozen=True)
class Branch:
    name: str
    count: int
    share: float            # of one tail current, per branch; 0 for a fixed current

    fixed: float = 0.0

    def current(self, tail: float) -> float:
        return self.count * (self.share * tail + self.fixed)


BRANCHES = (
    Branch("input-pair tails", 6, 1.0),
    Branch("CMFB pairs of OTA 3 and OTA 4, mirrored 1:4 to the loads", 2, 1 / 4),
    Branch("CMFB pairs of OTA 1 and OTA 2, steered half", 2, 1 / 4),
    Branch("fixed diode share of OTA 1 and OTA 2, from the DAC", 2, 1 / 8),
    Branch("DAC sum and turnaround into the tail diode", 2, 1 / 4),
    Branch("IREF", 1, 0.0, IREF),
)


def supply_current(tail: float, branches: tuple[Branch, ...] = BRANCHES) -> float:
    return sum(branch.current(tail) for branch in branches)


def check_supply(total: float, limit: float = SUPPLY_LIMIT) -> None:
    if not math.isfinite(total) or total > limit:
        raise SizingError(f"the supply current at code 16 is {total * 1e6:.2f} uA, over the {limit * 1e6:.0f} uA limit")


# DEVICES
@dataclass(frozen=True)
class Device:
    role: str
    model: str
    width: float            # um per finger
    length: float           # um
    fingers: int = 1        # per unit
    units: int = 1

    @property
    def total_width(self) -> float:
        return self.width * self.fingers * self.units


def fingered(role: str, model: str, width: float, length: float, units: int = 1) -> Device:
    """A device of about `width` per unit, drawn in fingers that the tables hold (FINGER_RANGE)."""
    fingers = max(1, round(width / FINGER))
    finger = min(max(width / fingers, FINGER_RANGE[0]), FINGER_RANGE[1])
    return Device(role, model, round(round(finger / WIDTH_GRID) * WIDTH_GRID, 4), length, fingers, units)


@dataclass(frozen=True)
class Bias:
    """One device's operating point, read from the tables."""

    current: float
    vgs: float
    vds: float
    vsb: float
    gm: float
    gds: float
    cgg: float
    cdd: float
    gm_id: float
    noise: tuple[float, ...]    # input-referred V2/Hz at the table's frequencies


def bias(table, device: Device, current: float, vds: float, vsb: float = 0.0) -> Bias:
    point = table.at(device.length, vds, vsb, id_w=current / device.total_width)
    gm = point.gm_id * current
    return Bias(current, point.vgs, vds, vsb, gm, gm / point.gm_gds, point.cgg_w * device.total_width,
                point.cdd_w * device.total_width, point.gm_id,
                tuple(value / device.total_width for value in point.svg_w))


def saturation_voltage(gm_id: float, temp: float) -> float:
    """The drain voltage a device needs: 2/(gm/ID) in strong inversion, four thermal voltages in weak inversion."""
    return max(2.0 / gm_id, 4 * BOLTZMANN * (temp + 273.15) / CHARGE)


# TABLES
@cache
def _table(model: str, corner: str, folder: str | None):
    return gmid.load_table(model, corner, Path(folder)) if folder else gmid.load_table(model, corner)


def tables(folder: Path | None = None) -> dict[tuple[str, str], object]:
    key = str(folder) if folder else None
    try:
        return {(model, name): _table(model, name, key) for model in ("nfet_01v8", "pfet_01v8") for name in CORNERS}
    except (gmid.TableError, OSError) as error:
        raise SizingError(f"the gm/ID tables can't be read: {error}") from None


# TAIL NODE
def tail_node(table, pair: Device, side_current: float, iterations: int = 40) -> Bias:
    """The pair's operating point with its gate at VCM less CM_LOW and its source raised by its own VGS (body effect)."""
    gate = VCM - CM_LOW
    source = 0.2
    for _ in range(iterations):
        point = bias(table, pair, side_current, vds=VCM - source, vsb=source)
        moved = gate - point.vgs
        if abs(moved - source) < 1e-6:
            return bias(table, pair, side_current, vds=VCM - moved, vsb=moved)
        source = moved
    raise SizingError(f"the tail node of the pair did not settle in {iterations} steps (last {source:.4f} V)")


# CHOICES
@dataclass(frozen=True)
class Choices:
    tails: tuple[float, ...] = TAILS
    bases: tuple[int, ...] = tuple(BASES)
    pair_areas: tuple[float, ...] = PAIR_AREAS
    pair_lengths: tuple[float, ...] = PAIR_LENGTHS
    c2_units: tuple[int, ...] = C2_UNITS
    screen_bases: tuple[int, ...] = SCREEN_BASES
    wire_allowance: float = WIRE_ALLOWANCE
    branches: tuple[Branch, ...] = BRANCHES
    # The filter's nodes as the schematic holds them (devices, Cc and MIM units), or with the routing allowance and the
    # MIM array's wiring that the drawn block adds. The candidates are always weighed on the drawn nodes.
    nodes: str = "drawn"


# TRIM TABLE
@dataclass(frozen=True)
class Trim:
    corner: str
    f0: tuple[float, ...]       # Hz at codes 0 to 31
    q: tuple[float, ...]

    def __post_init__(self):
        if len(self.f0) != CODES or not all(math.isfinite(value) and value > 0 for value in self.f0):
            raise SizingError(f"corner {self.corner}: the trim table needs {CODES} positive f0 values, not {self.f0!r}")

    @property
    def code(self) -> int:
        """The code nearest F0. Of two codes equally near, the lower is taken."""
        errors = [abs(value - F0) for value in self.f0]
        return errors.index(min(errors))

    @property
    def top(self) -> float:
        """How far code 31 reaches beyond F0, as a share of F0."""
        return self.f0[-1] / F0 - 1

    @property
    def bottom(self) -> float:
        return 1 - self.f0[0] / F0

    @property
    def half_step(self) -> float:
        """Half the larger of the two steps beside the trimmed code."""
        code = self.code
        steps = [self.f0[k + 1] / self.f0[k] - 1 for k in (code - 1, code) if 0 <= k < CODES - 1]
        return max(steps) / 2


def check_ends(trims: dict[str, Trim], stage: str = "schematic") -> None:
    if stage not in END_MARGIN:
        raise ValueError(f"stage {stage!r} is not one of {', '.join(END_MARGIN)}")
    if not trims:
        raise SizingError("no corner's trim table was given")

    limit = END_MARGIN[stage]
    low = min(trims.values(), key=lambda trim: trim.top)
    high = min(trims.values(), key=lambda trim: trim.bottom)
    failures = []
    if low.top < limit:
        failures.append(f"code 31 at {low.corner} reaches {low.f0[-1] / 1e6:.3f} MHz, {100 * low.top:.2f} % beyond f0")
    if high.bottom < limit:
        failures.append(f"code 0 at {high.corner} reaches {high.f0[0] / 1e6:.3f} MHz, {100 * high.bottom:.2f} % below f0")
    if failures:
        raise SizingError("; ".join(failures) + f", where the {stage} sizing needs {100 * limit:.0f} %")


def check_half_step(trims: dict[str, Trim], limit: float = HALF_STEP_LIMIT) -> None:
    """The fast corner trims at the lowest code, where the steps are widest, but every corner is held to the limit."""
    if not trims:
        raise SizingError("no corner's trim table was given")
    worst = max(trims.values(), key=lambda trim: trim.half_step)
    if worst.half_step > limit:
        raise SizingError(f"the half-step at {worst.corner}'s code {worst.code} is {100 * worst.half_step:.2f} %, "
                          f"over the {100 * limit:.1f} % limit")


# MARGINS
@dataclass(frozen=True)
class Margins:
    corner: str
    code: int
    tail_node: float            # V
    tail: float                 # V above the tail's saturation voltage
    cmfb_tail: float
    cmfb_drain: float
    load: float
    tail_current: float         # share of its mirrored current that the tail delivers at its VDS

    def worst(self) -> tuple[str, float]:
        values = {"tail": self.tail, "CMFB tail": self.cmfb_tail, "CMFB pair": self.cmfb_drain, "load": self.load}
        name = min(values, key=values.get)
        return name, values[name]


def check_margins(margins: list[Margins], limit: float = MARGIN_MIN) -> None:
    if not margins:
        raise SizingError("no margins were computed")
    worst = min(margins, key=lambda margin: margin.worst()[1])
    name, value = worst.worst()
    if value < limit:
        raise SizingError(f"the {name} VDS margin at {worst.corner}, code {worst.code}, is {1e3 * value:.1f} mV, "
                          f"under {1e3 * limit:.0f} mV")


# DEVICE SIZES
def width_for(table, length: float, current: float, gm_id: float, vds: float, vsb: float = 0.0) -> float:
    return current / table.at(length, vds, vsb, gm_id=gm_id).id_w


def size_devices(tbl: dict, tail: float, area: float, length: float) -> dict[str, Device]:
    """Every size at tt, code 16: each role's length and gm/ID give its width, and the pair takes its gate area and
    length from the candidate, in DRAWN_UNITS units of fingers that the tables hold."""
    nfet, pfet = tbl["nfet_01v8", "tt"], tbl["pfet_01v8", "tt"]
    vdd = CORNERS["tt"].vdd

    # The CMFB device keeps the width found here but is drawn as DRAWN_UNITS units of a quarter of it (0.75 um of
    # 3 um), far narrower than the tables' fingers. Its margins and capacitance are still taken on the total width.
    sense = fingered("CMFB device", "nfet_01v8", width_for(nfet, CMFB_LENGTH, tail / 16, CMFB_GM_ID, 0.4, 0.2), CMFB_LENGTH)
    unit = round(round(sense.total_width / DRAWN_UNITS / WIDTH_GRID) * WIDTH_GRID, 4)
    return {
        "pair": fingered("pair device", "nfet_01v8", area / length / DRAWN_UNITS, length, DRAWN_UNITS),
        "tail": fingered("tail unit", "nfet_01v8", width_for(nfet, TAIL_LENGTH, tail / 16, TAIL_GM_ID, 0.2), TAIL_LENGTH),
        "load": fingered("load unit", "pfet_01v8", width_for(pfet, LOAD_LENGTH, tail / 8, LOAD_GM_ID, vdd - VCM),
                         LOAD_LENGTH),
        "cmfb": Device("CMFB device", "nfet_01v8", unit, CMFB_LENGTH, 1, DRAWN_UNITS),
    }


def dc_gain(tbl: dict, pair: Device, load: Device, corner: str, tail: float) -> float:
    """The lower DC gain of the two OTA forms: one pair on four load units, or two pairs on eight."""
    side = tail / 2
    vdd = CORNERS[corner].vdd
    node = tail_node(tbl["nfet_01v8", corner], pair, side)
    single = bias(tbl["pfet_01v8", corner], replace(load, units=4), side, vdd - VCM)
    double = bias(tbl["pfet_01v8", corner], replace(load, units=8), 2 * side, vdd - VCM)
    return min(node.gm / (node.gds + single.gds), node.gm / (2 * node.gds + double.gds))


# OPERATING POINT
@dataclass(frozen=True)
class Operating:
    corner: str
    tail: float                 # A delivered by one input-pair tail
    pair: Bias
    g: float                    # S, one OTA into a floating load
    margins: Margins
    gain: float


def operating(tbl: dict, devices: dict[str, Device], corner: str, tail: float, code: int = -1) -> Operating:
    """One OTA at one corner and tail current, with the tail's loss at its low VDS taken in."""
    nfet, pfet = tbl["nfet_01v8", corner], tbl["pfet_01v8", corner]
    chosen = CORNERS[corner]
    pair, unit, load, cmfb = devices["pair"], devices["tail"], devices["load"], devices["cmfb"]
    tail_device = replace(unit, units=16)

    try:
        # tail at the pair's source, against its diode, which sits at VDS = VGS
        diode = bias(nfet, tail_device, tail, vds=0.8)
        diode = bias(nfet, tail_device, tail, vds=diode.vgs)
        at_diode = nfet.at(unit.length, diode.vgs, 0.0, vgs=diode.vgs)
        delivered, moved = tail, math.inf
        for _ in range(8):
            node = tail_node(nfet, pair, delivered / 2)
            at_node = nfet.at(unit.length, node.vsb, 0.0, vgs=diode.vgs)
            delivered, moved = tail * at_node.id_w / at_diode.id_w, abs(tail * at_node.id_w / at_diode.id_w - delivered)
            if moved < 1e-4 * tail:
                break
        else:
            raise SizingError(f"the tail current at {corner} did not settle in 8 steps (last step {moved * 1e9:.1f} nA)")
        tail_bias = bias(nfet, tail_device, delivered, vds=node.vsb)

        # CMFB: the PMOS diode sets the pair's drains, its tail runs at the unit's current density
        diode_p = bias(pfet, load, tail / 8, vds=1.0)
        diode_p = bias(pfet, load, tail / 8, vds=diode_p.vgs)
        drain = chosen.vdd - diode_p.vgs
        # Every CMFB device carries I_T/16 on a tail of two units, in both forms
        cm_node = tail_node(nfet, cmfb, tail / 16)
        cm_tail = bias(nfet, replace(unit, units=2), tail / 8, vds=cm_node.vsb)
        worst_cmfb = cm_node.vsb - saturation_voltage(cm_tail.gm_id, chosen.temp)
        cm_device = bias(nfet, cmfb, tail / 16, vds=max(drain - cm_node.vsb, gmid.VDS[0]), vsb=cm_node.vsb)
        worst_drain = drain - cm_node.vsb - saturation_voltage(cm_device.gm_id, chosen.temp)

        load_bias = bias(pfet, replace(load, units=4), delivered / 2, vds=chosen.vdd - VCM - CM_LOW)
    except (gmid.TableError, ValueError) as error:
        if isinstance(error, SizingError):
            raise
        raise SizingError(f"corner {corner}, tail {tail * 1e6:.2f} uA: {error}") from None

    margins = Margins(corner, code, node.vsb, node.vsb - saturation_voltage(tail_bias.gm_id, chosen.temp), worst_cmfb,
                      worst_drain, chosen.vdd - VCM - CM_LOW - saturation_voltage(load_bias.gm_id, chosen.temp),
                      delivered / tail)
    return Operating(corner, delivered, node, node.gm / 2, margins, dc_gain(tbl, pair, load, corner, delivered))


# CAPACITANCE
@dataclass(frozen=True)
class Nodes:
    """Capacitance of the filter's nodes at one corner: floating across BP and LP, grounded per wire at HP."""

    c1: float                   # MIM units of C1 alone
    c2: float
    bp: float                   # everything across BP, C1 included
    lp: float
    hp_wire: float


def compensation_unit(terms: MimTerms, target: float, units: int = COMPENSATION_UNITS) -> float:
    """The side (um) of the square MIM unit of which `units` give `target`, to the 5 nm grid and at least 2 um."""
    side = math.sqrt(target / units / terms.area) - terms.edge
    return max(2.0, round(round(side / 0.005) * 0.005, 3))


def own_capacitance(tbl: dict, devices: dict[str, Device], corner: str, tail: float, form: str,
                    compensation: float) -> float:
    """What one OTA of a form puts on one of its output wires: its compensation capacitor, the drains of its pairs and
    loads, and the CMFB gate that senses the wire.

    The compensation capacitor runs to the OTA's own PG, which the differential signal sees as ground.
    """
    if form not in FORMS:
        raise ValueError(f"form {form!r} is not one of {', '.join(FORMS)}")
    nfet, pfet = tbl["nfet_01v8", corner], tbl["pfet_01v8", corner]
    pairs = FORMS[form]
    pair = tail_node(nfet, devices["pair"], tail / 2)
    sense = tail_node(nfet, devices["cmfb"], tail / 16)
    load = bias(pfet, replace(devices["load"], units=4 * pairs), pairs * tail / 2, vds=CORNERS[corner].vdd - VCM)
    return compensation + pairs * pair.cdd + load.cdd + sense.cgg


def output_capacitance(tbl: dict, devices: dict[str, Device], corner: str, tail: float, form: str, compensation: float,
                       allowance: float = WIRE_ALLOWANCE) -> float:
    """Grounded capacitance of one output wire from the OTA itself and its routing, for the OTA's own benches."""
    return own_capacitance(tbl, devices, corner, tail, form, compensation) + allowance


def wire_capacitance(tbl: dict, devices: dict[str, Device], corner: str, tail: float, choices: Choices,
                     compensation: dict[str, float]) -> dict[str, float]:
    """Grounded capacitance of one wire of HP, BP and LP, before the MIM array: what every OTA that drives the node
    puts on it, the gates that the node drives and an allowance for routing. `compensation` holds Cc per wire by form."""
    gate = tail_node(tbl["nfet_01v8", corner], devices["pair"], tail / 2).cgg
    own = {form: own_capacitance(tbl, devices, corner, tail, form, compensation[form]) for form in FORMS}
    allowance = choices.wire_allowance if choices.nodes == "drawn" else 0.0
    return {
        # OTA 1 and OTA 2, and the pairs of OTA 3 and OTA 2
        "HP": 2 * own["ota2"] + 2 * gate + allowance,
        # OTA 3, and the pairs of OTA 4 and OTA 2
        "BP": own["ota1"] + 2 * gate + allowance,
        # OTA 4, the pair of OTA 1 and the bench
        "LP": own["ota1"] + gate + allowance + BENCH_LOAD,
    }


def mim_wiring(size: float, c2_units: int) -> dict[str, float]:
    """The reference's wiring, scaled with the unit's side and, for C2, with its unit count."""
    scale = {"C1": size / MIM_REFERENCE_SIZE, "C2": size / MIM_REFERENCE_SIZE * c2_units / MIM_REFERENCE_UNITS}
    return {name: MIM_COUPLING[name] * scale[name] for name in MIM_COUPLING} | \
           {f"{name} ground": MIM_GROUND[name] * scale[name] for name in MIM_GROUND}


def nodes(terms: MimTerms, size: float, wires: dict[str, float], c2_units: int, drawn: bool = True) -> Nodes:
    c1 = C1_UNITS * mim_capacitance(terms, size, size)
    c2 = c2_units * mim_capacitance(terms, size, size)
    wiring = mim_wiring(size, c2_units) if drawn else dict.fromkeys(("C1", "C2", "C1 ground", "C2 ground"), 0.0)
    bp = c1 + wiring["C1"] + (wires["BP"] + wiring["C1 ground"]) / 2
    lp = c2 + wiring["C2"] + (wires["LP"] + wiring["C2 ground"]) / 2
    return Nodes(c1, c2, bp, lp, wires["HP"])


# MEASUREMENT
@cache
def _lowpass_terms():
    """The lowpass with C_HP as a constant numerator over a polynomial in s, both compiled."""
    import sympy

    numerator, denominator = sympy.fraction(sympy.cancel(sympy.together(
        formulas.transfer_functions(hp_capacitor=True)["lowpass"])))
    if formulas.s in numerator.free_symbols:
        raise SizingError(f"the lowpass has zeros ({numerator}), so its phase is not read from the denominator alone")
    arguments = [*formulas.GM, formulas.C1, formulas.C2, formulas.C_HP]
    coefficients = sympy.Poly(denominator, formulas.s).all_coeffs()[::-1]
    return sympy.lambdify(arguments, numerator), [sympy.lambdify(arguments, term) for term in coefficients]


def measure(g: float, node: Nodes) -> tuple[float, float]:
    """f0 and Q of the lowpass as the trim bench takes them: the -90 degree phase crossing, and the gain there over
    the gain at 10 kHz.

    With a constant numerator the phase is -90 degrees where the real part of the denominator at s = jw vanishes,
    a0 - a2 w^2 = 0 up to third order, so f0 follows from two coefficients.
    """
    numerator, coefficients = _lowpass_terms()
    arguments = (2 * g,) * 4 + (node.bp, node.lp, node.hp_wire)
    terms = [float(term(*arguments)) for term in coefficients]
    if len(terms) > 4 or not (terms[0] > 0 and terms[2] > 0):
        raise SizingError(f"the lowpass denominator {terms} has no single -90 degree crossing")

    def gain(omega: float) -> float:
        return abs(float(numerator(*arguments)) / sum(term * (1j * omega) ** power for power, term in enumerate(terms)))

    omega = math.sqrt(terms[0] / terms[2])
    f0 = omega / (2 * math.pi)
    if not 1e5 < f0 < 1e9:
        raise SizingError(f"the lowpass crosses -90 degrees at {f0:g} Hz, outside 100 kHz to 1 GHz")
    return f0, gain(omega) / gain(2 * math.pi * 1e4)


# NOISE
def density(frequencies: np.ndarray, table_frequencies: tuple[float, ...], values: tuple[float, ...]) -> np.ndarray:
    """A noise density between the table's frequencies, straight on log-log axes, and held flat beyond them."""
    return np.exp(np.interp(np.log(frequencies), np.log(table_frequencies), np.log(values)))


def current_noise(tbl: dict, devices: dict[str, Device], tail: float, corner: str,
                  frequencies: np.ndarray) -> tuple[Bias, np.ndarray, np.ndarray]:
    """The pair's operating point and the differential output current density (A2/Hz) of an OTA with one pair on
    four load units per side, and of one with two pairs on eight.

    Each device's drain noise reaches the floating node as half of it, so a device adds gm^2 Svg / 4 to the
    differential current of its OTA. Tails and CMFB act on the common mode and are left out.
    """
    nfet, pfet = tbl["nfet_01v8", corner], tbl["pfet_01v8", corner]
    chosen = CORNERS[corner]
    pair = tail_node(nfet, devices["pair"], tail / 2)
    single = bias(pfet, replace(devices["load"], units=4), tail / 2, vds=chosen.vdd - VCM)
    double = bias(pfet, replace(devices["load"], units=8), tail, vds=chosen.vdd - VCM)
    table_frequencies = gmid.FREQUENCIES

    pair_current = pair.gm ** 2 * density(frequencies, table_frequencies, pair.noise) / 4
    one = 2 * pair_current + 2 * single.gm ** 2 * density(frequencies, table_frequencies, single.noise) / 4
    two = 4 * pair_current + 2 * double.gm ** 2 * density(frequencies, table_frequencies, double.noise) / 4
    return pair, one, two


def output_noise(tbl: dict, devices: dict[str, Device], g: float, node: Nodes, tail: float, corner: str = "tt",
                 points: int = 400) -> float:
    """Differential output noise (Vrms) from 10 kHz to 100 MHz, flicker included."""
    frequencies = np.geomspace(*NOISE_BAND, points)
    _, one, two = current_noise(tbl, devices, tail, corner, frequencies)

    values = dict(g=g, bp=node.bp, lp=node.lp, hp_wire=node.hp_wire)
    total = (np.abs(formulas.injection(frequencies, "HP", **values)) ** 2 * 2 * two
             + np.abs(formulas.injection(frequencies, "BP", **values)) ** 2 * one
             + np.abs(formulas.injection(frequencies, "LP", **values)) ** 2 * one)
    return math.sqrt(float(np.trapezoid(total, frequencies)))


def input_noise(tbl: dict, devices: dict[str, Device], tail: float, corner: str, points: int = 400) -> dict[str, float]:
    """Noise (Vrms, 10 kHz to 100 MHz, flicker included) of one OTA referred to the differential input of one of its
    pairs, for the one-pair form (ota1) and the two-pair form (ota2)."""
    frequencies = np.geomspace(*NOISE_BAND, points)
    pair, one, two = current_noise(tbl, devices, tail, corner, frequencies)
    g = pair.gm / 2
    return {name: math.sqrt(float(np.trapezoid(current / g ** 2, frequencies))) for name, current in (("ota1", one), ("ota2", two))}


# DISTORTION
def pair_transfer(table, pair: Device, tail: float, vds: float, vsb: float):
    """The differential output current of one pair against its differential input, with the tail held fixed.

    log(ID) is fitted with a fifth-order polynomial over 0.2 V either side of the bias, since the table's own
    interpolation has kinks at every grid point that would read as distortion.
    """
    centre = table.at(pair.length, vds, vsb, id_w=tail / 2 / pair.total_width).vgs
    grid = [vgs for vgs in gmid.VGS if abs(vgs - centre) <= 0.2]
    fit = np.polynomial.Polynomial.fit(grid, [math.log(table.at(pair.length, vds, vsb, vgs=vgs).id_w) for vgs in grid], 5)

    def output(inputs):
        half = np.asarray(inputs, dtype=float) / 2
        low, high = np.full(half.shape, grid[0]), np.full(half.shape, grid[-1])
        for _ in range(60):
            gate = (low + high) / 2
            above = pair.total_width * (np.exp(fit(gate + half)) + np.exp(fit(gate - half))) > tail
            high, low = np.where(above, gate, high), np.where(above, low, gate)
        gate = (low + high) / 2
        return pair.total_width * (np.exp(fit(gate + half)) - np.exp(fit(gate - half))) / 2

    return output


def distortion(tbl: dict, devices: dict[str, Device], node: Nodes, tail: float, corner: str, points: int = 64) -> float:
    """THD (dB) of the lowpass at 1 MHz and 100 mVpp differential, each pair taken with its own nonlinearity.

    Each OTA's current is replaced by the pairs' large-signal transfer in the node equations, and what it adds beyond
    G times its input is carried to the output through the transimpedance of its node at each harmonic. The IN pair
    of OTA 1 sees the whole input, and its distortion is cancelled only by that of the LP pair beside it.
    """
    pair = tail_node(tbl["nfet_01v8", corner], devices["pair"], tail / 2)
    transfer = pair_transfer(tbl["nfet_01v8", corner], devices["pair"], tail, pair.vds, pair.vsb)
    g = float(transfer(1e-4)) / 1e-4
    values = formulas.equal_ota_values(g, node.bp, node.lp, node.hp_wire)
    responses = formulas.transfer_functions(hp_capacitor=True)
    phasors = {"in": THD_AMPLITUDE}
    for name, response in (("hp", "highpass"), ("bp", "bandpass"), ("lp", "lowpass")):
        phasors[name] = THD_AMPLITUDE * formulas.evaluate(responses[response], [THD_FREQUENCY], values)[0]

    angle = 2 * np.pi * np.arange(points) / points
    wave = {name: np.real(phasor * np.exp(1j * angle)) for name, phasor in phasors.items()}
    rest = {name: transfer(value) - g * value for name, value in wave.items()}
    injected = {"HP": rest["in"] - rest["lp"] + rest["bp"] - rest["hp"], "BP": -rest["hp"], "LP": -rest["bp"]}

    power = 0.0
    for harmonic in HARMONICS:
        phase = np.exp(-1j * harmonic * angle)
        output = sum(formulas.injection(harmonic * THD_FREQUENCY, name, g, node.bp, node.lp, node.hp_wire)
                     * 2 * np.mean(current * phase) for name, current in injected.items())
        power += abs(output) ** 2
    return 10 * math.log10(power / abs(phasors["lp"]) ** 2)


# SIZING
@dataclass(frozen=True)
class Sizing:
    stage: str
    choices: Choices
    devices: dict[str, Device]
    tail_at_16: float           # A of one tail at code 16, before the DAC's quantization
    c2_units: int
    base: int
    iref_units: int             # DAC cells in the IREF diode
    step: float                 # A of one tail per code
    unit_size: float            # um, MIM unit
    nodes: dict[str, Nodes]
    trims: dict[str, Trim]
    margins: list[Margins]
    gains: dict[str, float]
    g: float                    # S at tt, code 16
    g_trimmed: float            # S at tt, trimmed code
    noise: dict[str, float]     # Vrms at each corner's trimmed code
    thd: dict[str, float]       # dB at each corner's trimmed code
    compensation_size: dict[str, float]     # um, MIM unit of the CM compensation, by form
    compensation: dict[str, dict[str, float]]   # F per output wire and OTA, by corner and form
    g_16: dict[str, float]      # S of one OTA at code 16, by corner
    failures: tuple[str, ...] = field(default=())
    missed: tuple[str, ...] = field(default=())    # short names of the failures
    candidates: tuple["Sizing", ...] = field(default=(), repr=False)
    rejected: tuple[tuple[Device, float, str], ...] = field(default=(), repr=False)   # pair, tail and why
    ota_noise: dict[str, dict[str, float]] = field(default_factory=dict)    # Vrms at one pair's input, code 16, by corner
    ota_output: dict[str, dict[str, float]] = field(default_factory=dict)   # F on one output wire, code 16, by corner

    def tail(self, code: float) -> float:
        return self.step * (self.base + code)

    @property
    def dac_cell(self) -> float:
        return self.step / 4

    @property
    def currents(self) -> list[tuple[Branch, float]]:
        return [(branch, branch.current(self.tail(16))) for branch in self.choices.branches]

    @property
    def total(self) -> float:
        return supply_current(self.tail(16), self.choices.branches)

    @property
    def q(self) -> dict[str, float]:
        return {name: trim.q[trim.code] for name, trim in self.trims.items()}


def unit_for(target_g: float, terms: MimTerms, wires: dict[str, float], c2_units: int, drawn: bool = True) -> float:
    """The MIM unit that puts f0 at F0 for a given G, to the 5 nm grid."""
    low, high = 2.0, 30.0
    for _ in range(40):
        middle = (low + high) / 2
        f0, _ = measure(target_g, nodes(terms, middle, wires, c2_units, drawn))
        if f0 > F0:
            low = middle
        else:
            high = middle
    size = round(round((low + high) / 2 / 0.005) * 0.005, 3)
    if not 2.0 < size < 30.0:
        raise SizingError(f"the MIM unit for G = {target_g * 1e6:.1f} uS comes to {size} um, outside 2 to 30 um")
    return size


def trial(tbl: dict, devices: dict[str, Device], tail_at_16: float, c2_units: int, base: int, choices: Choices,
          library: Path) -> Sizing:
    """One set of devices and one base B: the IREF diode count, the MIM unit that centres tt at TT_CODE, the trim
    tables, and the noise and distortion at every corner's trimmed code."""
    step = tail_at_16 / (base + 16)
    iref_units = max(1, round(IREF / (step / 4)))
    step = 4 * IREF / iref_units

    terms = {name: mim_terms(library, name) for name in CORNERS}
    compensation_size = {form: compensation_unit(terms["tt"], target) for form, target in COMPENSATION.items()}
    compensation = {name: {form: COMPENSATION_UNITS * mim_capacitance(terms[name], side, side)
                           for form, side in compensation_size.items()} for name in CORNERS}
    wires = {name: wire_capacitance(tbl, devices, name, step * (base + TT_CODE), choices, compensation[name])
             for name in CORNERS}
    centre = operating(tbl, devices, "tt", step * (base + TT_CODE))
    drawn = choices.nodes == "drawn"
    size = unit_for(centre.g, terms["tt"], wires["tt"], c2_units, drawn)
    node = {name: nodes(terms[name], size, wires[name], c2_units, drawn) for name in CORNERS}

    trims, margins, gains, noise, thd, g_16 = {}, [], {}, {}, {}, {}
    for name in CORNERS:
        points = [operating(tbl, devices, name, step * (base + code), code) for code in range(CODES)]
        g_16[name] = points[16].g
        measured = [measure(point.g, node[name]) for point in points]
        trims[name] = Trim(name, tuple(f0 for f0, _ in measured), tuple(q for _, q in measured))
        margins += [points[0].margins, points[-1].margins]
        gains[name] = min(point.gain for point in points)

        trimmed = points[trims[name].code]
        noise[name] = output_noise(tbl, devices, trimmed.g, node[name], trimmed.tail, name)
        thd[name] = distortion(tbl, devices, node[name], trimmed.tail, name)

    return Sizing("schematic", choices, devices, tail_at_16, c2_units, base, iref_units, step, size, node, trims, margins, gains,
                  operating(tbl, devices, "tt", step * (base + 16)).g,
                  operating(tbl, devices, "tt", step * (base + trims["tt"].code)).g, noise, thd, compensation_size,
                  compensation, g_16)


def failures(sizing: Sizing, stage: str) -> list[tuple[str, str]]:
    """Every limit that the sizing misses, as a short name and the message."""
    checks = {"supply": lambda: check_supply(sizing.total), "trim ends": lambda: check_ends(sizing.trims, stage),
              "half-step": lambda: check_half_step(sizing.trims), "VDS margin": lambda: check_margins(sizing.margins),
              "THD": lambda: check_distortion(sizing.thd), "Q": lambda: check_q(sizing.q),
              "DC gain": lambda: check_gain(sizing.gains)}
    found = []
    for name, check in checks.items():
        try:
            check()
        except SizingError as error:
            found.append((name, str(error)))
    return found


def check_gain(gains: dict[str, float], limit: float = MIN_GAIN) -> None:
    if not gains:
        raise SizingError("no corner's DC gain was given")
    worst = min(gains, key=gains.get)
    if not gains[worst] >= limit:
        raise SizingError(f"the DC gain at {worst} falls to {gains[worst]:.1f}, under {limit:g}")


def check_distortion(thd: dict[str, float], limit: float = THD_TARGET) -> None:
    if not thd:
        raise SizingError("no corner's distortion was given")
    worst = max(thd, key=thd.get)
    if not thd[worst] <= limit:
        raise SizingError(f"the estimated THD at {worst} is {thd[worst]:.1f} dB, above the {limit:.0f} dB that leaves "
                          f"{THD_LIMIT - limit:.0f} dB to the {THD_LIMIT:.0f} dB limit")


def check_q(q: dict[str, float], window: tuple[float, float] = Q_WINDOW, margin: float = Q_MARGIN) -> None:
    if not q:
        raise SizingError("no corner's Q was given")
    low, high = window[0] * (1 + margin), window[1] * (1 - margin)
    outside = {corner: max(low - value, value - high) if math.isfinite(value) else math.inf for corner, value in q.items()}
    worst = max(outside, key=outside.get)
    if outside[worst] > 0:
        raise SizingError(f"Q at {worst} is {q[worst]:.4f}, outside {low:.4f} to {high:.4f}, which keeps "
                          f"{100 * margin:.0f} % to the limits {window[0]} and {window[1]}")


def preferred(candidates: list[Sizing]) -> Sizing:
    """Of the candidates that meet every limit and keep the supply under SUPPLY_TARGET, the lowest current that meets
    the noise limit at every corner. Where none does, the lowest current within NOISE_SPREAD of the lowest noise.
    Without any such candidate, the one that misses the fewest limits, then the least distortion."""
    if not candidates:
        raise SizingError("no candidate was sized")
    noise = lambda item: max(item.noise.values())
    usable = [item for item in candidates if not item.failures and item.total <= SUPPLY_TARGET]
    quiet = [item for item in usable if noise(item) <= NOISE_LIMIT]
    if quiet:
        return min(quiet, key=lambda item: (item.total, noise(item)))
    if usable:
        least = min(noise(item) for item in usable)
        return min((item for item in usable if noise(item) <= least * (1 + NOISE_SPREAD)),
                   key=lambda item: (item.total, noise(item)))
    return min(candidates, key=lambda item: (len(item.failures), max(item.thd.values())))


def size(choices: Choices = Choices(), stage: str = "schematic", folder: Path | None = None,
         library: Path | None = None) -> Sizing:
    """Size the filter.

    Each candidate (tail current, pair length and gate area, C2 units) is tried at a few bases and keeps its best.
    For the preferred candidate every base is tried, and of those that meet every limit the one furthest inside its
    nearest limit is kept: a low base widens the trim range and a high one narrows the steps.
    """
    if stage not in END_MARGIN:
        raise ValueError(f"stage {stage!r} is not one of {', '.join(END_MARGIN)}")
    if not choices.bases or not choices.screen_bases:
        raise SizingError("no base B was given")
    library = library or default_library()
    tbl = tables(folder)

    candidates, rejected = [], []
    weighed = replace(choices, nodes="drawn")
    for tail in choices.tails:
        for length in choices.pair_lengths:
            for area in choices.pair_areas:
                devices = size_devices(tbl, tail, area, length)
                for c2_units in choices.c2_units:
                    try:
                        best = best_base(tbl, devices, tail, c2_units, choices.screen_bases, weighed, library, stage)
                    except SizingError as error:
                        rejected.append((devices["pair"], tail, str(error)))
                        continue
                    candidates.append(best)
    if not candidates:
        raise SizingError("no candidate could be sized: " + "; ".join(reason for _, _, reason in rejected[:3]))

    chosen = preferred(candidates)
    best = best_base(tbl, chosen.devices, chosen.tail_at_16, chosen.c2_units, choices.bases, choices, library, stage)

    # one OTA's noise and output capacitance for its own benches, of the kept sizing alone
    ota_noise = {name: input_noise(tbl, best.devices, operating(tbl, best.devices, name, best.tail(16)).tail, name)
                 for name in CORNERS}
    ota_output = {name: {form: output_capacitance(tbl, best.devices, name, best.tail(16), form, best.compensation[name][form],
                                                  choices.wire_allowance) for form in FORMS} for name in CORNERS}
    return replace(best, candidates=tuple(candidates), rejected=tuple(rejected), ota_noise=ota_noise, ota_output=ota_output)


def best_base(tbl: dict, devices: dict[str, Device], tail: float, c2_units: int, bases: tuple[int, ...],
              choices: Choices, library: Path, stage: str) -> Sizing:
    trials = []
    for base in bases:
        sizing = trial(tbl, devices, tail, c2_units, base, choices, library)
        found = failures(sizing, stage)
        trials.append((not found, slack(sizing, stage), replace(sizing, stage=stage, failures=tuple(text for _, text in found),
                                                                 missed=tuple(name for name, _ in found))))
    return max(trials, key=lambda item: (item[0], item[1]))[2]


def slack(sizing: Sizing, stage: str) -> float:
    """The distance (share of f0) to the nearest of the end and half-step limits."""
    trims = sizing.trims.values()
    return min(min(trim.top for trim in trims) - END_MARGIN[stage], min(trim.bottom for trim in trims) - END_MARGIN[stage],
               HALF_STEP_LIMIT - max(trim.half_step for trim in trims))


@cache
def default() -> Sizing:
    """The schematic sizing from the committed tables, once per process."""
    return size()


def checked(sizing: Sizing) -> Sizing:
    if sizing.failures:
        raise SizingError(f"the {sizing.stage} sizing with B = {sizing.base} fails: " + "; ".join(sizing.failures))
    return sizing


# REPORT
def _rst_table(rows: list[list[str]], header: list[str]) -> list[str]:
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines += [f"   * - {row[0]}", *[f"     - {cell}" for cell in row[1:]]]
    return lines + [""]


def report(sizing: Sizing, command: str) -> str:
    """The sizing's figures as reStructuredText tables."""
    devices = sizing.devices
    lines = [f".. Generated by ``{command}``. Do not edit.", "",
             f"Every figure below is printed by ``{command}`` from the committed gm/ID tables.", ""]

    lines += ["Values", "~~~~~~", ""]
    tt = sizing.nodes["tt"]
    values = [
        ["G of one OTA at code 16, tt", f"{sizing.g * 1e6:.1f} uS"],
        ["G of one OTA at the trimmed code, tt", f"{sizing.g_trimmed * 1e6:.1f} uS"],
        ["tail current at code 16", f"{sizing.tail(16) * 1e6:.2f} uA (sized for {sizing.tail_at_16 * 1e6:g} uA)"],
        ["base B", f"{sizing.base}"],
        ["tail current per code", f"{sizing.step * 1e9:.1f} nA"],
        ["DAC cell current (tail mirror 1:4)", f"{sizing.dac_cell * 1e9:.1f} nA"],
        ["DAC cells in the IREF diode", f"{sizing.iref_units}"],
        ["MIM unit", f"{sizing.unit_size:.3f} um"],
        ["C1 and C2 in MIM units", f"{C1_UNITS} and {sizing.c2_units}"],
        ["C1 and C2 (MIM units alone, tt)", f"{tt.c1 * 1e12:.4f} pF, {tt.c2 * 1e12:.4f} pF"],
        ["across BP and LP with wiring and gates, tt", f"{tt.bp * 1e12:.4f} pF, {tt.lp * 1e12:.4f} pF"],
        ["HP per wire, tt", f"{tt.hp_wire * 1e15:.1f} fF"],
    ]
    for form, label in (("ota1", "one pair (OTA 3 and OTA 4)"), ("ota2", "two pairs (OTA 1 and OTA 2)")):
        values.append([f"CM compensation per output wire, {label}",
                       f"{COMPENSATION_UNITS} MIM units of {sizing.compensation_size[form]:.3f} um, "
                       f"{sizing.compensation['tt'][form] * 1e15:.1f} fF at tt"])
    lines += _rst_table(values, ["quantity", "value"])

    lines += ["Devices", "~~~~~~~", ""]
    rows = [[device.role, device.model, f"{device.width:g}", f"{device.length:g}", f"{device.fingers}", f"{device.units}"]
            for device in (devices["pair"], devices["tail"], devices["load"], devices["cmfb"])]
    lines += _rst_table(rows, ["role", "model", "W per finger (um)", "L (um)", "fingers", "units"])

    lines += ["Current at code 16, tt", "~~~~~~~~~~~~~~~~~~~~~~", ""]
    rows = [[branch.name, f"{branch.count}", f"{current * 1e6:.2f} uA"] for branch, current in sizing.currents]
    lines += _rst_table(rows + [["total", "", f"{sizing.total * 1e6:.2f} uA"]], ["branch", "count", "current"])

    lines += ["Trim", "~~~~", ""]
    rows = [[name, f"{trim.code}", f"{trim.f0[0] / 1e6:.3f}", f"{trim.f0[trim.code] / 1e6:.3f}", f"{trim.f0[-1] / 1e6:.3f}",
             f"{100 * trim.bottom:.1f} %", f"{100 * trim.top:.1f} %", f"{100 * trim.half_step:.2f} %"]
            for name, trim in sizing.trims.items()]
    lines += _rst_table(rows, ["corner", "code", "f0 at 0 (MHz)", "f0 trimmed", "f0 at 31", "below at 0", "beyond at 31",
                           "half-step"])

    lines += ["At the trimmed code", "~~~~~~~~~~~~~~~~~~~", ""]
    rows = [[name, f"{sizing.q[name]:.4f}", f"{sizing.gains[name]:.0f}", f"{sizing.thd[name]:.1f} dB",
             f"{sizing.noise[name] * 1e6:.1f} uVrms"] for name in sizing.trims]
    lines += _rst_table(rows, ["corner", "Q", "DC gain (lowest code)", "THD, 1 MHz, 100 mVpp",
                               "output noise, 10 kHz to 100 MHz"])

    lines += ["One OTA at code 16", "~~~~~~~~~~~~~~~~~~", "",
              "The noise is referred to the differential input of one pair and integrated from 10 kHz to 100 MHz. The "
              "output capacitance is that of one output wire from the OTA itself and the routing allowance.", ""]
    rows = [[name, f"{sizing.g_16[name] * 1e6:.1f} uS",
             *[f"{sizing.ota_noise[name][form] * 1e6:.1f} uVrms" for form in FORMS],
             *[f"{sizing.ota_output[name][form] * 1e15:.1f} fF" for form in FORMS]] for name in sizing.trims]
    lines += _rst_table(rows, ["corner", "G", "noise, one pair on 4 load units", "noise, two pairs on 8 load units",
                               "output C, one pair", "output C, two pairs"])

    lines += ["Margins", "~~~~~~~", ""]
    rows = [[margin.corner, f"{margin.code}", f"{1e3 * margin.tail_node:.0f}", f"{1e3 * margin.tail:.0f}",
             f"{1e3 * margin.cmfb_tail:.0f}", f"{1e3 * margin.cmfb_drain:.0f}", f"{1e3 * margin.load:.0f}",
             f"{100 * margin.tail_current:.1f} %"] for margin in sizing.margins]
    lines += _rst_table(rows, ["corner", "code", "tail node (mV)", "tail (mV)", "CMFB tail (mV)", "CMFB pair (mV)",
                           "load (mV)", "tail current delivered"])

    bases = ", ".join(str(base) for base in sizing.choices.screen_bases)
    lines += ["Candidates", "~~~~~~~~~~", "",
              f"Each candidate is sized at B = {bases} and shown at its best. The one kept is marked.", ""]
    rows = []
    for item in sizing.candidates:
        pair = item.devices["pair"]
        kept = item.devices == devices and item.tail_at_16 == sizing.tail_at_16 and item.c2_units == sizing.c2_units
        rows.append([f"{pair.length:g}", f"{pair.total_width:g}", f"{item.tail_at_16 * 1e6:g}", f"{item.c2_units}",
                     f"{item.base}", f"{item.total * 1e6:.1f}",
                     f"{max(item.thd.values()):.1f}", f"{max(item.noise.values()) * 1e6:.1f}", f"{max(item.q.values()):.4f}",
                     "kept" if kept else ("meets every limit" if not item.missed else "misses " + ", ".join(item.missed))])
    for pair, tail, reason in sizing.rejected:
        rows.append([f"{pair.length:g}", f"{pair.total_width:g}", f"{tail * 1e6:g}", "", "", "", "", "", "", reason])
    lines += _rst_table(rows, ["pair L (um)", "pair W (um)", "tail at 16 (uA)", "C2 units", "B", "supply (uA)",
                               "worst THD (dB)",
                               "worst noise (uVrms)", "highest Q", ""])

    state = "meets every limit" if not sizing.failures else "fails: " + "; ".join(sizing.failures)
    return "\n".join(lines + [f"The {sizing.stage} sizing {state}.", ""])


# KEPT SIZING
def kept_text(sizing: Sizing, command: str) -> str:
    """The sizing that the blocks are drawn from, in the form that tidegen.design.kept reads."""
    lines = [f"# Generated by `{command}`. Do not edit.",
             f"base = {sizing.base}",
             f"tail_step_na = {sizing.step * 1e9:.3f}",
             f"c1_pf = {sizing.nodes['tt'].c1 * 1e12:.4f}",
             f"mim_unit_um = {sizing.unit_size:g}",
             f"c1_units = {C1_UNITS}",
             f"c2_units = {sizing.c2_units}", "", "[compensation]"]
    for form in FORMS:
        lines += [f"{form}_units = {COMPENSATION_UNITS}", f"{form}_unit_um = {sizing.compensation_size[form]:g}",
                  f"{form}_ff = {sizing.compensation['tt'][form] * 1e15:.2f}"]
    lines += ["", "[g_us]"]
    lines += [f"{name} = {value * 1e6:.2f}" for name, value in sizing.g_16.items()]
    lines += ["", "[noise_uvrms]"]
    lines += [f"{form}_{name} = {noise[form] * 1e6:.2f}" for form in FORMS for name, noise in sizing.ota_noise.items()]
    lines += ["", "[output_ff]"]
    lines += [f"{form}_{name} = {output[form] * 1e15:.2f}" for form in FORMS for name, output in sizing.ota_output.items()]
    lines += ["", "[tail_node_mv]"]
    lines += [f"{margin.corner}_code{margin.code} = {margin.tail_node * 1e3:.1f}" for margin in sizing.margins]
    lines += ["", "[tail_delivered]"]
    lines += [f"{margin.corner}_code{margin.code} = {margin.tail_current:.4f}" for margin in sizing.margins]
    for role in ("pair", "tail", "load", "cmfb"):
        device = sizing.devices[role]
        lines += ["", f"[part.{role}]", f'model = "{device.model}"', f"width = {device.width:g}", f"length = {device.length:g}",
                  f"fingers = {device.fingers}", f"units = {device.units}"]
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m tidegen.design.sizing", description="Size the gm-C biquad.")
    parser.add_argument("--stage", choices=sorted(END_MARGIN), default="schematic")
    parser.add_argument("--nodes", choices=("drawn", "schematic"), default="drawn",
                        help="centre the kept candidate on the nodes of the drawn block or of the schematic (default: %(default)s)")
    parser.add_argument("--tables", type=Path, help="folder of the gm/ID tables")
    parser.add_argument("--out", type=Path, help="write the report here as well")
    parser.add_argument("--kept", type=Path, help="write the sizing that the blocks are drawn from here")
    options = parser.parse_args(argv)

    try:
        sizing = size(Choices(nodes=options.nodes), stage=options.stage, folder=options.tables)
    except SizingError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    command = "python -m tidegen.design.sizing" + (f" --stage {options.stage}" if options.stage != "schematic" else "") + \
        (f" --nodes {options.nodes}" if options.nodes != "drawn" else "")
    text = report(sizing, command)
    print(text)
    if options.out:
        options.out.write_text(text)

    # A sizing that misses a limit is reported but never kept, so no block is drawn from it
    if options.kept:
        if sizing.failures:
            print(f"sizing: {options.kept} is left as it was, since the sizing fails", file=sys.stderr)
        else:
            options.kept.write_text(kept_text(sizing, f"{command} --kept {options.kept}"))
    return 1 if sizing.failures else 0


if __name__ == "__main__":
    sys.exit(main())
