import math
import re
import shutil
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from tidegen.design import gmid, sizing
from tidegen.design.corners import header
from tidegen.design.pelgrom import run_ngspice

REPORT = Path(__file__).resolve().parents[1] / "doc/sizing_report.rst"


@pytest.fixture(scope="module")
def sized():
    return sizing.default()


# THE SIZING
def test_sizing_meets_every_limit(sized):
    assert sized.failures == ()
    assert sized.total <= sizing.SUPPLY_LIMIT
    assert sized.trims["tt"].code in (13, 14)
    assert min(trim.top for trim in sized.trims.values()) >= 0.05
    assert min(trim.bottom for trim in sized.trims.values()) >= 0.05
    assert max(trim.half_step for trim in sized.trims.values()) <= 0.025
    assert 12 <= sized.base <= 20


def test_corners_trim_in_the_expected_order(sized):
    """The slow corner needs the highest code and the fast corner the lowest."""
    codes = {name: trim.code for name, trim in sized.trims.items()}
    assert codes["ff_cold"] < codes["tt"] < codes["ss_hot"]


def test_fingers_stay_inside_the_tables_bin(sized):
    for device in sized.devices.values():
        assert sizing.FINGER_RANGE[0] <= device.width <= sizing.FINGER_RANGE[1], device


def test_report_in_the_docs_is_current(sized):
    assert REPORT.read_text() == sizing.report(sized, "python -m tidegen.design.sizing")


# G = gm/2, AGAINST A SECOND SIMULATION
def test_g_is_half_the_simulated_pair_gm(sized, library, tmp_path):
    """The sized pair at tt, code 16, in ngspice: gm of one device and the tail node against the sizing's figures."""
    tables = sizing.tables()
    point = sizing.operating(tables, sized.devices, "tt", sized.tail(16))
    pair = sized.devices["pair"]

    lines = ["Sized pair at tt, code 16", *header(library, "tt"),
             f"Vg ga 0 {sizing.VCM - sizing.CM_LOW}", f"Vd d 0 {sizing.VCM}", f"It s 0 {point.tail / 2:.9g}"]
    lines += [f"X{unit} d ga s 0 sky130_fd_pr__nfet_01v8 w={pair.width} l={pair.length} nf={pair.fingers}"
              for unit in range(pair.units)]
    lines += [".control", "set num_threads=1", "op", "let node = v(s)",
              "let gm_sum = " + " + ".join(f"@m.x{unit}.msky130_fd_pr__nfet_01v8[gm]" for unit in range(pair.units)),
              "print node gm_sum", ".endc", ".end"]
    log = run_ngspice("\n".join(lines) + "\n", tmp_path)
    node = float(re.search(r"(?m)^node = (\S+)", log)[1])
    gm = float(re.search(r"(?m)^gm_sum = (\S+)", log)[1])

    assert node == pytest.approx(point.pair.vsb, abs=0.005)
    assert sized.g == pytest.approx(gm / 2, rel=0.02)
    assert not sized.g == pytest.approx(gm, rel=0.2)


# PAIR DISTORTION, AGAINST A SECOND SIMULATION
def third_harmonic(transfer, amplitude: float = sizing.THD_AMPLITUDE, points: int = 64) -> float:
    """Third harmonic over fundamental (dB) of a differential current for a cosine input."""
    angle = 2 * np.pi * np.arange(points) / points
    current = transfer(amplitude * np.cos(angle))
    first, third = (abs(2 * np.mean(current * np.exp(-1j * k * angle))) for k in (1, 3))
    return 20 * math.log10(third / first)


@pytest.mark.parametrize("corner", ["tt", "ff_cold"])
def test_pair_distortion_agrees_with_simulation(sized, library, tmp_path, corner):
    """The sized pair at its corner's trimmed current in an ngspice DC sweep of the differential input, with an ideal
    tail: its third harmonic at 50 mV peak against the sizing's pair model, within 1 dB."""
    tables = sizing.tables()
    tail = sized.tail(sized.trims[corner].code)
    point = sizing.operating(tables, sized.devices, corner, tail)
    pair = sized.devices["pair"]
    model = sizing.pair_transfer(tables["nfet_01v8", corner], pair, point.tail, point.pair.vds, point.pair.vsb)

    lines = [f"Sized pair at {corner}", *header(library, corner), f"Vcm cm 0 {sizing.VCM - sizing.CM_LOW}",
             "Vdiff vd 0 0", "Ea ga cm vd 0 0.5", "Eb gb cm vd 0 -0.5", f"Vda da 0 {sizing.VCM}", f"Vdb db 0 {sizing.VCM}",
             f"It s 0 {point.tail:.9g}"]
    for unit in range(pair.units):
        lines += [f"Xa{unit} da ga s 0 sky130_fd_pr__nfet_01v8 w={pair.width} l={pair.length} nf={pair.fingers}",
                  f"Xb{unit} db gb s 0 sky130_fd_pr__nfet_01v8 w={pair.width} l={pair.length} nf={pair.fingers}"]
    lines += [".dc Vdiff -0.06 0.06 0.001", ".control", "set num_threads=1", "run",
              "let out = (i(vdb) - i(vda))/2", "print out", ".endc", ".end"]
    log = run_ngspice("\n".join(lines) + "\n", tmp_path)
    values = [float(value) for value in re.findall(r"(?m)^\d+\s+\S+\s+(\S+)\s*$", log)]
    assert len(values) == 121, len(values)
    sweep = np.linspace(-0.06, 0.06, 121)
    simulated = lambda inputs: np.interp(inputs, sweep, values)

    assert third_harmonic(model) == pytest.approx(third_harmonic(simulated), abs=1.0)
    assert float(model(0.01)) == pytest.approx(float(simulated(0.01)), rel=0.03)


