import re
from dataclasses import dataclass
from pathlib import Path

import pytest

from tidegen.cells.reference import REFERENCE
from tidegen.design import kept

BIQUAD = REFERENCE["biquad"]
IDEAL = Path(__file__).resolve().parent / "cases/biquad/ideal_biquad.sp"
KIT_DEVICES = {"sky130_fd_pr__nfet_01v8": 4, "sky130_fd_pr__pfet_01v8": 4, "sky130_fd_pr__cap_mim_m3_1": 2}
KEPT = kept.read()

# Each wire of a differential node, and the sense it carries: the p wire +1, the n wire -1
WIRES = {"inp": ("IN", 1), "inn": ("IN", -1), "hpp": ("HP", 1), "hpn": ("HP", -1), "bpp": ("BP", 1), "bpn": ("BP", -1),
         "outp": ("LP", 1), "outn": ("LP", -1)}


# SPICE VIEW
@dataclass(frozen=True)
class Line:
    name: str
    nets: tuple[str, ...]
    cell: str
    parameters: dict[str, str]


def read_view(text: str) -> tuple[dict[str, tuple[str, ...]], dict[str, list[Line]], list[str]]:
    """Ports and element lines of every subcircuit, and every line that lies outside a subcircuit."""
    ports, elements, outside, current = {}, {}, [], None
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1]
            ports.setdefault(current, tuple(words[2:]))
            elements.setdefault(current, [])
            continue
        if words[0].lower() == ".ends":
            current = None
            continue
        if current is None:
            outside.append(line)
            continue
        plain = [word for word in words if "=" not in word]
        parameters = dict(word.split("=", 1) for word in words if "=" in word)
        elements[current].append(Line(plain[0], tuple(plain[1:-1]), plain[-1], parameters))
    return ports, elements, outside


PORTS, ELEMENTS, OUTSIDE = read_view(BIQUAD.spice())


@dataclass(frozen=True)
class Device:
    path: str
    model: str
    nets: tuple[str, ...]
    parameters: dict[str, str]


def flatten(cell: str, nets: tuple[str, ...], path: str = "") -> list[Device]:
    """Every kit device below a subcircuit, with the nets of the level above it and inner nets named by their path."""
    names = dict(zip(PORTS[cell], nets))
    found = []
    for line in ELEMENTS[cell]:
        outer = tuple(names.get(net, f"{path}{net}") for net in line.nets)
        if line.cell in KIT_DEVICES:
            found.append(Device(f"{path}{line.name}", line.cell, outer, line.parameters))
        else:
            found += flatten(line.cell, outer, f"{path}{line.name}.")
    return found


TOP = flatten("biquad", PORTS["biquad"])


def instance(name: str) -> Line:
    return next(line for line in ELEMENTS["biquad"] if line.name.lower() == name.lower())


# PORTS
def test_ports_in_order():
    expected = ("INP", "INN", "OUTP", "OUTN", "VCM", "IREF", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "VDD", "VSS")
    assert BIQUAD.ports == expected
    assert PORTS["biquad"] == expected


# CONNECTION OF EACH OTA
def ideal_signs() -> set[tuple[int, str, str, int]]:
    """(OTA, output node, input node, sense) of every transconductor of the ideal deck. A G element drives its current
    into its second node, so the sense is that of the wire it drives times that of the positive input wire."""
    found = set()
    for line in IDEAL.read_text().splitlines():
        words = line.split()
        match = re.fullmatch(r"G(\d)\w*", words[0]) if words else None
        if not match:
            continue
        _, driven, positive, _ = (net.lower() for net in words[1:5])
        found.add((int(match[1]), WIRES[driven][0], WIRES[positive][0], WIRES[driven][1] * WIRES[positive][1]))
    return found


def block_signs() -> set[tuple[int, str, str, int]]:
    """The same from the transistors of the SPICE view: an NMOS device gated from a signal wire draws current from its
    drain wire, which drives the other wire of that node."""
    found = set()
    for device in TOP:
        drain, gate = device.nets[0].lower(), device.nets[1].lower()
        if device.model != "sky130_fd_pr__nfet_01v8" or drain not in WIRES or gate not in WIRES:
            continue
        ota = int(re.match(r"xota(\d)\.", device.path, flags=re.IGNORECASE)[1])
        found.add((ota, WIRES[drain][0], WIRES[gate][0], -WIRES[drain][1] * WIRES[gate][1]))
    return found


def test_ideal_deck_holds_six_transconductors_of_four_otas():
    signs = ideal_signs()
    assert len(signs) == 6
    assert {ota for ota, *_ in signs} == {1, 2, 3, 4}


def test_each_ota_drives_its_node_with_the_signs_of_the_ideal_deck():
    assert block_signs() == ideal_signs()


def test_both_devices_of_every_input_pair_sit_on_one_node():
    pairs = {}
    for device in TOP:
        drain, gate = device.nets[0].lower(), device.nets[1].lower()
        if device.model == "sky130_fd_pr__nfet_01v8" and drain in WIRES and gate in WIRES:
            pairs.setdefault(device.path.rsplit(".", 1)[0], set()).add((WIRES[drain], WIRES[gate]))
    assert len(pairs) == 6
    for path, wires in pairs.items():
        assert len({node for (node, _), _ in wires}) == 1 and len({node for _, (node, _) in wires}) == 1, path
        assert len(wires) == 2, path


