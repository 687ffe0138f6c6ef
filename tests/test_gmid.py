import re
from pathlib import Path

import numpy as np
import pytest

from tidegen.design import gmid
from tidegen.design.corners import CORNERS, header
from tidegen.design.gmid import (BODY, COLUMNS, LENGTHS, VDS, VGS, TableError, comment, curves, deck, format_row, generate,
                                 load_table, read_curves)
from tidegen.design.mirror import read_figures
from tidegen.design.pelgrom import SimulationError, run_ngspice

CASES = Path(__file__).resolve().parent / "cases" / "gmid"
NFET_BODY = BODY["nfet_01v8"]


def committed_lines(device="nfet_01v8", corner="tt"):
    return (gmid.FOLDER / f"{device}_{corner}.csv").read_text().splitlines()


def committed_rows(device="nfet_01v8", corner="tt", length=1.0):
    return [line for line in committed_lines(device, corner)[2:] if float(line.split(",")[0]) == length]


def write_synthetic(folder: Path, gm_id, gm_gds=lambda length, vds, vsb, vgs: 20 + vgs,
                    cdd_w=lambda length, vds, vsb, vgs: 0.7e-15) -> Path:
    """A table of made-up nfet curves whose gm_id, gm_gds and cdd_w are functions of (length, vds, vsb, vgs)."""
    rows = []
    for length in LENGTHS:
        for vds, vsb in curves("nfet_01v8"):
            for vgs in VGS:
                current = 1e-9 * np.exp(8 * vgs) * (1 + vds) * (1 - vsb)
                rows.append((length, vds, vsb, vgs, current, gm_id(length, vds, vsb, vgs), gm_gds(length, vds, vsb, vgs),
                             0.5 + vsb, 1e-15, cdd_w(length, vds, vsb, vgs),
                             *(1e-12 / frequency for frequency in gmid.FREQUENCIES)))
    text = "\n".join([comment("nfet_01v8", "tt"), ",".join(COLUMNS), *map(format_row, rows)]) + "\n"
    (folder / "nfet_01v8_tt.csv").write_text(text)
    return folder


def flat(length, vds, vsb, vgs):
    return float(np.interp(vgs, [0.2, 0.5, 1.3], [10, 30, 5]))


@pytest.fixture(scope="module")
def table():
    return load_table("nfet_01v8", "tt")


@pytest.fixture(scope="module")
def regenerated(library, tmp_path_factory):
    folder = tmp_path_factory.mktemp("gmid_run")
    return run_ngspice(deck("nfet_01v8", "tt", 1.0, library), folder)


# GRID OF THE RUNS
def test_curves_of_each_device():
    assert curves("nfet_01v8") == [(vds, vsb) for vds in VDS for vsb in (0.0, 0.2, 0.4)]
    assert curves("pfet_01v8") == [(vds, 0.0) for vds in VDS]


def test_pfet_deck_ties_every_body_to_its_source(library):
    lines = deck("pfet_01v8", "tt", 1.0, library).splitlines()
    assert [line for line in lines if line.startswith("Vb")] == ["Vb0 b0 0 0"]
    devices = [line for line in lines if line.startswith("X")]
    assert len(devices) == len(VDS) and all(line.split()[4] == "b0" for line in devices)


def test_nfet_deck_has_a_body_source_per_vsb(library):
    lines = deck("nfet_01v8", "tt", 1.0, library).splitlines()
    assert [float(line.split()[-1]) for line in lines if line.startswith("Vb")] == [0.0, -0.2, -0.4]
    assert sum(line.startswith("X") for line in lines) == len(VDS) * len(NFET_BODY)


@pytest.mark.parametrize("device", gmid.DEVICES)
@pytest.mark.parametrize("corner", CORNERS)
def test_committed_table_holds_the_grid(device, corner):
    table = load_table(device, corner)
    assert table.values.shape == (len(LENGTHS), len(VDS), len(BODY[device]), len(VGS), len(COLUMNS) - 3)
    assert table.vsb == BODY[device]
    assert len(committed_lines(device, corner)) == 2 + len(LENGTHS) * len(curves(device)) * len(VGS)


