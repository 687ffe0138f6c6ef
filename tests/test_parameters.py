import dataclasses

import pytest
from pydantic import ValidationError

from tidegen.cells.reference import BLOCKS, CELLS, REFERENCE
from tidegen.primitives.differential_pair import DifferentialPair
from tidegen.primitives.guard_ring import GuardRing
from tidegen.primitives.mosfet import Mosfet
from tidegen.units import ParameterError, um

NFET = dict(name="probe", device="nfet_01v8", width=um(1), length=um(0.15))
PFET = dict(NFET, device="pfet_01v8")


def build(kind, overrides):
    base = PFET if overrides.get("device") == "pfet_01v8" else NFET
    return kind(**{**base, **overrides})


def refusal_text(error):
    """Location and message of a refusal, without pydantic's echo of the whole input."""
    if isinstance(error, ValidationError):
        details = error.errors()
        assert len(details) == 1, error
        location = ".".join(str(part) for part in details[0]["loc"])
        return f"{location}: {details[0]['msg']}"
    return str(error)


# ACCEPTED LIMITS
@pytest.mark.parametrize(
    "kind, field, value",
    [
        (Mosfet, "width", um(0.42)),
        (Mosfet, "width", um(100)),
        (Mosfet, "width", um(0.425)),
        (Mosfet, "width", "425nm"),
        (Mosfet, "length", um(0.15)),
        (Mosfet, "length", um(20)),
        (Mosfet, "length", um(0.155)),
        (Mosfet, "fingers", 1),
        (Mosfet, "fingers", 64),
        (Mosfet, "units", 1),
        (Mosfet, "units", 64),
        (DifferentialPair, "width", um(0.42)),
        (DifferentialPair, "length", um(20)),
        (DifferentialPair, "fingers", 64),
        (DifferentialPair, "pattern", "DABBAD/DBAABD"),
        (DifferentialPair, "pattern", "D" + "ABBA" * 16 + "D/D" + "BAAB" * 16 + "D"),
        (GuardRing, "width", um(100)),
        (GuardRing, "length", um(0.15)),
        (GuardRing, "units", 64),
    ],
)
def test_value_at_the_limit_is_accepted(kind, field, value):
    cell = build(kind, {field: value})
    if isinstance(value, str) and field != "pattern":
        assert float(getattr(cell, field)) == pytest.approx(0.425, abs=1e-12)
    else:
        assert getattr(cell, field) == value


@pytest.mark.parametrize(
    "overrides",
    [
        dict(device="nfet_01v8", ring="ptap"),
        dict(device="nfet_01v8", ring="none"),
        dict(device="pfet_01v8", ring="ntap"),
        dict(device="pfet_01v8", ring="none"),
    ],
)
def test_matching_ring_is_accepted(overrides):
    assert build(Mosfet, overrides).ring == overrides["ring"]
    assert build(DifferentialPair, overrides).ring == overrides["ring"]


@pytest.mark.parametrize("overrides", [dict(device="nfet_01v8", ring="ptap"), dict(device="pfet_01v8", ring="ntap")])
def test_guard_ring_takes_its_tap(overrides):
    assert build(GuardRing, overrides).ring == overrides["ring"]


@pytest.mark.parametrize("layer", ["met1", "met2", "met3", "met4"])
def test_every_pin_layer_is_accepted(layer):
    cell = build(Mosfet, dict(pin_layers={"D": layer, "B": layer}))
    assert dict(cell.pin_layers) == {"D": layer, "B": layer}


# REFUSED VALUES
# Each case: cell class, overrides, then what the refusal must name (field, value, allowed range or values).
TOO_LONG = "D" + "AB" * 65 + "D"