# CAPACITORS
def units_across(first: str, second: str) -> list[Device]:
    return [device for device in TOP if device.model == "sky130_fd_pr__cap_mim_m3_1" and set(device.nets) == {first, second}]


@pytest.mark.parametrize("positive, negative, count", [("BPP", "BPN", KEPT.c1_units), ("OUTP", "OUTN", KEPT.c2_units)],
                         ids=["c1_on_bp", "c2_on_lp"])
def test_c1_and_c2_hold_the_kept_units_in_halves_of_both_orientations(positive, negative, count):
    units = units_across(positive, negative)
    assert len(units) == count
    assert sum(device.nets == (positive, negative) for device in units) == count // 2
    for device in units:
        assert float(device.parameters["w"]) == float(device.parameters["l"]) == KEPT.mim_unit


def test_kept_unit_counts_are_6_and_18():
    assert (KEPT.c1_units, KEPT.c2_units) == (6, 18)


def test_the_capacitor_array_has_no_other_unit_on_a_signal_wire():
    array = [device for device in TOP if device.path.lower().startswith("xcapacitors.")]
    across = units_across("BPP", "BPN") + units_across("OUTP", "OUTN")
    assert all(device in across or device.nets == ("VSS", "VSS") for device in array)
    assert {device.path for device in across} <= {device.path for device in array}


def test_capacitor_array_is_placed_on_bp_and_lp():
    line = instance("Xcapacitors")
    assert dict(zip(PORTS[line.cell], line.nets)) == {"P1": "BPP", "N1": "BPN", "P2": "OUTP", "N2": "OUTN", "DUM": "VSS"}


# BIAS
def test_every_ota_shares_nb_and_takes_its_own_fix_from_the_dac():
    nets = {}
    for ota in range(1, 5):
        line = instance(f"Xota{ota}")
        nets[ota] = dict(zip(PORTS[line.cell], line.nets))
        assert nets[ota]["NB"] == "NB"
    assert nets[1]["FIX"] == "FIX1" and nets[2]["FIX"] == "FIX2"
    assert [instance(f"Xota{ota}").cell for ota in range(1, 5)] == ["ota2", "ota2", "ota1", "ota1"]

    dac = instance("Xdac")
    placed = dict(zip(PORTS[dac.cell], dac.nets))
    for port, count in (("NB", 5), ("FIX1", 2), ("FIX2", 2)):
        assert placed[port] == port
        users = [line.name for line in ELEMENTS["biquad"] if port in line.nets]
        assert len(users) == count, (port, users)


# SPICE VIEW
def test_the_view_holds_each_subcircuit_once():
    text = BIQUAD.spice()
    names = re.findall(r"(?im)^\.subckt\s+(\S+)", text)
    assert len(names) == len(set(names))
    placed = {line.cell for lines in ELEMENTS.values() for line in lines}
    assert placed - set(KIT_DEVICES) <= set(names)
    assert set(names) - placed == {"biquad"}
    assert OUTSIDE == []


def test_every_element_is_a_kit_device_or_a_subcircuit_of_the_view():
    for cell, lines in ELEMENTS.items():
        for line in lines:
            assert line.name[0] in "Xx", (cell, line.name)
            if line.cell in KIT_DEVICES:
                assert len(line.nets) == KIT_DEVICES[line.cell], (cell, line.name)
                assert set(line.parameters) == {"w", "l"}, (cell, line.name)
            else:
                assert line.cell in PORTS and len(line.nets) == len(PORTS[line.cell]), (cell, line.name)
                assert not line.parameters, (cell, line.name)


def test_the_view_has_no_multiplier():
    assert not re.search(r"(?i)(^|\s)m\s*=", BIQUAD.spice())


# LAYOUT
def test_every_port_is_pinned_on_met3_at_the_left_edge():
    canvas = BIQUAD.canvas
    pins = {text: (layer, box) for layer, text, box in canvas.pins}
    assert sorted(pins) == sorted(BIQUAD.ports)
    assert {layer for layer, _ in pins.values()} == {"met3"}
    assert max(box.x0 for _, box in pins.values()) < canvas.bbox().x0 + 5.0


def test_bp_and_hp_are_labelled_without_a_pin():
    canvas = BIQUAD.canvas
    labels = {label.text for label in canvas.labels}
    assert {"HPP", "HPN", "BPP", "BPN"} <= labels
    assert not {"HPP", "HPN", "BPP", "BPN"} & {text for _, text, _ in canvas.pins}


def test_the_outer_ring_holds_every_device_of_the_parts():
    *inner, outer = BIQUAD.guards()
    assert outer.kind == "ptap" and outer.devices == sum(guard.devices for guard in inner)
    assert len(inner) == sum(len(part.cell.guards()) for part in BIQUAD.table)


def test_the_dac_lies_below_the_otas_and_the_capacitors_beside_them():
    placed = {item.name: item.transform.rect(item.canvas.bbox()) for item in BIQUAD.canvas.placed}
    otas = [placed[f"ota{index}"] for index in range(1, 5)]
    assert [box.x0 for box in otas] == sorted(box.x0 for box in otas)
    assert placed["dac"].y1 < min(box.y0 for box in otas)
    assert placed["capacitors"].x0 > otas[-1].x1