# LOOKUP ON THE GRID
def test_grid_point_is_the_row(table):
    row = next(line for line in committed_rows() if line.startswith("1,0.8,0,0.7,"))
    values = dict(zip(COLUMNS, map(float, row.split(","))))
    point = table.at(1.0, 0.8, 0.0, vgs=0.7)

    for name in ("vgs", "id_w", "gm_id", "gm_gds", "vth", "cgg_w", "cdd_w"):
        assert getattr(point, name) == pytest.approx(values[name], rel=1e-12)
    assert point.svg_w == pytest.approx([values[name] for name in gmid.NOISE_COLUMNS], rel=1e-12)
    assert point.frequencies == gmid.FREQUENCIES and point.svg(1e4) == point.svg_w[0]
    with pytest.raises(ValueError, match="frequency 20000 Hz is not one of 10000, 100000, 1e"):
        point.svg(2e4)
    assert table.lengths == LENGTHS and table.device == "nfet_01v8" and table.corner == "tt"

    # The same point found by its current and by its gm/ID
    assert table.at(1.0, 0.8, id_w=point.id_w).vgs == pytest.approx(0.7, abs=1e-9)
    assert table.at(1.0, 0.8, gm_id=point.gm_id).vgs == pytest.approx(0.7, abs=1e-9)


# BETWEEN GRID VALUES
@pytest.mark.parametrize("low, high", [(0.0, 0.2), (0.2, 0.4)])
@pytest.mark.parametrize("share", [0.25, 0.75])
def test_between_two_vsb_values(table, low, high, share):
    ends = [table.at(1.0, 0.8, vsb, id_w=1e-6) for vsb in (low, high)]
    assert ends[0].vgs < ends[1].vgs and ends[0].cdd_w > ends[1].cdd_w
    point = table.at(1.0, 0.8, low + share * (high - low), id_w=1e-6)
    for name in ("vgs", "cdd_w"):
        weighed = (1 - share) * getattr(ends[0], name) + share * getattr(ends[1], name)
        assert getattr(point, name) == pytest.approx(weighed, rel=1e-12)
    assert point.id_w == pytest.approx(1e-6, rel=1e-12)


@pytest.mark.parametrize("low, high", [(0.1, 0.2), (0.4, 0.8), (0.8, 1.2)])
@pytest.mark.parametrize("share", [0.25, 0.75])
def test_between_two_vds_values(table, low, high, share):
    ends = [table.at(0.5, vds, gm_id=12) for vds in (low, high)]
    assert ends[0].id_w != ends[1].id_w and ends[0].cdd_w > ends[1].cdd_w
    point = table.at(0.5, low + share * (high - low), gm_id=12)
    for name in ("id_w", "cdd_w"):
        weighed = (1 - share) * getattr(ends[0], name) + share * getattr(ends[1], name)
        assert getattr(point, name) == pytest.approx(weighed, rel=1e-12)


def test_between_vds_and_vsb_values_at_once(table):
    corners = {(vds, vsb): table.at(1.0, vds, vsb, id_w=1e-6) for vds in (0.4, 0.8) for vsb in (0.2, 0.4)}
    point = table.at(1.0, 0.5, 0.3, id_w=1e-6)
    for name in ("vgs", "cdd_w"):
        expected = sum((0.75 if vds == 0.4 else 0.25) * 0.5 * getattr(found, name) for (vds, vsb), found in corners.items())
        assert getattr(point, name) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("axis", ["VDS", "VSB"])
@pytest.mark.parametrize("slope", [50, -50])
def test_rising_and_falling_neighbours(tmp_path, axis, slope):
    # gm_gds moves along one axis only, upward or downward, and cdd_w the other way
    def sloped(length, vds, vsb, vgs):
        return 100 + slope * (vds if axis == "VDS" else vsb)

    def drain(length, vds, vsb, vgs):
        return (2 - slope / 100 * (vds if axis == "VDS" else vsb)) * 1e-15

    table = load_table("nfet_01v8", "tt", write_synthetic(tmp_path, flat, sloped, drain))
    vds, vsb = (0.5, 0.2) if axis == "VDS" else (0.8, 0.25)
    moved = 0.5 if axis == "VDS" else 0.25
    point = table.at(1.0, vds, vsb, vgs=0.7)
    assert point.gm_gds == pytest.approx(100 + slope * moved, rel=1e-9)
    assert point.cdd_w == pytest.approx((2 - slope / 100 * moved) * 1e-15, rel=1e-9)


