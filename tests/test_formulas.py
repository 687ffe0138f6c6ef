import math

import numpy as np
import pytest
import sympy

from tidegen.design import formulas
from tidegen.design.formulas import C1, C2, C_HP, GM, s

G1, G2, G3, G4 = (gm / 2 for gm in GM)
VALUES = {"gm1": 200e-6, "gm2": 200e-6, "gm3": 200e-6, "gm4": 200e-6, "C1": 1.1254e-12, "C2": 2.2508e-12}


@pytest.fixture(scope="module")
def responses():
    return formulas.transfer_functions()


@pytest.fixture(scope="module")
def responses_with_hp_capacitor():
    return formulas.transfer_functions(hp_capacitor=True)


def same(first, second) -> bool:
    return sympy.simplify(first - second) == 0


def node_equations(hp_capacitance=0) -> dict[str, sympy.Expr]:
    """The architecture's three node equations with G = gm/2, solved by sympy, with a test current into each node.
    A grounded capacitor on each wire of HP adds half its value across the node."""
    v_in, i_hp, i_bp, i_lp, hp, bp, lp = sympy.symbols("V_in I_hp I_bp I_lp V_hp V_bp V_lp")
    equations = [G1 * (v_in - lp) + G2 * (bp - hp) + i_hp - s * hp_capacitance / 2 * hp,
                 s * C1 * bp + G3 * hp - i_bp,
                 s * C2 * lp + G4 * bp - i_lp]
    solved = sympy.solve(equations, [hp, bp, lp], dict=True)[0]
    return {"lowpass": sympy.diff(solved[lp], v_in), "bandpass": sympy.diff(solved[bp], v_in),
            "highpass": sympy.diff(solved[hp], v_in), "z_hp": sympy.diff(solved[lp], i_hp),
            "z_bp": sympy.diff(solved[lp], i_bp), "z_lp": sympy.diff(solved[lp], i_lp)}


# DERIVATION AGAINST THE NODE EQUATIONS
def test_network_obeys_node_equations(responses):
    expected = node_equations()
    assert set(responses) == set(expected)
    for name, response in responses.items():
        assert same(response, expected[name]), name


def test_network_obeys_node_equations_with_hp_capacitor(responses_with_hp_capacitor):
    expected = node_equations(C_HP)
    for name, response in responses_with_hp_capacitor.items():
        assert same(response, expected[name]), name


def test_only_the_filter_symbols_remain(responses, responses_with_hp_capacitor):
    # The CMFB conductance, the bias currents and the drive cancel from every differential response.
    for response in responses.values():
        assert response.free_symbols <= {s, *GM, C1, C2}
    for response in responses_with_hp_capacitor.values():
        assert response.free_symbols <= {s, *GM, C1, C2, C_HP}


def test_common_mode_symbol_in_a_response_is_refused():
    with pytest.raises(formulas.DerivationError, match="g_cm"):
        formulas._own_symbols(sympy.Symbol("g_cm") * s / (s + 1))


def test_pair_delivers_half_of_gm():
    gm = sympy.Symbol("gm")
    assert same(formulas.pair_transconductance(), gm / 2)
    assert not same(formulas.pair_transconductance(), gm)


# W0 AND Q
def test_w0_and_q(responses):
    w0, q = formulas.w0_and_q(responses["lowpass"])
    assert same(w0, sympy.sqrt(G1 * G3 * G4 / (G2 * C1 * C2)))
    assert same(q, sympy.sqrt(G1 * G4 * C1 / (G2 * G3 * C2)))
    assert same(w0 / q, G3 / C1)


def test_g_equal_gm_gives_another_w0(responses):
    w0, q = formulas.w0_and_q(responses["lowpass"])
    gm1, gm2, gm3, gm4 = GM
    wrong = sympy.sqrt(gm1 * gm3 * gm4 / (gm2 * C1 * C2))
    assert not same(w0, wrong)
    assert same(wrong / w0, 2)

    # Q holds only ratios of transconductances, so it can't show the error.
    assert same(q, sympy.sqrt(gm1 * gm4 * C1 / (gm2 * gm3 * C2)))


# SHAPE OF THE RESPONSES
def test_lowpass_gain_is_one_at_dc(responses):
    assert responses["lowpass"].subs(s, 0) == 1


def test_numerators_and_common_denominator(responses):
    _, common = sympy.fraction(sympy.cancel(responses["lowpass"]))
    for name, power in (("lowpass", 0), ("bandpass", 1), ("highpass", 2)):
        numerator, denominator = sympy.fraction(sympy.cancel(responses[name]))
        assert s not in sympy.cancel(denominator / common).free_symbols, name
        assert sympy.Poly(numerator, s).monoms() == [(power,)], name


def test_textbook_forms(responses):
    w0, q = formulas.w0_and_q(responses["lowpass"])
    denominator = s ** 2 + w0 / q * s + w0 ** 2
    assert same(responses["lowpass"], w0 ** 2 / denominator)
    assert same(responses["bandpass"], -(G1 / G2) * (w0 / q) * s / denominator)
    assert same(responses["highpass"], (G1 / G2) * s ** 2 / denominator)


def test_transimpedance_at_dc(responses):
    assert same(responses["z_hp"].subs(s, 0), 1 / G1)
    assert same(responses["z_bp"].subs(s, 0), -G2 / (G1 * G3))
    assert same(responses["z_lp"].subs(s, 0), G2 / (G1 * G4))


