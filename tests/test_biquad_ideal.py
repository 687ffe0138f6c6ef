import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
import pytest

from tidegen.design import formulas, sizing
from tidegen.design.mirror import read_figures
from tidegen.design.pelgrom import SimulationError, run_ngspice

BIQUAD = Path(__file__).resolve().parent / "cases/biquad/ideal_biquad.sp"

# SIZED VALUES
# G of one OTA into a floating load at tt and the trimmed code, gm = 2 G that of each pair device, and the MIM units
# of C1 and C2 alone.
SIZED = sizing.default()
G = SIZED.g_trimmed
C1 = SIZED.nodes["tt"].c1
C2 = SIZED.nodes["tt"].c2

# BENCH
VCM = 0.9
LOAD = 50e-15               # F from each output wire to ground, as in every bench
CM_CONDUCTANCE = 1e-3       # S of each ideal CMFB
POINTS_PER_DECADE = 100
TOLERANCE = 0.005
NOISE_TOLERANCE = 0.02
NOISE_BAND = (1e4, 1e8)
RESISTANCE = 10e3           # injecting resistor, its conductance cancelled
BOLTZMANN = 1.380649e-23
TEMPERATURE = 300.15        # K, the 27 C that ngspice runs at by default and that the deck sets
WIRES = {"hp": ("hpp", "hpn"), "bp": ("bpp", "bpn"), "lp": ("outp", "outn")}


@dataclass(frozen=True)
class Case:
    g: float = G
    c1: float = C1
    c2: float = C2
    load: float = LOAD

    def parameters(self) -> list[str]:
        return [f".param g1={self.g:.9g} g2={self.g:.9g} g3={self.g:.9g} g4={self.g:.9g}",
                f".param c1={self.c1:.9g} c2={self.c2:.9g} gcm={CM_CONDUCTANCE:.9g} cload={self.load:.9g}"]

    def values(self) -> dict[str, float]:
        # The load of each output wire adds half its value across LP.
        return formulas.equal_ota_values(self.g, self.c1, self.c2 + self.load / 2)

    def expected(self) -> tuple[float, float]:
        w0, q = formulas.w0_and_q(formulas.transfer_functions()["lowpass"])
        values = self.values()
        return formulas.value_of(w0, values) / (2 * math.pi), formulas.value_of(q, values)


NOMINAL = Case()
SWAPPED = Case(c1=C2, c2=C1)


# DECKS
def bench_lines(case: Case, title: str) -> list[str]:
    return [title, *case.parameters(), f".include {BIQUAD}",
            "Xdut inp inn outp outn hpp hpn bpp bpn cm ideal_biquad",
            f"Vcm cm 0 {VCM}", "Vinp inp cm dc 0 ac 0.5", "Vinn inn cm dc 0 ac 0.5 180",
            "Coutp outp 0 {cload}", "Coutn outn 0 {cload}"]


def ac_deck(case: Case) -> str:
    """The sweep and the measures that the trim bench uses."""
    control = [
        ".control", "set num_threads=1",
        "ac lin 1 10k 10k",
        "let passband = mag(v(outp,outn)/v(inp,inn))",
        f"ac dec {POINTS_PER_DECADE} 3meg 30meg",
        "let lp_response = v(outp,outn)/v(inp,inn)",
        "let lp_phase = 180/pi*cph(lp_response)",
        "let lp_mag = mag(lp_response)",
        "let bp_mag = mag(v(bpp,bpn)/v(inp,inn))",
        "let hp_mag = mag(v(hpp,hpn)/v(inp,inn))",

        # Every figure below uses f0_hz, so a phase that does not cross -90 degrees leaves none of them. A WHEN
        # without cross=1 misses a crossing in the first interval of the sweep.
        "meas ac f0_hz when lp_phase=-90 cross=1",
        "meas ac lp_at_f0 find lp_mag at=$&f0_hz",
        "meas ac bp_at_f0 find bp_mag at=$&f0_hz",
        "meas ac hp_at_f0 find hp_mag at=$&f0_hz",
        "let f0_mhz = f0_hz/1e6",
        "let q = lp_at_f0/ac1.passband",
        "let gain_db = db(ac1.passband)",
        "let bp_gain = bp_at_f0",
        "let hp_gain = hp_at_f0",
        "print f0_mhz", "print q", "print gain_db", "print bp_gain", "print hp_gain",
        ".endc", ".end"]
    return "\n".join(bench_lines(case, "Ideal G-element biquad, f0 and Q as the trim bench takes them") + control) + "\n"