# BRANCH AND SIDE
@pytest.mark.parametrize("first, second, expected", [(30, 20, 0.74), (20, 30, 0.95 + 12 / 25 * 0.35)])
def test_gm_id_on_the_falling_branch_above_the_peak(tmp_path, first, second, expected):
    # Two humps of unequal height; 18 /V lies on both sides of each
    def hump(length, vds, vsb, vgs):
        return float(np.interp(vgs, [0.2, 0.5, 0.8, 0.95, 1.3], [10, first, 15, second, 5]))

    table = load_table("nfet_01v8", "tt", write_synthetic(tmp_path, hump))
    assert table.at(1.0, 0.2, gm_id=18).vgs == pytest.approx(expected, abs=1e-4)

    with pytest.raises(ValueError, match=r"gm_id 30\.01 /V is outside 5 to the peak 30 /V"):
        table.at(1.0, 0.2, gm_id=30.01)
    with pytest.raises(ValueError, match=r"outside 5 to the peak"):
        table.at(1.0, 0.2, gm_id=4.99)


@pytest.mark.parametrize("axis, between", [("VDS", (0.15, 0.0)), ("VSB", (0.1, 0.1))])
@pytest.mark.parametrize("peaks", [(30, 28), (28, 30)])
def test_lower_peak_of_two_neighbours_limits_gm_id(tmp_path, axis, between, peaks):
    # The curves' peaks alternate along one axis, so every point between two grid values has one of each
    def peaked(length, vds, vsb, vgs):
        index = VDS.index(vds) if axis == "VDS" else NFET_BODY.index(vsb)
        return float(np.interp(vgs, [0.2, 0.5, 1.3], [10, peaks[index % 2], 5]))

    table = load_table("nfet_01v8", "tt", write_synthetic(tmp_path, peaked))
    vds, vsb = between
    lower = (VDS[peaks.index(28)], vsb) if axis == "VDS" else (vds, NFET_BODY[peaks.index(28)])
    with pytest.raises(ValueError, match=r"peak 28 /V at L = 1 um, VDS {:g} V, VSB {:g} V$".format(*lower)):
        table.at(1.0, vds, vsb, gm_id=29)

    found = table.at(1.0, vds, vsb, gm_id=27.9).vgs
    neighbours = [(0.1, vsb), (0.2, vsb)] if axis == "VDS" else [(vds, 0.0), (vds, 0.2)]
    ends = [table.at(1.0, *neighbour, gm_id=27.9).vgs for neighbour in neighbours]
    assert min(ends) < found < max(ends)


# RANGES
@pytest.mark.parametrize("vds, vsb, drain, body", [
    (0.1, 0.0, 0, 0), (1.2, 0.4, 4, 2), (0.1 - 1e-7, 0.4 + 1e-7, 0, 2), (1.2 + 1e-7, -1e-7, 4, 0)])
def test_edges_of_the_grid_are_accepted(table, vds, vsb, drain, body):
    curve = table.values[LENGTHS.index(1.0), drain, body]
    assert table.at(1.0, vds, vsb, vgs=0.7).id_w == pytest.approx(curve[VGS.index(0.7), 1], rel=1e-12)


@pytest.mark.parametrize("vsb", [0.0, 1e-7, -1e-7])
def test_pfet_at_its_one_vsb_is_accepted(vsb):
    table = load_table("pfet_01v8", "tt")
    curve = table.values[LENGTHS.index(1.0), VDS.index(0.8), 0]
    assert table.at(1.0, 0.8, vsb, vgs=0.9).id_w == pytest.approx(curve[VGS.index(0.9), 1], rel=1e-12)