def test_hp_capacitor_adds_a_pole(responses, responses_with_hp_capacitor):
    lowpass = responses_with_hp_capacitor["lowpass"]
    assert sympy.degree(sympy.fraction(sympy.cancel(lowpass))[1], s) == 3
    assert same(lowpass.subs(C_HP, 0), responses["lowpass"])
    with pytest.raises(ValueError, match="degree 3"):
        formulas.w0_and_q(lowpass)


@pytest.mark.parametrize("denominator", [s + 1, s ** 3 + s ** 2 + s + 1, s ** 2 + 1], ids=["first", "third", "no_s_term"])
def test_w0_and_q_refuses_other_denominators(denominator):
    with pytest.raises(ValueError):
        formulas.w0_and_q(1 / denominator)


# NUMBERS
def test_lowpass_at_f0(responses):
    w0, q = formulas.w0_and_q(responses["lowpass"])
    f0 = formulas.value_of(w0, VALUES) / (2 * math.pi)
    assert f0 == pytest.approx(10e6, rel=1e-4)
    assert formulas.value_of(q, VALUES) == pytest.approx(1 / math.sqrt(2), rel=1e-4)

    response = formulas.evaluate(responses["lowpass"], [1e4, f0], VALUES)
    assert abs(response[0]) == pytest.approx(1, rel=1e-6)
    assert abs(response[1]) == pytest.approx(1 / math.sqrt(2), rel=1e-4)
    assert math.degrees(np.angle(response[1])) == pytest.approx(-90, abs=1e-6)


def test_equal_ota_helpers(responses, responses_with_hp_capacitor):
    frequencies = np.geomspace(1e4, 1e8, 7)
    values = {**VALUES, "C_HP": 40e-15}
    assert np.allclose(formulas.lowpass(frequencies, 100e-6, VALUES["C1"], VALUES["C2"], 40e-15),
                       formulas.evaluate(responses_with_hp_capacitor["lowpass"], frequencies, values), rtol=1e-12)
    for node in ("HP", "BP", "LP"):
        assert np.allclose(formulas.injection(frequencies, node, g=100e-6, bp=VALUES["C1"], lp=VALUES["C2"]),
                           formulas.evaluate(responses[f"z_{node.lower()}"], frequencies, VALUES), rtol=1e-12)

    single = formulas.lowpass(10e6, 100e-6, VALUES["C1"], VALUES["C2"])
    assert isinstance(single, complex) and single.real == pytest.approx(0, abs=1e-4)


def measured_q(hp_wire: float) -> float:
    """Gain at the -90 degree point over the gain at 10 kHz, on a fine grid."""
    frequencies = np.geomspace(3e6, 30e6, 20001)
    response = formulas.lowpass(frequencies, 100e-6, VALUES["C1"], VALUES["C2"], hp_wire)
    crossing = np.flatnonzero(response.real < 0)[0]
    return abs(response[crossing]) / abs(formulas.lowpass(1e4, 100e-6, VALUES["C1"], VALUES["C2"], hp_wire))


def test_hp_capacitor_raises_q():
    bare, loaded = measured_q(0.0), measured_q(40e-15)
    assert bare == pytest.approx(1 / math.sqrt(2), rel=1e-3)
    assert loaded > 1.002 * bare


@pytest.mark.parametrize("change", [
    {"gm3": None}, {"gm5": 1e-4}, {"C1": -1e-12}, {"gm1": math.nan}, {"C2": 0.0}, {"C_HP": -1e-15},
    {"gm2": "200u"}, {"gm4": True}, {"s": 1.0},
], ids=["missing", "unknown", "negative", "nan", "zero", "negative_hp", "text", "bool", "s"])
def test_evaluate_refuses_bad_values(responses, change):
    values = {**VALUES, **change}
    values = {name: value for name, value in values.items() if value is not None}
    with pytest.raises(ValueError):
        formulas.evaluate(responses["lowpass"], [1e6], values)


@pytest.mark.parametrize("frequencies", [[0.0], [-1e6], [math.nan], [math.inf], []], ids=["zero", "negative", "nan", "inf", "empty"])
def test_evaluate_refuses_bad_frequencies(responses, frequencies):
    with pytest.raises(ValueError):
        formulas.evaluate(responses["lowpass"], frequencies, VALUES)


def test_evaluate_takes_a_zero_hp_capacitor(responses_with_hp_capacitor, responses):
    values = {**VALUES, "C_HP": 0.0}
    assert np.allclose(formulas.evaluate(responses_with_hp_capacitor["lowpass"], [1e6, 1e7], values),
                       formulas.evaluate(responses["lowpass"], [1e6, 1e7], values), rtol=1e-12)


@pytest.mark.parametrize("call", [
    lambda: formulas.injection(1e6, "XP", g=1e-4, bp=1e-12, lp=2e-12),
    lambda: formulas.lowpass(1e6, 0.0, 1e-12, 2e-12),
    lambda: formulas.lowpass(1e6, math.nan, 1e-12, 2e-12),
    lambda: formulas.lowpass(1e6, 1e-4, 1e-12, -2e-12),
    lambda: formulas.value_of(s * C1, VALUES),
], ids=["node", "zero_g", "nan_g", "negative_c", "value_with_s"])
def test_helpers_refuse_bad_inputs(call):
    with pytest.raises(ValueError):
        call()