REFUSED = {
    # widths and lengths
    "width below 0.42": (Mosfet, dict(width=um(0.415)), "width", "0.415", "0.42 to 100 um"),
    "width above 100": (Mosfet, dict(width=um(100.005)), "width", "100.005", "0.42 to 100 um"),
    "width a fraction above 100": (Mosfet, dict(width=um(100.0001)), "width", "100.0001", "0.42 to 100 um"),
    "width negative": (Mosfet, dict(width=um(-1)), "width", "-1", "0.42 to 100 um"),
    "width off grid": (Mosfet, dict(width=um(0.4251)), "width", "0.4251", "0.42 to 100 um in 5 nm steps"),
    "length below 0.15": (Mosfet, dict(length=um(0.145)), "length", "0.145", "0.15 to 20 um"),
    "length above 20": (Mosfet, dict(length=um(20.005)), "length", "20.005", "0.15 to 20 um"),
    "length off grid": (Mosfet, dict(length=um(0.152)), "length", "0.152", "0.15 to 20 um in 5 nm steps"),
    "pair width below 0.42": (DifferentialPair, dict(width=um(0.415)), "width", "0.415", "0.42 to 100 um"),
    "pair length above 20": (DifferentialPair, dict(length=um(20.005)), "length", "20.005", "0.15 to 20 um"),
    "ring cell length below 0.15": (GuardRing, dict(length=um(0.145)), "length", "0.145", "0.15 to 20 um"),
    # lengths without their unit
    "width as a bare float": (Mosfet, dict(width=0.5), "width", "0.5", "0.42 to 100 um"),
    "length as a bare float": (Mosfet, dict(length=0.15), "length", "0.15", "0.15 to 20 um"),
    "width as bare text": (Mosfet, dict(width="0.5"), "width", "'0.5'", "0.42 to 100 um"),
    "width as garbled text": (Mosfet, dict(width="0.4x5um"), "width", "'0.4x5um'", "0.42 to 100 um"),
    # counts
    "fingers below 1": (Mosfet, dict(fingers=0), "fingers", "0 is", "1 to 64"),
    "fingers above 64": (Mosfet, dict(fingers=65), "fingers", "65", "1 to 64"),
    "fingers not whole": (Mosfet, dict(fingers=2.0), "fingers", "2.0", "1 to 64"),
    "fingers as text": (Mosfet, dict(fingers="4"), "fingers", "'4'", "1 to 64"),
    "fingers as bool": (Mosfet, dict(fingers=True), "fingers", "True", "1 to 64"),
    "units below 1": (Mosfet, dict(units=0), "units", "0 is", "1 to 64"),
    "units above 64": (Mosfet, dict(units=65), "units", "65", "1 to 64"),
    "pair fingers above 64": (DifferentialPair, dict(fingers=65), "fingers", "65", "1 to 64"),
    "ring cell units above 64": (GuardRing, dict(units=65), "units", "65", "1 to 64"),
    "pair units above 64": (DifferentialPair, dict(pattern=TOO_LONG), "pattern", f"{TOO_LONG[:40]!r}... (132 characters)", "1 to 64"),
    # devices
    "device of no kit": (Mosfet, dict(device="nokit"), "device", "'nokit'", "nfet_01v8, pfet_01v8"),
    "pair device of no kit": (DifferentialPair, dict(device="nokit"), "device", "'nokit'", "nfet_01v8, pfet_01v8"),
    "ring cell device of no kit": (GuardRing, dict(device="nokit"), "device", "'nokit'", "nfet_01v8, pfet_01v8"),
    # rings
    "ring unknown": (Mosfet, dict(ring="ptap_ring"), "ring", "'ptap_ring'", "ptap, ntap, none"),
    "pair ring unknown": (DifferentialPair, dict(ring="nwell"), "ring", "'nwell'", "ptap, ntap, none"),
    "ptap around pfet": (Mosfet, dict(device="pfet_01v8", ring="ptap"), "ring", "'ptap'", "ntap, none"),
    "ntap around nfet": (Mosfet, dict(ring="ntap"), "ring", "'ntap'", "ptap, none"),
    "pair ptap around pfet": (DifferentialPair, dict(device="pfet_01v8", ring="ptap"), "ring", "'ptap'", "ntap, none"),
    "pair ntap around nfet": (DifferentialPair, dict(ring="ntap"), "ring", "'ntap'", "ptap, none"),
    "ring cell without a ring": (GuardRing, dict(ring="none"), "ring", "'none'", "ptap, ntap"),
    "ring cell ring unknown": (GuardRing, dict(ring="psub"), "ring", "'psub'", "ptap, ntap"),
    "ring cell ntap around nfet": (GuardRing, dict(ring="ntap"), "ring", "'ntap'", "(allowed: ptap)"),
    "ring cell ptap around pfet": (GuardRing, dict(device="pfet_01v8", ring="ptap"), "ring", "'ptap'", "(allowed: ntap)"),
    # pin layers
    "pin layer met7": (Mosfet, dict(pin_layers={"D": "met7"}), "pin_layers", "'met7'", "met1, met2, met3, met4"),
    "pin layer li1": (Mosfet, dict(pin_layers={"G": "li1"}), "pin_layers", "'li1'", "met1, met2, met3, met4"),
    "pair pin layer met5": (DifferentialPair, dict(pin_layers={"GA": "met5"}), "pin_layers", "'met5'", "met1, met2, met3, met4"),
    "pin of no port": (Mosfet, dict(pin_layers={"X": "met2"}), "pin_layers", "'X'", "D G S B"),
    "pair pin of a device port": (DifferentialPair, dict(pin_layers={"D": "met2"}), "pin_layers", "'D'", "DA DB GA GB S B"),
    "ring cell pin of a pair port": (GuardRing, dict(pin_layers={"GA": "met3"}), "pin_layers", "'GA'", "D G S B"),
    "pin layers garbled": (Mosfet, dict(pin_layers="met2"), "pin_layers", "'met2'", "map of port to pin layer"),
    # patterns
    "pattern counts unequal": (DifferentialPair, dict(pattern="DAABD"), "pattern", "'DAABD'", "must be equal"),
    "pattern counts unequal other way": (DifferentialPair, dict(pattern="DABBD"), "pattern", "'DABBD'", "must be equal"),
    "pattern without B": (DifferentialPair, dict(pattern="DAAD"), "pattern", "'DAAD'", "must be equal and at least 1"),
    "pattern of dummies only": (DifferentialPair, dict(pattern="DDDD"), "pattern", "'DDDD'", "at least 1"),
    "pattern letter unknown": (DifferentialPair, dict(pattern="DACBAD"), "pattern", "'DACBAD'", "A, B and D"),
    "pattern lower case": (DifferentialPair, dict(pattern="dabbad"), "pattern", "'dabbad'", "A, B and D"),
    "pattern centroids differ": (DifferentialPair, dict(pattern="DAABBD"), "pattern", "'DAABBD'", "common centroid"),
    "pattern centroids differ across rows": (DifferentialPair, dict(pattern="DABD/DABD"), "pattern", "'DABD/DABD'", "common centroid"),
    "pattern without left dummy": (DifferentialPair, dict(pattern="ABBAD"), "pattern", "'ABBAD'", "dummy D at both ends"),
    "pattern without right dummy": (DifferentialPair, dict(pattern="DABBA"), "pattern", "'DABBA'", "dummy D at both ends"),
    "pattern second row without dummies": (DifferentialPair, dict(pattern="DABBAD/BAAB"), "pattern", "'DABBAD/BAAB'", "dummy D at both ends"),
    "pattern rows unequal": (DifferentialPair, dict(pattern="DABBAD/DBAD"), "pattern", "'DABBAD/DBAD'", "rows of unequal length"),
    "pattern rows unequal other way": (DifferentialPair, dict(pattern="DBAD/DABBAD"), "pattern", "'DBAD/DABBAD'", "rows of unequal length"),
    "pattern empty": (DifferentialPair, dict(pattern=""), "pattern", "''", "rows of unit letters"),
    "pattern empty row": (DifferentialPair, dict(pattern="DABBAD/"), "pattern", "'DABBAD/'", "dummy D at both ends"),
    "pattern not text": (DifferentialPair, dict(pattern=None), "pattern", "None", "rows of unit letters"),
}