def test_edges_of_the_curve_are_accepted(table):
    curve = table.values[LENGTHS.index(1.0), VDS.index(0.8), NFET_BODY.index(0.4)]
    assert table.at(1.0, 0.8, 0.4, vgs=1.3).id_w == pytest.approx(curve[-1, 1], rel=1e-12)
    assert table.at(1.0, 0.8, 0.4, vgs=0.2 - 1e-7).id_w == pytest.approx(curve[0, 1], rel=1e-12)
    assert table.at(1.0, 0.8, 0.4, id_w=curve[-1, 1]).vgs == pytest.approx(1.3, abs=1e-9)
    assert table.at(1.0, 0.8, 0.4, id_w=curve[0, 1]).vgs == pytest.approx(0.2, abs=1e-9)

    peak = int(np.argmax(curve[:, 2]))
    assert table.at(1.0, 0.8, 0.4, gm_id=curve[peak, 2]).vgs == pytest.approx(VGS[peak], abs=1e-9)
    assert table.at(1.0, 0.8, 0.4, gm_id=curve[peak:, 2].min()).vgs == pytest.approx(VGS[-1], abs=1e-9)


@pytest.mark.parametrize("arguments, message", [
    ((0.3, 0.8, 0.0), r"L 0\.3 um is not one of the table's lengths 0\.15, 0\.25, 0\.5, 1, 2 um"),
    ((2.0001, 0.8, 0.0), r"L 2\.0001 um is not one of the table's lengths"),
    ((1.0, 1.2001, 0.0), r"VDS 1\.2001 V is outside the table's range 0\.1 to 1\.2 V"),
    ((1.0, 0.0999, 0.0), r"VDS 0\.0999 V is outside the table's range 0\.1 to 1\.2 V"),
    ((1.0, 0.8, -0.0001), r"VSB -0\.0001 V is outside the table's range 0 to 0\.4 V"),
    ((1.0, 0.8, 0.4001), r"VSB 0\.4001 V is outside the table's range 0 to 0\.4 V"),
])
def test_just_past_the_grid(table, arguments, message):
    with pytest.raises(ValueError, match=message):
        table.at(*arguments, vgs=0.7)


@pytest.mark.parametrize("vsb", [0.0001, -0.0001, 0.2])
def test_pfet_source_above_its_body_is_refused(vsb):
    table = load_table("pfet_01v8", "tt")
    with pytest.raises(ValueError, match=rf"VSB {vsb:g} V is outside the table's range 0 to 0 V"):
        table.at(1.0, 0.8, vsb, vgs=0.9)


def test_just_past_the_curve(table):
    curve = table.values[LENGTHS.index(1.0), VDS.index(0.8), NFET_BODY.index(0.0)]
    peak, bottom, top = curve[:, 2].max(), curve[0, 1], curve[-1, 1]
    lowest = curve[int(np.argmax(curve[:, 2])):, 2].min()
    with pytest.raises(ValueError, match=rf"to the peak {peak:.5g} /V at L = 1 um, VDS 0.8 V, VSB 0 V"):
        table.at(1.0, 0.8, gm_id=peak * 1.0001)
    with pytest.raises(ValueError, match=rf"gm_id .* /V is outside {lowest:.5g} to the peak"):
        table.at(1.0, 0.8, gm_id=lowest * 0.9999)
    with pytest.raises(ValueError, match=rf"outside {bottom:.5g} to {top:.5g} A/um"):
        table.at(1.0, 0.8, id_w=top * 1.0001)
    with pytest.raises(ValueError, match=rf"outside {bottom:.5g} to {top:.5g} A/um"):
        table.at(1.0, 0.8, id_w=bottom * 0.9999)
    with pytest.raises(ValueError, match=r"vgs 1\.3001 V is outside 0\.2 to 1\.3 V"):
        table.at(1.0, 0.8, vgs=1.3001)
    with pytest.raises(ValueError, match=r"vgs 0\.1999 V is outside 0\.2 to 1\.3 V"):
        table.at(1.0, 0.8, vgs=0.1999)


@pytest.mark.parametrize("keys", [{}, {"vgs": 0.7, "id_w": 1e-6}])
def test_one_key_is_needed(table, keys):
    with pytest.raises(ValueError, match="exactly one"):
        table.at(1.0, 0.8, **keys)


# GARBLED TABLES
# Each case is the committed nfet_01v8 tt table cut to its comment, its header and its first 20 rows (41 rows for
# the truncated case), with one edit. garbled() rebuilds a case from the table, and a test holds the files equal to it.
GARBLED = {
    "truncated": r"line 43 has 6 fields, where 15 are needed",
    "not_a_number": r"line 14: id_w is '\d\.\d+e-O\d+', not a number",
    "not_finite": r"line 10: cgg_w is '1e999', which is not finite",
    "missing_column": r"columns l_um,vds,vsb,vgs,id_w,gm_id,vth,.*; missing \['gm_gds'\], extra \[\]",
    "duplicated_row": r"line 17 repeats the point of line 11 \(L 0\.15, VDS 0\.1, VSB 0, VGS 0\.4\)",
    "no_comment": r"has no comment line; its first line must be '# Generated by",
}


