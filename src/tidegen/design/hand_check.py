from __future__ import annotations

import argparse
import math
import sys
import tempfile
from dataclasses import dataclass, replace
from pathlib import Path

from tidegen.blocks.ota import LOAD_UNITS
from tidegen.blocks.trim_dac import bits_of
from tidegen.design import extraction, kept, sizing
from tidegen.design.corners import CORNERS, default_library, header, mim_capacitance, mim_terms
from tidegen.design.pelgrom import SimulationError, run_ngspice
from tidegen.design.logs import read_figures
from tidegen.tech.sky130 import KitError

NETLIST = Path(__file__).resolve().parents[3] / "build" / "spice" / "biquad.spice"
FREQUENCY = 10e6            # Hz at which |G| is taken
PAIR_TOLERANCE = 0.01       # the two pairs of ota2 against each other
F0_TOLERANCE = 0.10         # hand f0 against the schematic's
VCM = sizing.VCM
IREF = 10e-6
LOAD = sizing.BENCH_LOAD
POINTS_PER_DECADE = 100
SWEEP = (3e6, 30e6)


class HandCheckError(ValueError):
    """The hand check can't be made, or its figures disagree beyond their limit."""


# FORMULA
def f0_and_q(g1: float, g2: float, g3: float, g4: float, c1: float, c2: float) -> tuple[float, float]:
    """f0 (Hz) and Q of the four-OTA lowpass, with C1 and C2 the whole capacitance across BP and LP."""
    values = (g1, g2, g3, g4, c1, c2)
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise HandCheckError(f"G1 to G4 and C1, C2 must be positive, not {values}")
    f0 = math.sqrt(g1 * g3 * g4 / (g2 * c1 * c2)) / (2 * math.pi)
    q = math.sqrt(g1 * g4 * c1 / (g2 * g3 * c2))
    return f0, q


def short_f0(g: float, c1_mim: float) -> float:
    """The earlier short form G / (sqrt(2) C1), which holds only for C2 = 2 C1 on ideal nodes."""
    return g / (math.sqrt(2) * c1_mim) / (2 * math.pi)


# TRANSCONDUCTANCE
@dataclass(frozen=True)
class Conductances:
    """|G| at FREQUENCY of the one-pair form and of each pair of the two-pair form (S)."""

    one_pair: float
    pair1: float
    pair2: float

    # OTA 1 and OTA 2 are the same cell on the same bias, so pair 1 serves as OTA 1's IN pair and OTA 2's BP pair, and
    # pair 2 as OTA 1's LP pair and OTA 2's HP pair
    @property
    def g1(self) -> float:
        return self.pair1

    @property
    def g2(self) -> float:
        return self.pair2

    @property
    def g3(self) -> float:
        return self.one_pair

    @property
    def g4(self) -> float:
        return self.one_pair


def check_pairs(pair1: float, pair2: float, tolerance: float = PAIR_TOLERANCE) -> None:
    """One G per OTA holds only while both pairs of the two-pair form agree."""
    difference = abs(pair1 / pair2 - 1)
    if not difference <= tolerance:
        raise HandCheckError(f"the pairs of ota2 give {pair1 * 1e6:.3f} and {pair2 * 1e6:.3f} uS, "
                             f"{100 * difference:.2f} % apart, over {100 * tolerance:g} %")


def fixture_lines(name: str, nb: str, fix: str, sizing_kept: kept.Kept) -> list[str]:
    """The FIX sink of the two-pair form: two tail units on the OTA's own NB, as the DAC draws it."""
    tail = sizing_kept.parts["tail"]
    return [f"X{name}{unit} {fix} {nb} 0 0 sky130_fd_pr__{tail.model} w={tail.width:g} l={tail.length:g}"
            for unit in "ab"]


