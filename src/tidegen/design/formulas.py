from __future__ import annotations

import math
import numbers
from collections.abc import Mapping
from functools import lru_cache

import numpy as np
import sympy

s = sympy.Symbol("s")
GM = sympy.symbols("gm1:5", positive=True)
C1, C2 = sympy.symbols("C1 C2", positive=True)
C_HP = sympy.Symbol("C_HP", nonnegative=True)   # grounded, on each wire of HP
SYMBOLS = {symbol.name: symbol for symbol in (s, *GM, C1, C2, C_HP)}

NODES = ("hp", "bp", "lp")
RESPONSES = {"lowpass": "lp", "bandpass": "bp", "highpass": "hp"}    # output node of each response to IN
INJECTIONS = {"z_hp": "hp", "z_bp": "bp", "z_lp": "lp"}              # node of a current whose V_LP is taken
BENCH_SYMBOLS = ("V_in", "I_hp", "I_bp", "I_lp", "gm", "R_L")      # drive, test currents and the lone pair

# Each simple pair: name, device transconductance, input node, output node, crossed. A crossed pair has the drain
# of the device gated from the p wire on the n wire, so it adds its input to the output node's current.
PAIRS = (
    ("1in", "gm1", "in", "hp", True),
    ("1lp", "gm1", "lp", "hp", False),
    ("2bp", "gm2", "bp", "hp", True),
    ("2hp", "gm2", "hp", "hp", False),
    ("3", "gm3", "hp", "bp", False),
    ("4", "gm4", "bp", "lp", False),
)


class DerivationError(RuntimeError):
    """A differential response still holds a symbol of the common mode or the bias."""


# NETWORK
def pair_lines(name: str, gm: str, source: str, output: str, crossed: bool) -> list[str]:
    """One simple pair as two devices, a tail and nothing else.

    lcapy's G and I elements deliver their current into the circuit at their first node, the reverse of SPICE, so
    each device is written source first: its drain current is drawn from the drain wire into the common source node.
    """
    drain_a, drain_b = (output + "n", output + "p") if crossed else (output + "p", output + "n")
    common = f"s{name}"
    return [f"G{name}a {common} {drain_a} {source}p {common} {gm}",
            f"G{name}b {common} {drain_b} {source}n {common} {gm}",
            f"It{name} 0 {common} I_T"]


def load_lines(node: str) -> list[str]:
    """Current-source loads from VDD and an ideal CMFB that pulls both wires by their mean."""
    lines = [f"Il{node}{wire} {node}{wire} vdd I_L" for wire in "pn"]
    for wire in "pn":
        lines += [f"Gcm{node}{wire}{sense} 0 {node}{wire} {node}{sense} 0 {{g_cm/2}}" for sense in "pn"]
    return lines


def input_lines() -> list[str]:
    return ["Vdd vdd 0 V_DD", "Vinp inp 0 s {V_in/2}", "Vinn inn 0 s {-V_in/2}"]


def biquad_netlist() -> str:
    """The four OTAs as their six pairs, with C1 across BP, C2 across LP and C_HP from each HP wire to ground, driven
    from IN and by a differential test current into each of HP, BP and LP."""
    lines = input_lines()
    for pair in PAIRS:
        lines += pair_lines(*pair)
    for node in NODES:
        lines += load_lines(node)
    lines += ["C1 bpp bpn C1", "C2 lpp lpn C2", "Chpp hpp 0 C_HP", "Chpn hpn 0 C_HP"]
    return "\n".join(lines + [f"Ii{node} {node}p {node}n s I_{node}" for node in NODES])


def pair_netlist() -> str:
    """One pair driving a floating resistor, for its differential transconductance."""
    return "\n".join([*input_lines(), *pair_lines("1", "gm", "in", "out", False), *load_lines("out"), "Rl outp outn R_L"])


# DERIVATION
def _own_symbols(expression) -> sympy.Expr:
    """The expression with lcapy's symbols replaced by this module's, matched by name."""
    names = {**SYMBOLS, **{name: sympy.Symbol(name) for name in BENCH_SYMBOLS}}
    found = {symbol: names[symbol.name] for symbol in expression.free_symbols if symbol.name in names}
    unknown = sorted(symbol.name for symbol in expression.free_symbols if symbol.name not in names)
    if unknown:
        raise DerivationError(f"the response holds {', '.join(unknown)}, which the differential mode must not see")
    return expression.xreplace(found)


def _differential(circuit, node: str) -> sympy.Expr:
    import lcapy

    return _own_symbols(circuit.Voc(node + "p", node + "n")(lcapy.s).sympy)


def _coefficient(expression: sympy.Expr, source: str) -> sympy.Expr:
    return sympy.factor(sympy.cancel(sympy.diff(expression, sympy.Symbol(source))))


@lru_cache(maxsize=None)
def _derive() -> dict[str, sympy.Expr]:
    import lcapy

    circuit = lcapy.Circuit(biquad_netlist())
    voltages = {node: _differential(circuit, node) for node in NODES}
    found = {name: _coefficient(voltages[node], "V_in") for name, node in RESPONSES.items()}
    return found | {name: _coefficient(voltages["lp"], f"I_{node}") for name, node in INJECTIONS.items()}