# FAILURES THROUGH THE WHOLE SIZING
def quick(**changes) -> sizing.Sizing:
    """One candidate at one base: the sized pair, tail and C2 of the committed sizing."""
    chosen = sizing.default()
    pair = chosen.devices["pair"]
    fixed = sizing.Choices(tails=(chosen.tail_at_16,), pair_lengths=(pair.length,), pair_areas=(pair.total_width * pair.length,),
                           c2_units=(chosen.c2_units,), bases=(chosen.base,), screen_bases=(chosen.base,))
    return sizing.size(replace(fixed, **changes))


def test_one_candidate_repeats_the_sizing():
    assert quick().trims == sizing.default().trims


def test_supply_just_past_the_limit_fails():
    """7.625 tails and 10 uA: a tail of 38.5 uA at code 16 comes to about 303.6 uA."""
    failed = quick(tails=(38.5e-6,))
    assert any("over the 300 uA limit" in failure for failure in failed.failures)
    with pytest.raises(sizing.SizingError, match="over the 300 uA limit"):
        sizing.checked(failed)


def quick_choices() -> sizing.Choices:
    return sizing.Choices(tails=(28e-6,), pair_lengths=(1.0,), pair_areas=(12.0,), c2_units=(14,), bases=(16,),
                          screen_bases=(16,))


def copy_tables(folder: Path) -> Path:
    shutil.copytree(gmid.FOLDER, folder)
    return folder


def test_missing_table_fails(tmp_path):
    folder = copy_tables(tmp_path / "gmid")
    (folder / "pfet_01v8_ss_hot.csv").unlink()
    sizing._table.cache_clear()
    with pytest.raises(sizing.SizingError, match="pfet_01v8_ss_hot.csv can't be read"):
        sizing.size(quick_choices(), folder=folder)


def test_garbled_table_fails(tmp_path):
    folder = copy_tables(tmp_path / "gmid")
    path = folder / "nfet_01v8_tt.csv"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace(",", ",x", 1)
    path.write_text("\n".join(lines) + "\n")
    sizing._table.cache_clear()
    with pytest.raises(sizing.SizingError, match="not a number"):
        sizing.size(quick_choices(), folder=folder)


def test_unknown_stage_fails():
    with pytest.raises(ValueError, match="stage 'layout'"):
        sizing.size(stage="layout")


# PREFERENCE AMONG CANDIDATES
def variant(sized, noise_uv: float, total_ua: float, failures: tuple[str, ...] = ()) -> sizing.Sizing:
    """The committed sizing with its noise, supply total and failures replaced."""
    tail = (total_ua * 1e-6 - sizing.IREF) / 7.625
    return replace(sized, noise={"tt": noise_uv * 1e-6}, step=tail / (sized.base + 16), failures=failures)


@pytest.mark.parametrize("flip", [False, True])
def test_preference_among_quiet_candidates_is_the_lower_current(sized, flip):
    pair = [variant(sized, 190, 250), variant(sized, 150, 230)]
    chosen = sizing.preferred(pair[::-1] if flip else pair)
    assert chosen.total == pytest.approx(230e-6)


@pytest.mark.parametrize("flip", [False, True])
def test_preference_trades_little_noise_for_current(sized, flip):
    near = [variant(sized, 240, 250), variant(sized, 245, 220)]     # 2 % apart: the lower current
    far = [variant(sized, 240, 250), variant(sized, 260, 220)]      # 8 % apart: the lower noise
    assert sizing.preferred(near[::-1] if flip else near).total == pytest.approx(220e-6)
    assert sizing.preferred(far[::-1] if flip else far).total == pytest.approx(250e-6)


def test_preference_keeps_out_failures_and_a_high_supply(sized):
    chosen = sizing.preferred([variant(sized, 150, 280), variant(sized, 120, 230, ("THD",)), variant(sized, 240, 260)])
    assert chosen.total == pytest.approx(260e-6)
    fewest = sizing.preferred([variant(sized, 150, 230, ("THD", "Q")), variant(sized, 250, 230, ("Q",))])
    assert fewest.failures == ("Q",)
    with pytest.raises(sizing.SizingError, match="no candidate"):
        sizing.preferred([])