def g_deck(corner: str, code: int, netlist: Path, models: list[str], sizing_kept: kept.Kept) -> str:
    """One OTA of each form and one of the two-pair form for each of its pairs, each on its own ideal bias at the
    code, with both outputs held at VCM by 0 V sources."""
    bits_of(code)           # refuses a code outside the DAC
    tail = sizing_kept.tail(code)
    lines = [f"Transconductance of ota1 and of each pair of ota2 at {corner}, code {code}", *models,
             f".include {netlist}",
             "Vdd vdd 0 {vdd}", f"Vcm vcm 0 {VCM}", "Vd vd 0 dc 0 ac 1",
             "Einp inp vcm vd 0 0.5", "Einn inn vcm vd 0 -0.5", ""]

    # ONE PAIR
    lines += ["* ONE PAIR", f"Inb1 vdd nb1 {tail / 16:.9g}", "Vop1 outp1 vcm 0", "Von1 outn1 vcm 0",
              "Xone inp inn outp1 outn1 vcm nb1 vdd 0 ota1", ""]

    # TWO PAIRS
    for index, inputs in ((2, "inp inn vcm vcm"), (3, "vcm vcm inp inn")):
        pair = index - 1
        lines += [f"* TWO PAIRS, PAIR {pair} DRIVEN", f"Inb{index} vdd nb{index} {tail / 16:.9g}",
                  *fixture_lines(f"fix{index}", f"nb{index}", f"fix{index}", sizing_kept),
                  f"Vop{index} outp{index} vcm 0", f"Von{index} outn{index} vcm 0",
                  f"Xtwo{pair} {inputs} outp{index} outn{index} vcm nb{index} fix{index} vdd 0 ota2", ""]

    # A source's current is positive where the circuit pushes current into its positive node, so the OTA's current
    # into OUTP is i(vop). Half the difference of both outputs is the current through a floating load.
    lines += [".control", "set num_threads=1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
              "let input = mag(v(inp)-v(inn))"]
    for index, name in ((1, "g_one_pair_us"), (2, "g_pair1_us"), (3, "g_pair2_us")):
        lines += [f"let {name} = 1e6*mag(i(vop{index})-i(von{index}))/2/input", f"print {name}"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def read_conductances(log: str, tolerance: float = PAIR_TOLERANCE) -> Conductances:
    figures = read_figures(log, ["g_one_pair_us", "g_pair1_us", "g_pair2_us"], error=HandCheckError)
    for name, value in figures.items():
        if not value > 0:
            raise HandCheckError(f"{name} is {value:g}, not a positive transconductance")
    found = Conductances(figures["g_one_pair_us"] * 1e-6, figures["g_pair1_us"] * 1e-6, figures["g_pair2_us"] * 1e-6)
    check_pairs(found.pair1, found.pair2, tolerance)
    return found


# CAPACITANCE
@dataclass(frozen=True)
class Node:
    """The capacitance across BP or LP: the MIM units, and half of what each wire carries to ground."""

    name: str
    mim: float
    wire: dict[str, float]      # F to ground on each wire, by term

    @property
    def total(self) -> float:
        return self.mim + sum(self.wire.values()) / 2


def devices_of(sizing_kept: kept.Kept) -> dict[str, sizing.Device]:
    return {role: sizing.Device(role, part.model, part.width, part.length, part.fingers, part.units)
            for role, part in sizing_kept.parts.items()}


def transistor_terms(tables: dict, devices: dict[str, sizing.Device], corner: str, tail: float, form: str) -> dict[str, float]:
    """What one OTA of a form puts on one output wire through its transistors: the drains of its pairs and loads, and
    the CMFB gate that senses the wire."""
    nfet, pfet = tables["nfet_01v8", corner], tables["pfet_01v8", corner]
    pairs = sizing.FORMS[form]
    pair = sizing.tail_node(nfet, devices["pair"], tail / 2)
    sense = sizing.tail_node(nfet, devices["cmfb"], tail / 16)
    load = sizing.bias(pfet, replace(devices["load"], units=LOAD_UNITS * pairs), pairs * tail / 2,
                       vds=CORNERS[corner].vdd - VCM)
    return {"pair drains": pairs * pair.cdd, "load drains": load.cdd, "CMFB gate": sense.cgg}


def node_terms(corner: str, code: int, sizing_kept: kept.Kept, library: Path,
               tables: dict | None = None) -> tuple[Node, Node, float]:
    """C1 on BP, C2 on LP and the grounded capacitance of each HP wire at one corner and code, from the sizing's node
    model with nodes="schematic" (no routing allowance and no wiring of the MIM array)."""
    bits_of(code)
    tables = tables or sizing.tables()
    devices = devices_of(sizing_kept)
    tail = sizing_kept.tail(code)
    terms = mim_terms(library, corner)
    compensation = {form: sizing_kept.compensation_for(pairs) for pairs, form in ((1, "ota1"), (2, "ota2"))}
    compensation = {form: part.units * mim_capacitance(terms, part.size, part.size) for form, part in compensation.items()}

    # ONE-PAIR OTA ON ITS OWN OUTPUT
    gate = sizing.tail_node(tables["nfet_01v8", corner], devices["pair"], tail / 2).cgg
    own = {"Cc": compensation["ota1"], **transistor_terms(tables, devices, corner, tail, "ota1")}

    # NODES
    # BP drives OTA 4's pair and OTA 2's BP pair, LP drives OTA 1's LP pair and carries the bench's load
    unit = mim_capacitance(terms, sizing_kept.mim_unit, sizing_kept.mim_unit)
    bp = Node("C1", sizing_kept.c1_units * unit, {**own, "pair gates": 2 * gate})
    lp = Node("C2", sizing_kept.c2_units * unit, {**own, "pair gates": gate, "bench load": LOAD})
    hp = sizing.wire_capacitance(tables, devices, corner, tail, sizing.Choices(nodes="schematic"), compensation)["HP"]
    return bp, lp, float(hp)


@dataclass(frozen=True)
class ExtractedNode:
    """A node of the extracted block: the extraction's figures, and on each wire the device terms that it leaves out."""

    name: str
    measured: extraction.DifferentialNode
    devices: dict[str, float]   # F to ground on each wire, by term

    @property
    def mim(self) -> float:
        return self.measured.mim

    @property
    def grounds(self) -> tuple[float, float]:
        added = sum(self.devices.values())
        return self.measured.positive.ground + added, self.measured.negative.ground + added

    @property
    def total(self) -> float:
        return self.measured.across + extraction.series(*self.grounds)


def device_terms(corner: str, code: int, sizing_kept: kept.Kept, tables: dict | None = None) -> dict[str, dict[str, float]]:
    """What extraction leaves out on each wire of BP, LP and HP: the transistor part of the sizing's node model of the
    schematic, and the bench load on LP. Cc and the MIM units are in the extracted netlist."""
    bits_of(code)
    tables = tables or sizing.tables()
    devices = devices_of(sizing_kept)
    tail = sizing_kept.tail(code)
    gate = sizing.tail_node(tables["nfet_01v8", corner], devices["pair"], tail / 2).cgg
    one_pair = transistor_terms(tables, devices, corner, tail, "ota1")
    two_pairs = transistor_terms(tables, devices, corner, tail, "ota2")
    return {
        "BP": {**one_pair, "pair gates": 2 * gate},
        "LP": {**one_pair, "pair gates": gate, "bench load": LOAD},
        # OTA 1 and OTA 2 drive HP, and the pairs of OTA 3 and OTA 2 sense it
        "HP": {"pair drains": 2 * two_pairs["pair drains"], "load drains": 2 * two_pairs["load drains"],
               "CMFB gates": 2 * two_pairs["CMFB gate"], "pair gates": 2 * gate},
    }


def extracted_terms(corner: str, code: int, sizing_kept: kept.Kept, library: Path, netlist: Path,
                    tables: dict | None = None) -> tuple[ExtractedNode, ExtractedNode, ExtractedNode]:
    """C1 on BP, C2 on LP and HP from the extracted block, each with the device terms that extraction leaves out."""
    measured = extraction.measure_nodes(netlist, corner, library=library)
    added = device_terms(corner, code, sizing_kept, tables)
    return tuple(ExtractedNode(name, measured[node], added[node]) for name, node in (("C1", "BP"), ("C2", "LP"), ("HP", "HP")))


# HAND CHECK
@dataclass(frozen=True)
class HandCheck:
    corner: str
    code: int
    tail: float                 # A of one tail in the G bench
    g: Conductances
    c1: Node | ExtractedNode
    c2: Node | ExtractedNode
    hp_wire: float              # F from each HP wire to ground, which the formula leaves out
    hp: ExtractedNode | None = None     # HP of the extracted block, the differential half of hp_wire
    extracted: Path | None = None

    @property
    def figures(self) -> tuple[float, float]:
        g = self.g
        return f0_and_q(g.g1, g.g2, g.g3, g.g4, self.c1.total, self.c2.total)

    @property
    def f0(self) -> float:
        return self.figures[0]

    @property
    def q(self) -> float:
        return self.figures[1]

    @property
    def short_f0(self) -> float:
        return short_f0(self.g.g3, self.c1.mim)

    @property
    def with_hp(self) -> tuple[float, float]:
        """f0 and Q with HP's grounded capacitance too, as the sizing reads them, every G taken as G3."""
        return sizing.measure(self.g.g3, sizing.Nodes(self.c1.mim, self.c2.mim, self.c1.total, self.c2.total, self.hp_wire))


def hand_f0(corner: str, code: int, netlist: Path = NETLIST, library: Path | None = None, folder: Path | None = None,
            sizing_path: Path = kept.FILE, extracted: Path | None = None) -> HandCheck:
    """The hand f0 and Q at one corner and code: G of each OTA from the single-OTA bench on the schematic, C1, C2 and
    HP from the node model, or from the extracted netlist and the device terms that extraction leaves out."""
    if corner not in CORNERS:
        raise HandCheckError(f"corner {corner!r} is not one of {', '.join(CORNERS)}")
    bits_of(code)
    if not Path(netlist).is_file():
        raise HandCheckError(f"{netlist} is missing; `make views` writes it")
    library = library or default_library()
    sizing_kept = kept.read(sizing_path)

    hp = None
    if extracted is None:
        c1, c2, hp_wire = node_terms(corner, code, sizing_kept, library)
    else:
        c1, c2, hp = extracted_terms(corner, code, sizing_kept, library, Path(extracted))
        # A differential signal sees the capacitance across HP on each wire as twice itself to ground
        hp_wire = 2 * hp.total

    deck = g_deck(corner, code, Path(netlist).resolve(), header(library, corner), sizing_kept)
    with tempfile.TemporaryDirectory(prefix="hand_check_") as scratch:
        log = run_ngspice(deck, Path(folder or scratch))
    return HandCheck(corner, code, sizing_kept.tail(code), read_conductances(log), c1, c2, hp_wire, hp,
                     Path(extracted) if extracted is not None else None)


# SCHEMATIC RUN
def biquad_deck(corner: str, codes: list[int], netlist: Path, models: list[str]) -> str:
    """The block at each code in one run, set by alter, with f0 and Q measured as the trim bench takes them."""
    if not codes or len(set(codes)) != len(codes):
        raise HandCheckError(f"codes {codes} must be given, each once")
    supply = CORNERS[corner].vdd
    first = bits_of(codes[0])
    lines = [f"AC response of the biquad at {corner}, codes {' '.join(str(code) for code in codes)}", *models,
             f".include {netlist}",
             "Vdd vdd 0 {vdd}", f"Vcm vcm 0 {VCM}", f"Iref 0 iref {IREF:g}",
             "Vinp inp vcm dc 0 ac 0.5", "Vinn inn vcm dc 0 ac 0.5 180",
             f"Coutp outp 0 {LOAD:g}", f"Coutn outn 0 {LOAD:g}",
             *(f"Vtrim{bit} trim{bit} 0 {supply * level:g}" for bit, level in enumerate(first)),
             "Xdut inp inn outp outn vcm iref trim0 trim1 trim2 trim3 trim4 vdd 0 biquad",
             ".control", "set num_threads=1"]

    for code in codes:
        lines.append(f"* CODE {code}")
        lines += [f"alter @vtrim{bit}[dc] = {supply * level:g}" for bit, level in enumerate(bits_of(code))]
        lines += ["ac lin 1 10k 10k", f"let passband_code{code} = mag(v(outp,outn)/v(inp,inn))", f"print passband_code{code}",
                  f"ac dec {POINTS_PER_DECADE} {SWEEP[0]:g} {SWEEP[1]:g}",
                  "let response = v(outp,outn)/v(inp,inn)", "let phase = 180/pi*cph(response)",
                  "let magnitude = mag(response)"]
        # A WHEN without cross=1 misses a crossing in the first interval of the sweep
        lines += [f"meas ac f0_hz_code{code} when phase=-90 cross=1",
                  f"meas ac peak_code{code} find magnitude at=$&f0_hz_code{code}"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def read_biquad(log: str, codes: list[int]) -> dict[int, tuple[float, float]]:
    """f0 (Hz) and Q at each code, Q as the gain at f0 over the gain at 10 kHz."""
    names = [f"{name}_code{code}" for code in codes for name in ("f0_hz", "peak", "passband")]
    figures = read_figures(log, names, error=HandCheckError)
    found = {}
    for code in codes:
        f0, peak, passband = (figures[f"{name}_code{code}"] for name in ("f0_hz", "peak", "passband"))
        if not (f0 > 0 and peak > 0 and passband > 0):
            raise HandCheckError(f"code {code} reads f0 {f0:g} Hz, gain {peak:g} at f0 and {passband:g} at 10 kHz, "
                                 f"which are no figures of a lowpass")
        found[code] = (f0, peak / passband)
    return found


def simulate(corner: str, codes: list[int], netlist: Path = NETLIST, library: Path | None = None,
             folder: Path | None = None) -> dict[int, tuple[float, float]]:
    """f0 (Hz) and Q of the block's schematic at each code."""
    if corner not in CORNERS:
        raise HandCheckError(f"corner {corner!r} is not one of {', '.join(CORNERS)}")
    if not Path(netlist).is_file():
        raise HandCheckError(f"{netlist} is missing; `make views` writes it")
    library = library or default_library()
    deck = biquad_deck(corner, codes, Path(netlist).resolve(), header(library, corner))
    with tempfile.TemporaryDirectory(prefix="hand_check_") as scratch:
        return read_biquad(run_ngspice(deck, Path(folder or scratch), minutes=10), codes)


def agrees(hand: float, simulated: float, tolerance: float = F0_TOLERANCE) -> bool:
    if not (math.isfinite(hand) and math.isfinite(simulated) and hand > 0 and simulated > 0):
        raise HandCheckError(f"hand {hand:g} and simulated {simulated:g} can't be compared")
    return abs(hand / simulated - 1) <= tolerance


# REPORT
def extracted_lines(node: ExtractedNode, label: str) -> list[str]:
    femto = 1e15
    measured = node.measured
    wires = (measured.positive, measured.negative)

    def row(term: str, values) -> str:
        return f"  {term:<24}" + "".join(f"{value * femto:9.1f}" for value in values)

    lines = [f"{label} ({wires[0].name} / {wires[1].name}): across, MIM {measured.mim * femto:.1f} fF, "
             f"wire to wire {measured.parasitic * femto:.1f} fF",
             f"  {'each wire to ground':<24}" + "".join(f"{wire.name:>9}" for wire in wires),
             row("extracted parasitic", [sum(wire.parasitic.values()) for wire in wires]),
             row("extracted MIM (Cc)", [sum(wire.mim.values()) for wire in wires])]
    lines += [row(term, (value, value)) for term, value in node.devices.items()]
    lines += [row("in all", node.grounds),
              row("signal nets, left out", [sum(wire.coupling.values()) for wire in wires])]
    ground = [value * femto for value in node.grounds]
    lines.append(f"  {node.name} = {measured.across * femto:.1f} + {ground[0]:.1f} x {ground[1]:.1f} / "
                 f"({ground[0]:.1f} + {ground[1]:.1f}) = {node.total * femto:.1f} fF")
    return lines


def report(check: HandCheck) -> list[str]:
    g = check.g
    lines = [f"corner {check.corner}, code {check.code}, tail {check.tail * 1e6:.3f} uA",
             f"|G| at {FREQUENCY / 1e6:g} MHz, outputs held at VCM:",
             f"  G1 (ota2 pair 1, IN)  {g.g1 * 1e6:8.3f} uS",
             f"  G2 (ota2 pair 2, HP)  {g.g2 * 1e6:8.3f} uS",
             f"  G3, G4 (ota1)         {g.g3 * 1e6:8.3f} uS"]
    if check.hp is None:
        for node in (check.c1, check.c2):
            lines.append(f"{node.name}: MIM units {node.mim * 1e15:.1f} fF, each wire to ground:")
            lines += [f"  {term:<12} {value * 1e15:7.1f} fF" for term, value in node.wire.items()]
            lines.append(f"  {node.name} = {node.mim * 1e15:.1f} + {sum(node.wire.values()) * 1e15:.1f}/2 = {node.total * 1e15:.1f} fF")
    else:
        lines.append(f"capacitance from {check.extracted} and the devices that extraction leaves out:")
        for node, label in ((check.c1, "C1 on BP"), (check.c2, "C2 on LP"), (check.hp, "HP")):
            lines += extracted_lines(node, label)
        lines.append(f"  HP per wire = 2 x {check.hp.total * 1e15:.1f} = {check.hp_wire * 1e15:.1f} fF")
    f0_hp, q_hp = check.with_hp
    lines += [f"hand f0 = {check.f0 / 1e6:.3f} MHz, Q = {check.q:.4f}",
              f"short form G3/(sqrt(2) C1 MIM) = {check.short_f0 / 1e6:.3f} MHz ({100 * (check.short_f0 / check.f0 - 1):+.1f} %)",
              f"with HP at {check.hp_wire * 1e15:.1f} fF per wire: f0 = {f0_hp / 1e6:.3f} MHz, Q = {q_hp:.4f}"]
    return lines


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m tidegen.design.hand_check",
                                     description="Hand f0 and Q of the biquad from single-OTA G and the node capacitance.")
    parser.add_argument("--code", type=int, nargs="+", required=True, help="trim codes, 0 to 31")
    parser.add_argument("--corner", choices=tuple(CORNERS), default="tt")
    parser.add_argument("--netlist", type=Path, default=NETLIST, help="holds ota1, ota2 and biquad (default: %(default)s)")
    parser.add_argument("--extracted", type=Path, metavar="NETLIST",
                        help="take C1, C2 and HP from the block's flat extracted netlist")
    parser.add_argument("--simulate", action="store_true",
                        help="also run the block's AC deck at each code and compare")
    options = parser.parse_args(argv)
    if options.simulate and options.extracted:
        parser.error("--simulate runs the schematic, so it is not compared with the extracted nodes")

    try:
        checks = [hand_f0(options.corner, code, options.netlist, extracted=options.extracted) for code in options.code]
        for check in checks:
            print("\n".join(report(check)), end="\n\n")
        if not options.simulate:
            return 0

        simulated = simulate(options.corner, options.code, options.netlist)
        status = 0
        for check in checks:
            f0, q = simulated[check.code]
            within = agrees(check.f0, f0)
            status = status if within else 1
            print(f"code {check.code}: schematic f0 = {f0 / 1e6:.3f} MHz, Q = {q:.4f}; hand over schematic "
                  f"f0 {check.f0 / f0:.4f}, Q {check.q / q:.4f} ({'within' if within else 'outside'} "
                  f"{100 * F0_TOLERANCE:g} % for f0)")
        return status
    except (ValueError, SimulationError, KitError) as error:
        print(f"hand_check: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