def garbled(case: str) -> str:
    lines = committed_lines()
    kept = lines[:22]
    if case == "truncated":
        # The 43rd line is cut after its sixth field, with no line end
        return "\n".join(lines[:42] + [",".join(lines[42].split(",")[:6])])
    if case == "not_a_number":
        fields = kept[13].split(",")
        fields[COLUMNS.index("id_w")] = fields[COLUMNS.index("id_w")].replace("e-", "e-O")
        kept[13] = ",".join(fields)
    elif case == "not_finite":
        fields = kept[9].split(",")
        fields[COLUMNS.index("cgg_w")] = "1e999"
        kept[9] = ",".join(fields)
    elif case == "missing_column":
        column = COLUMNS.index("gm_gds")
        kept[1:] = [",".join(line.split(",")[:column] + line.split(",")[column + 1:]) for line in kept[1:]]
    elif case == "duplicated_row":
        kept.insert(16, kept[10])
    elif case == "no_comment":
        kept = kept[1:]
    return "\n".join(kept) + "\n"


@pytest.mark.parametrize("case, message", GARBLED.items())
def test_garbled_table_fails(case, message):
    with pytest.raises(TableError, match=message):
        load_table("nfet_01v8", "tt", CASES / case)


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_case_is_one_edit_of_the_committed_table(case):
    assert (CASES / case / "nfet_01v8_tt.csv").read_text() == garbled(case)


def test_missing_file_fails(tmp_path):
    with pytest.raises(TableError, match="can't be read"):
        load_table("nfet_01v8", "tt", tmp_path)


@pytest.mark.parametrize("device, message", [
    ("nfet_01v8", "lacks 1 of its 3375 grid points, the first at L 0.15, VDS 0.8, VSB 0.4, VGS 0.275"),
    ("pfet_01v8", "lacks 1 of its 1125 grid points, the first at L 0.5, VDS 0.2, VSB 0, VGS 0.275")])
def test_missing_grid_point_fails(tmp_path, device, message):
    lines = committed_lines(device)
    del lines[500]
    (tmp_path / f"{device}_tt.csv").write_text("\n".join(lines) + "\n")
    with pytest.raises(TableError, match=re.escape(message)):
        load_table(device, "tt", tmp_path)


def test_pfet_row_with_a_source_above_its_body_fails(tmp_path):
    lines = committed_lines("pfet_01v8")
    fields = lines[100].split(",")
    fields[COLUMNS.index("vsb")] = "0.2"
    lines[100] = ",".join(fields)
    (tmp_path / "pfet_01v8_tt.csv").write_text("\n".join(lines) + "\n")
    with pytest.raises(TableError, match=r"line 101: vsb 0\.2 is not one of 0$"):
        load_table("pfet_01v8", "tt", tmp_path)


def test_current_that_does_not_rise_fails(tmp_path):
    lines = committed_lines()
    fields = [line.split(",") for line in lines[100:102]]
    fields[0][4], fields[1][4] = fields[1][4], fields[0][4]
    lines[100:102] = [",".join(row) for row in fields]
    (tmp_path / "nfet_01v8_tt.csv").write_text("\n".join(lines) + "\n")
    with pytest.raises(TableError, match=r"id_w does not rise from VGS 0\.4 to 0\.425 V at L 0\.15, VDS 0\.1, VSB 0\.4$"):
        load_table("nfet_01v8", "tt", tmp_path)


def test_comment_of_another_corner_fails(tmp_path):
    text = (gmid.FOLDER / "nfet_01v8_ss_hot.csv").read_text()
    (tmp_path / "nfet_01v8_tt.csv").write_text(text)
    with pytest.raises(TableError, match="corner tt"):
        load_table("nfet_01v8", "tt", tmp_path)