def transfer_functions(hp_capacitor: bool = False) -> dict[str, sympy.Expr]:
    """Differential responses of the biquad in s: lowpass, bandpass and highpass to V_IN, and z_hp, z_bp and z_lp,
    the transimpedance from a current into the p wire and out of the n wire of that node to V_LP.

    Without hp_capacitor, C_HP is 0.
    """
    return dict(_derive() if hp_capacitor else _without_hp_capacitor())


@lru_cache(maxsize=None)
def _without_hp_capacitor() -> dict[str, sympy.Expr]:
    return {name: sympy.factor(expression.subs(C_HP, 0)) for name, expression in _derive().items()}


@lru_cache(maxsize=None)
def pair_transconductance() -> sympy.Expr:
    """Differential output current over differential input voltage of one pair into a floating load, in gm."""
    import lcapy

    circuit = lcapy.Circuit(pair_netlist())
    gain = _coefficient(_differential(circuit, "out"), "V_in")
    return sympy.simplify(-gain / sympy.Symbol("R_L"))


def w0_and_q(lowpass: sympy.Expr) -> tuple[sympy.Expr, sympy.Expr]:
    """w0 and Q from a second-order denominator a2 s^2 + a1 s + a0."""
    _, denominator = sympy.fraction(sympy.cancel(sympy.together(lowpass)))
    polynomial = sympy.Poly(denominator, s)
    if polynomial.degree() != 2:
        raise ValueError(f"the denominator has degree {polynomial.degree()} in s, where w0 and Q need 2")

    a2, a1, a0 = polynomial.all_coeffs()
    if a1 == 0:
        raise ValueError("the denominator has no s term, so Q is unbounded")
    w0 = sympy.simplify(sympy.sqrt(sympy.factor(a0 / a2)))
    return w0, sympy.simplify(w0 * a2 / a1)


# NUMBERS
def _checked_values(values: Mapping[str, float]) -> dict[sympy.Symbol, float]:
    checked = {}
    for name, value in values.items():
        if name not in SYMBOLS or name == "s":
            raise ValueError(f"{name!r} is not one of {', '.join(name for name in SYMBOLS if name != 's')}")
        least = "0 or above" if name == "C_HP" else "above 0"
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) \
                or value < 0 or (value == 0 and name != "C_HP"):
            raise ValueError(f"{name} = {value!r} must be a finite number {least}")
        checked[SYMBOLS[name]] = float(value)
    return checked


@lru_cache(maxsize=64)
def _compiled(expression: sympy.Expr):
    return sympy.lambdify([s, *GM, C1, C2, C_HP], expression, "numpy")


def evaluate(expression: sympy.Expr, frequencies, values: Mapping[str, float]) -> np.ndarray:
    """The expression at s = j 2 pi f for every frequency (Hz), with gm1 to gm4, C1, C2 and C_HP taken by name."""
    checked = _checked_values(values)
    missing = sorted(symbol.name for symbol in expression.free_symbols if symbol != s and symbol not in checked)
    if missing:
        raise ValueError(f"no value is given for {', '.join(missing)}")

    points = np.asarray(frequencies, dtype=float)
    if points.size == 0 or not np.all(np.isfinite(points)) or np.any(points <= 0):
        raise ValueError(f"frequencies must be finite and above 0 Hz, not {frequencies!r}")

    arguments = [checked.get(symbol, 0.0) for symbol in (*GM, C1, C2, C_HP)]
    result = _compiled(expression)(2j * np.pi * points, *arguments)
    return np.broadcast_to(np.asarray(result, dtype=complex), points.shape).copy()


def value_of(expression: sympy.Expr, values: Mapping[str, float]) -> float:
    """A real expression in gm1 to gm4, C1, C2 and C_HP, such as w0 or Q."""
    if s in expression.free_symbols:
        raise ValueError(f"{expression} depends on s, so it needs frequencies (use evaluate)")
    return float(evaluate(expression, 1.0, values).real)


def equal_ota_values(g: float, bp: float, lp: float, hp_wire: float = 0.0) -> dict[str, float]:
    """Values for four OTAs of differential transconductance g each (gm = 2 g per device), with bp and lp the
    differential capacitances of BP and LP and hp_wire that of each HP wire to ground."""
    if isinstance(g, bool) or not isinstance(g, numbers.Real) or not math.isfinite(g) or g <= 0:
        raise ValueError(f"g = {g!r} must be a finite number above 0")
    return {**{symbol.name: 2.0 * g for symbol in GM}, "C1": bp, "C2": lp, "C_HP": hp_wire}


def lowpass(frequency, g: float, bp: float, lp: float, hp_wire: float = 0.0) -> np.ndarray:
    """V_LP / V_IN of four equal OTAs at each frequency (Hz)."""
    result = evaluate(transfer_functions(hp_capacitor=True)["lowpass"], frequency, equal_ota_values(g, bp, lp, hp_wire))
    return result if np.ndim(frequency) else result.item()


def injection(frequency, node: str, g: float, bp: float, lp: float, hp_wire: float = 0.0) -> np.ndarray:
    """V_LP over a differential current into HP, BP or LP, with four equal OTAs, at each frequency (Hz)."""
    name = f"z_{str(node).lower()}"
    if name not in INJECTIONS:
        raise ValueError(f"node {node!r} is not one of HP, BP, LP")
    result = evaluate(transfer_functions(hp_capacitor=True)[name], frequency, equal_ota_values(g, bp, lp, hp_wire))
    return result if np.ndim(frequency) else result.item()