def noise_deck(case: Case, node: str) -> str:
    """A resistor across the node whose conductance a noiseless VCCS cancels, so only its 4kT/R remains."""
    positive, negative = WIRES[node]
    injection = [f".param rinject={RESISTANCE:.9g}", ".temp 27",
                 f"Rinject {positive} {negative} {{rinject}}",
                 f"Gcancel {positive} {negative} {positive} {negative} {{-1/rinject}}"]
    control = [".control", "set num_threads=1",
               f"noise v(outp,outn) vinp dec {POINTS_PER_DECADE} {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}",
               "let noise_uvrms = 1e6*onoise_total", "print noise_uvrms", ".endc", ".end"]
    title = f"Ideal G-element biquad, output noise of a white current into {node.upper()}"
    return "\n".join(bench_lines(case, title) + injection + control) + "\n"


def measure(case: Case, folder: Path) -> dict[str, float]:
    return read_figures(run_ngspice(ac_deck(case), folder), ["f0_mhz", "q", "gain_db", "bp_gain", "hp_gain"])


def within(measured: float, expected: float, tolerance: float = TOLERANCE) -> bool:
    return abs(measured / expected - 1) <= tolerance


def with_f0(target_hz: float) -> Case:
    """The nominal case with G scaled so that the formulas put f0 at the target; Q does not move with G."""
    f0, _ = NOMINAL.expected()
    return replace(NOMINAL, g=G * target_hz / f0)


# F0 AND Q AGAINST THE FORMULAS
@pytest.mark.parametrize("case", [NOMINAL, SWAPPED, replace(NOMINAL, load=0.0), replace(SWAPPED, load=0.0)],
                         ids=["nominal", "swapped", "nominal_unloaded", "swapped_unloaded"])
def test_f0_and_q_agree_with_formulas(case, tmp_path):
    figures = measure(case, tmp_path)
    f0, q = case.expected()
    print(f"f0 {figures['f0_mhz']:.5f} MHz against {f0 / 1e6:.5f}, Q {figures['q']:.5f} against {q:.5f}")
    assert within(figures["f0_mhz"] * 1e6, f0)
    assert within(figures["q"], q)
    assert abs(figures["gain_db"]) < 1e-3

    # BP and HP at the measured f0, against the derived responses there
    values = case.values()
    for name, response in (("bp_gain", "bandpass"), ("hp_gain", "highpass")):
        expected = abs(formulas.evaluate(formulas.transfer_functions()[response], [figures["f0_mhz"] * 1e6], values)[0])
        assert within(figures[name], expected), f"{name} {figures[name]:.5f} against {expected:.5f}"


def test_unloaded_figures_are_the_design_values(tmp_path):
    nominal = measure(replace(NOMINAL, load=0.0), tmp_path / "nominal")
    swapped = measure(replace(SWAPPED, load=0.0), tmp_path / "swapped")
    # The MIM units alone are smaller than everything the sizing puts across BP and LP, so f0 sits above 10 MHz here
    design = G / (2 * math.pi * math.sqrt(C1 * C2)) / 1e6
    assert within(nominal["f0_mhz"], design) and within(swapped["f0_mhz"], design)
    assert within(nominal["q"], math.sqrt(C1 / C2))
    assert within(swapped["q"], math.sqrt(C2 / C1))


def test_swapped_plan_ratio_reads_q_1414(tmp_path):
    """C2 = 2 C1, the ratio of the plan before the parasitics are centred: Q = 0.7071, and 1.414 with C1 and C2
    swapped, so a swapped sense of the Q measurement is caught."""
    plan = Case(c1=C1, c2=2 * C1, load=0.0)
    nominal = measure(plan, tmp_path / "nominal")
    swapped = measure(replace(plan, c1=2 * C1, c2=C1), tmp_path / "swapped")
    assert within(nominal["q"], 1 / math.sqrt(2))
    assert within(swapped["q"], 1.414)


# The 50 fF on each output wire adds 25 fF across LP, which lowers f0 and Q each by sqrt(C2 / (C2 + 25 fF)). At
# C2 = 2.25 pF that is 0.55 %, and 1.1 % in the swapped case, where LP holds the smaller capacitor. Both exceed the
# tolerance, so the expected figures take C2 with the load.
@pytest.mark.parametrize("case", [NOMINAL, SWAPPED], ids=["nominal", "swapped"])
def test_output_load_shift(case, tmp_path):
    loaded = measure(case, tmp_path / "loaded")
    bare = measure(replace(case, load=0.0), tmp_path / "bare")
    shift = math.sqrt(case.c2 / (case.c2 + case.load / 2))
    assert loaded["f0_mhz"] / bare["f0_mhz"] == pytest.approx(shift, rel=1e-4)
    # The gain at f0 is interpolated between sweep points, which at Q = 1.4 leaves a few parts in 1e4
    assert loaded["q"] / bare["q"] == pytest.approx(shift, rel=1e-3)


def test_q_tells_swapped_capacitors_apart(tmp_path):
    nominal = measure(NOMINAL, tmp_path / "nominal")
    swapped = measure(SWAPPED, tmp_path / "swapped")
    assert not within(swapped["q"], NOMINAL.expected()[1])
    assert not within(nominal["q"], SWAPPED.expected()[1])