# Refusals whose text misses the field, the value or the allowed range; none at present
MESSAGE_FAULTS: dict[str, str] = {}


def refused_cases(with_faults):
    cases = []
    for name, case in REFUSED.items():
        marks = []
        if with_faults and name in MESSAGE_FAULTS:
            marks = [pytest.mark.xfail(strict=True, reason=MESSAGE_FAULTS[name])]
        cases.append(pytest.param(*case, id=name, marks=marks))
    return cases


@pytest.mark.parametrize("kind, overrides, field, value, allowed", refused_cases(with_faults=False))
def test_refused_construction_writes_no_file(kind, overrides, field, value, allowed, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises((ValidationError, ParameterError)) as refused:
        build(kind, overrides)
    assert field in refusal_text(refused.value)
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("kind, overrides, field, value, allowed", refused_cases(with_faults=True))
def test_refusal_names_field_value_and_allowed(kind, overrides, field, value, allowed):
    with pytest.raises((ValidationError, ParameterError)) as refused:
        build(kind, overrides)
    text = refusal_text(refused.value)
    assert field in text
    assert value in text
    assert allowed in text


def test_missing_field_is_refused():
    with pytest.raises(ValidationError) as refused:
        Mosfet(name="probe", device="nfet_01v8", width=um(1))
    assert "length" in refusal_text(refused.value)


# REFERENCE INSTANCES
def test_reference_names_are_unique():
    assert len(CELLS) == 28 and len(BLOCKS) == 4
    assert sorted(REFERENCE) == sorted(cell.name for cell in CELLS + BLOCKS)


@pytest.mark.parametrize("name", sorted(REFERENCE))
def test_reference_instance_constructs(name):
    cell = REFERENCE[name]
    values = {field.name: getattr(cell, field.name) for field in dataclasses.fields(cell)}
    again = type(cell)(**values)
    assert again == cell
    assert again.devices()