# SECOND SIMULATION
# The kit bins its models by finger width, and a finger of 8 um falls in another bin than one of 4 um.
WIDE_FINGER = pytest.mark.xfail(strict=True, reason="the kit's W = 8 um bin gives 6 % more (nfet) and 15 % less (pfet) "
                                "current per um than its W = 4 um bin at the same VGS")


@pytest.mark.parametrize("device, current, fingers", [
    pytest.param("nfet_01v8", 14e-6, 1, marks=WIDE_FINGER), pytest.param("pfet_01v8", 7e-6, 1, marks=WIDE_FINGER),
    ("nfet_01v8", 14e-6, 2), ("pfet_01v8", 7e-6, 2)])
def test_wider_device_agrees_with_the_table(library, tmp_path, device, current, fingers):
    # W = 8 um as one finger, or as two fingers of 4 um in parallel as the primitives' netlists write them
    width, vds, sign, model = 8.0, 0.8, 1 if device == "nfet_01v8" else -1, gmid.DEVICES[device]
    point = load_table(device, "tt").at(1.0, vds, 0.0, id_w=current / width)

    gm = "+".join(f"@m.x{finger}.m{model}[gm]" for finger in range(fingers))
    lines = [f"{model} W = 8 um L = 1 um in {fingers} fingers at one point", *header(library, "tt"),
             f"Vg g 0 {sign * point.vgs:.9g} ac 1", f"Vd d 0 {sign * vds:g}",
             *(f"X{finger} d g 0 0 {model} w={width / fingers:g} l=1" for finger in range(fingers)), "Hout out 0 Vd 1",
             ".control", "set num_threads=1", "op", "let drain_a = abs(i(vd))", f"let gm_s = {gm}", "print drain_a", "print gm_s",
             "noise v(out) vg dec 1 10k 100k", "let input_v2 = noise1.inoise_spectrum[0]^2",
             "let referred_v2 = (noise1.onoise_spectrum[0]/op1.gm_s)^2", "print input_v2", "print referred_v2", ".endc", ".end"]
    names = ["drain_a", "gm_s", "input_v2", "referred_v2"]
    figures = read_figures(run_ngspice("\n".join(lines) + "\n", tmp_path), names)

    assert figures["drain_a"] == pytest.approx(current, rel=0.005)
    assert figures["gm_s"] == pytest.approx(point.gm_id * current, rel=0.005)
    assert figures["input_v2"] == pytest.approx(point.svg(1e4) / width, rel=0.005)

    # The gate-referred route and the gm-referred drain noise agree at this bias, and flicker noise is there
    assert figures["referred_v2"] == pytest.approx(figures["input_v2"], rel=0.01)
    assert point.svg(1e4) > 5 * point.svg(1e8)


# The primitives share the diffusion between two fingers, which gives 23 % less drain capacitance per um than the
# table's fingers at this bias, so the table's finger is checked alone with its own diffusion.
@pytest.mark.parametrize("gate, agrees", [(0, True), (1, False)])
def test_drain_capacitance_agrees_with_the_table(library, tmp_path, gate, agrees):
    # With gate = 1 the gate is driven as well, so the drain current also carries gm and the gate-drain transcapacitance
    model, frequency = gmid.DEVICES["nfet_01v8"], gmid.CAPACITANCE_FREQUENCY
    point = load_table("nfet_01v8", "tt").at(1.0, 0.8, 0.0, id_w=14e-6 / 8.0)
    lines = [f"{model} W = 4 um L = 1 um drain capacitance at one point", *header(library, "tt"),
             f"Vg g 0 dc {point.vgs:.9g} ac {gate}", "Vd d 0 dc 0.8 ac 1",
             f"X0 d g 0 0 {model} w={gmid.WIDTH:g} l=1 {gmid.DIFFUSION}",
             ".control", "set num_threads=1", "op", "let drain_a = abs(i(vd))", "print drain_a",
             f"ac lin 1 {frequency:g} {frequency:g}", f"let drain_f = -imag(i(vd))/(2*pi*{frequency:g})", "print drain_f",
             ".endc", ".end"]
    figures = read_figures(run_ngspice("\n".join(lines) + "\n", tmp_path), ["drain_a", "drain_f"])

    assert figures["drain_a"] == pytest.approx(point.id_w * gmid.WIDTH, rel=0.005)
    measured = figures["drain_f"] / gmid.WIDTH
    if agrees:
        assert measured == pytest.approx(point.cdd_w, rel=0.02)
    else:
        assert abs(measured / point.cdd_w - 1) > 0.5