def test_g_equal_gm_is_caught(tmp_path):
    """The formulas fed gm = G, the error, put f0 a factor of 2 away from the measured one."""
    figures = measure(NOMINAL, tmp_path)
    w0, _ = formulas.w0_and_q(formulas.transfer_functions()["lowpass"])
    wrong = formulas.value_of(w0, NOMINAL.values() | {f"gm{index}": G for index in range(1, 5)}) / (2 * math.pi)
    assert not within(figures["f0_mhz"] * 1e6, wrong)
    assert figures["f0_mhz"] * 1e6 / wrong == pytest.approx(2, rel=TOLERANCE)


# EDGES OF THE SWEEP
@pytest.mark.parametrize("target", [3.03e6, 29.7e6], ids=["just_above_3mhz", "just_below_30mhz"])
def test_f0_inside_the_sweep_is_measured(target, tmp_path):
    case = with_f0(target)
    figures = measure(case, tmp_path)
    assert within(figures["f0_mhz"] * 1e6, target)
    assert within(figures["q"], case.expected()[1])


# The capacitors are scaled from a case at 10 MHz, since the sized case's own f0 moves with the parasitics
@pytest.mark.parametrize("case", [
    lambda: replace(with_f0(10e6), c1=4 * C1, c2=4 * C2),
    lambda: replace(with_f0(10e6), c1=C1 / 4, c2=C2 / 4),
    lambda: with_f0(2.97e6),
    lambda: with_f0(30.3e6),
], ids=["c_doubled_twice", "c_halved_twice", "just_below_3mhz", "just_above_30mhz"])
def test_f0_outside_the_sweep_voids_the_run(case, tmp_path):
    with pytest.raises(SimulationError, match="f0_hz"):
        measure(case(), tmp_path)

    # Nothing that depends on f0 is printed, so no figure can read as zero.
    log = (tmp_path / "deck.log").read_text()
    with pytest.raises(SimulationError):
        read_figures(log, ["f0_mhz"])
    with pytest.raises(SimulationError):
        read_figures(log, ["q"])


def test_missing_parameter_voids_the_run(tmp_path):
    deck = ac_deck(NOMINAL).replace(f" c2={C2:.9g}", "")
    with pytest.raises(SimulationError):
        read_figures(run_ngspice(deck, tmp_path), ["f0_mhz", "q"])


# NOISE TRANSFER
def expected_noise(case: Case, node: str, points: int = 20001) -> float:
    frequencies = np.geomspace(*NOISE_BAND, points)
    impedance = formulas.evaluate(formulas.transfer_functions()[f"z_{node}"], frequencies, case.values())
    density = np.abs(impedance) ** 2 * 4 * BOLTZMANN * TEMPERATURE / RESISTANCE
    return math.sqrt(float(np.trapezoid(density, frequencies)))


# With G2 = G3 a current into HP and one into BP reach LP with the same magnitude, so those two read alike.
@pytest.mark.parametrize("node", ["hp", "bp", "lp"])
def test_noise_transfer_agrees_with_transimpedance(node, tmp_path):
    log = run_ngspice(noise_deck(NOMINAL, node), tmp_path)
    assert "TEMP = 27.000000" in log
    simulated = read_figures(log, ["noise_uvrms"])["noise_uvrms"] * 1e-6
    expected = expected_noise(NOMINAL, node)
    print(f"{node}: {simulated * 1e6:.4f} uVrms simulated, {expected * 1e6:.4f} from the transimpedance")
    assert within(simulated, expected, NOISE_TOLERANCE)



# THE SIZING'S PREDICTION
@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_sizing_prediction_agrees_with_simulation(corner, tmp_path):
    """f0 and Q as sizing.measure predicts them from the formulas, with every node capacitance of the sizing, against
    the ideal deck with the same capacitance: C1 and C2 carry all of BP and LP but the output loads, and each HP wire
    has its grounded capacitance."""
    node = SIZED.nodes[corner]
    code = SIZED.trims[corner].code
    f0, q = SIZED.trims[corner].f0[code], SIZED.trims[corner].q[code]
    # Every time constant of the filter is a capacitance over G, so f0 scales with G exactly
    g = 1e-4 * f0 / sizing.measure(1e-4, node)[0]
    case = Case(g=g, c1=node.bp, c2=node.lp - LOAD / 2)
    deck = ac_deck(case).replace("Coutn outn 0 {cload}", f"Coutn outn 0 {{cload}}\nChpp hpp 0 {node.hp_wire:.9g}\n"
                                                         f"Chpn hpn 0 {node.hp_wire:.9g}")
    figures = read_figures(run_ngspice(deck, tmp_path), ["f0_mhz", "q", "gain_db", "bp_gain", "hp_gain"])
    assert within(figures["f0_mhz"] * 1e6, f0), (figures["f0_mhz"], f0 / 1e6)
    assert within(figures["q"], q), (figures["q"], q)