# GENERATION
def test_regenerated_rows_are_the_committed_rows(regenerated):
    rows = [format_row(row) for row in read_curves(regenerated, "nfet_01v8", 1.0)]
    assert len(rows) == len(curves("nfet_01v8")) * len(VGS)
    assert rows == committed_rows()


@pytest.mark.parametrize("change, message", [
    (lambda log: log.replace("\ncgg 3 0.7 ", "\ncgg 3 0.7 x", 1), r"cgg 3 at VGS 0\.7 is .*not 1 finite numbers"),
    (lambda log: re.sub(r"(?m)^noise 5 1\.3 .*\n", "", log), r"missing \['noise 5 at VGS 1\.3'\]"),
    (lambda log: re.sub(r"(?m)^cdd 7 0\.55 .*\n", "", log), r"missing \['cdd 7 at VGS 0\.55'\]"),
    (lambda log: re.sub(r"(?m)^(cdd 2 0\.9) .*$", r"\1 1e999", log), r"cdd 2 at VGS 0\.9 is '1e999', not 1 finite numbers"),
    (lambda log: re.sub(r"(?m)^(cdd 2 0\.9) .*$", r"\1 nan", log), r"cdd 2 at VGS 0\.9 is 'nan', not 1 finite numbers"),
    (lambda log: re.sub(r"(?m)^(cdd 4 0\.5) (\S+)$", r"\1 -\2", log),
     r"VDS 0\.2 V, VSB 0\.2 V, VGS 0\.5 V: .* Cdd -3\.\d+e-15 F and the noise .* must all be above 0"),
    (lambda log: log + "point 0 0.2 " + " ".join(["1"] * 7) + "\n", r"point 0 at VGS 0\.2 is echoed twice"),
    (lambda log: log + "point 15 0.2 " + " ".join(["1"] * 7) + "\n", r"point 15 at VGS '0\.2', which is not on the sweep"),
    (lambda log: re.sub(r"(?m)^(point 1 0\.7 \S+ \S+ )\S+", r"\g<1>0", log),
     r"VDS 0\.1 V, VSB 0\.2 V, VGS 0\.7 V: the gate, drain and body sit at 0\.7, 0\.1 and 0 V, not 0\.7, 0\.1 and -0\.2 V"),
])
def test_garbled_log_fails(regenerated, change, message):
    assert change(regenerated) != regenerated
    with pytest.raises(SimulationError, match=message):
        read_curves(change(regenerated), "nfet_01v8", 1.0)


def test_unknown_model_writes_no_table(library, tmp_path, monkeypatch):
    monkeypatch.setitem(gmid.DEVICES, "nfet_01v8", "nokit_nfet")
    with pytest.raises(SimulationError, match="failed, so no table is written"):
        generate(tmp_path / "out", tmp_path / "runs", 2, library, devices=("nfet_01v8",), corners=("tt",))
    assert not (tmp_path / "out").exists()


def test_one_failed_run_writes_no_table(library, tmp_path, monkeypatch):
    def broken(device, corner, length, library):
        text = deck(device, corner, length, library)
        return text.replace(gmid.DEVICES[device] + " w=", "nokit_nfet w=") if length == 2.0 else text

    (tmp_path / "out").mkdir()
    monkeypatch.setattr(gmid, "deck", broken)
    with pytest.raises(SimulationError, match="run nfet_01v8_tt_l2 failed"):
        generate(tmp_path / "out", tmp_path / "runs", 2, library, devices=("nfet_01v8",), corners=("tt",))
    assert list((tmp_path / "out").iterdir()) == []


def test_missing_ngspice_writes_no_table(library, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(SimulationError, match="ngspice is not on PATH"):
        generate(tmp_path / "out", tmp_path / "runs", 1, library, devices=("pfet_01v8",), corners=("ss_hot",))
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("jobs", [0, 9, 2.5])
def test_jobs_out_of_range_fail(tmp_path, jobs):
    with pytest.raises(ValueError, match="from 1 to 8"):
        generate(tmp_path / "out", tmp_path / "runs", jobs)
