import math
import re
from pathlib import Path

import pytest

from tidegen import cli
from tidegen.calibrate import (CODES, CalibrationError, Calibration, calibrate, nearest_code, read_calibration, steps_of,
                               trim_deck)
from tidegen.design import formulas

ROOT = Path(__file__).resolve().parents[1]
CORE = ROOT / "tests/cases/calibrate/trimmed_biquad.sp"

# IDEAL BLOCK
# G of every OTA grows as (12 + code)^0.7, the DAC's law, and is set so that the formulas put f0 at 10 MHz half way
# between codes 13 and 14.
C1 = 1.1e-12
C2 = 2.2e-12
LOAD = 50e-15               # F from each output wire to ground, as the bench draws it
GCM = 1e-3                  # S of each ideal CMFB
BASE = 12
EXPONENT = 0.7
MIDDLE = 13.5
TOLERANCE = 0.005
STEP = 10                   # Hz, the resolution of the bench's f0
TARGET = 1_000_000          # 10 MHz in steps
TUNING_RUNS = 6


@pytest.fixture(scope="module")
def design():
    return formulas.w0_and_q(formulas.transfer_functions()["lowpass"])


def expected(design, g: float) -> tuple[float, float]:
    """f0 (MHz) and Q of four OTAs of G each, the output loads adding half their value across LP."""
    w0, q = design
    values = formulas.equal_ota_values(g, C1, C2 + LOAD / 2)
    return formulas.value_of(w0, values) / (2 * math.pi) / 1e6, formulas.value_of(q, values)


@pytest.fixture(scope="module")
def rising(design) -> list[float]:
    # Every time constant is a capacitance over G, so f0 scales with G exactly
    unit = 1e-4 * 10.0 / expected(design, 1e-4)[0] / (BASE + MIDDLE) ** EXPONENT
    return [unit * (BASE + code) ** EXPONENT for code in range(CODES)]


def write_netlist(folder: Path, table: list[float], cell: str = "biquad") -> Path:
    core = CORE.read_text().replace(".subckt biquad ", f".subckt {cell} ").replace(".ends biquad", f".ends {cell}")
    lines = [f".param c1={C1:.9g} c2={C2:.9g} gcm={GCM:.9g}",
             *(f".param g_code{code}={g:.12g}" for code, g in enumerate(table)), core]
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "netlist.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def run(folder: Path, table: list[float], cell: str = "biquad") -> Calibration:
    return calibrate(write_netlist(folder, table, cell), "tt", cell=cell, folder=folder / "run")


@pytest.fixture(scope="module")
def nominal(rising, tmp_path_factory) -> tuple[Calibration, str]:
    folder = tmp_path_factory.mktemp("nominal")
    result = run(folder, rising)
    return result, (folder / "run/deck.log").read_text()


# IDEAL BLOCK AGAINST THE FORMULAS
def test_ideal_block_agrees_with_formulas(design, rising, nominal):
    result, _ = nominal
    assert result.code == 13
    for code in (0, result.code, CODES - 1):
        f0, q = expected(design, rising[code])
        f0_error, q_error = result.f0_mhz[code] / f0 - 1, result.q[code] / q - 1
        print(f"code {code}: f0 {result.f0_mhz[code]:.5f} MHz against {f0:.5f} ({100 * f0_error:+.4f} %), "
              f"Q {result.q[code]:.5f} against {q:.5f} ({100 * q_error:+.4f} %)")
        assert abs(f0_error) <= TOLERANCE and abs(q_error) <= TOLERANCE

    figures = result.figures
    assert figures["f0_mhz"] == result.f0_mhz[13] and figures["q"] == result.q[13]
    assert abs(figures["gain_db"]) < 1e-3
    assert figures["f0_code0_mhz"] == result.f0_mhz[0] and figures["f0_code31_mhz"] == result.f0_mhz[-1]
    assert max(figures["cm_error_mv"], figures["inner_cm_mv"]) < 1e-6
    assert figures["f0_min_step_pct"] > 0 and result.falls == []


def test_trimmed_code_is_nearest(nominal):
    result, _ = nominal
    distances = [abs(value - 10.0) for value in result.f0_mhz]
    assert result.code == distances.index(min(distances))
    assert result.f0_mhz[12] < 10.0 < result.f0_mhz[14]


def test_deck_holds_the_corner_and_the_cell(tmp_path, rising, library):
    deck = trim_deck(write_netlist(tmp_path, rising, "trimmed").read_text(), "ss_hot", "trimmed", library)
    assert ".temp 125" in deck and ".param vdd=1.62" in deck and "parameters_cap_high.spice" in deck
    assert re.search(r"(?m)^xdut inp inn .* vdd 0 trimmed$", deck)
    assert deck.splitlines()[0].startswith("Trim search")


def test_other_cell_name(tmp_path, rising, nominal):
    result = run(tmp_path, rising, cell="trimmed")
    assert result.code == nominal[0].code and result.f0_mhz == nominal[0].f0_mhz


# TRIM RULE
# One step of 10 Hz decides, in both orders, and a tie takes the lower code on either side of 10 MHz.
@pytest.mark.parametrize("table, code", [
    ([9.9, 10.1], 0),
    ([10.1, 9.9], 0),
    ([9.9, 10.09999], 1),
    ([10.1, 9.90001], 1),
    ([9.90001, 10.1], 0),
    ([10.09999, 9.9], 0),
    ([11.0, 9.9, 10.1, 9.0], 1),
    ([8.0, 10.3, 9.7, 12.0], 1),
], ids=["tie_lower_below", "tie_lower_above", "upper_nearer_lower_below", "upper_nearer_lower_above",
        "lower_nearer_lower_below", "lower_nearer_lower_above", "tie_inside", "tie_inside_lower_above"])
def test_nearest_code_rule(table, code):
    assert nearest_code(table) == code


def test_nearest_code_of_empty_table():
    with pytest.raises(CalibrationError):
        nearest_code([])


def tuned(folder: Path, table: list[float], lower: int, nearer: int) -> Calibration:
    """The table with G of code lower + 1 moved until that code is `nearer` steps nearer 10 MHz than code lower (a
    tie at 0), on the other side of 10 MHz. f0 of every code depends on its own G alone."""
    table = list(table)
    result = run(folder / "start", table)
    upper = lower + 1
    low, high = steps_of(result.f0_mhz[lower:upper + 1])
    side = 1 if low < TARGET else -1
    wanted = TARGET + side * (abs(low - TARGET) - nearer)
    for attempt in range(TUNING_RUNS):
        if high == wanted:
            return result
        table[upper] *= wanted / high
        result = run(folder / f"attempt{attempt}", table)
        high = steps_of(result.f0_mhz)[upper]
    pytest.fail(f"f0 of code {upper} reached {high} steps of {STEP} Hz, not {wanted}, after {TUNING_RUNS} runs")


# The bench and calibrate agree on the code, or calibrate raises, so each case holds both.
@pytest.mark.parametrize("order", ["rising", "falling"])
@pytest.mark.parametrize("nearer", [0, 1, -1], ids=["tie", "upper_nearer", "lower_nearer"])
def test_bench_rule_on_near_codes(tmp_path, rising, order, nearer):
    table, lower = (rising, 13) if order == "rising" else (rising[::-1], 17)
    result = tuned(tmp_path, table, lower, nearer)
    steps = steps_of(result.f0_mhz)
    distances = [abs(value - TARGET) for value in steps[lower:lower + 2]]
    assert distances[0] - distances[1] == nearer
    assert (steps[lower] > TARGET) == (order == "falling")
    assert result.code == (lower + 1 if nearer > 0 else lower)


# EDGES OF THE SWEEP
def scaled(design, table: list[float], code: int, target_mhz: float) -> list[float]:
    factor = target_mhz / expected(design, table[code])[0]
    return [g * factor for g in table]


@pytest.mark.parametrize("code, target", [(0, 3.03), (CODES - 1, 29.7)], ids=["code0_above_3mhz", "code31_below_30mhz"])
def test_f0_inside_the_sweep(tmp_path, design, rising, code, target):
    result = run(tmp_path, scaled(design, rising, code, target))
    assert abs(result.f0_mhz[code] / target - 1) <= TOLERANCE


@pytest.mark.parametrize("code, target", [(0, 2.97), (CODES - 1, 30.3)], ids=["code0_below_3mhz", "code31_above_30mhz"])
def test_f0_outside_the_sweep_fails(tmp_path, design, rising, code, target):
    with pytest.raises(CalibrationError, match=rf"f0 of code {code} at tt is outside the sweep"):
        run(tmp_path, scaled(design, rising, code, target))

    # Nothing is printed that calibrate could read as a figure
    log = (tmp_path / "run/deck.log").read_text()
    assert re.search(rf"(?m)^Error: f0 of code {code} is outside the sweep", log)
    assert not re.search(r"(?m)^(f0_mhz|q|code|table_rows) = ", log)


# INVERTED OUTPUT
def test_inverted_output_fails(tmp_path, rising):
    """The block's output wires crossed give 180 degrees at 10 kHz, which voids the run whatever f0 reads."""
    netlist = write_netlist(tmp_path, rising, cell="core")
    netlist.write_text(netlist.read_text() + "\n".join([
        ".subckt biquad inp inn outp outn vcm iref trim0 trim1 trim2 trim3 trim4 vdd vss",
        "xcore inp inn outn outp vcm iref trim0 trim1 trim2 trim3 trim4 vdd vss core", ".ends biquad", ""]))
    with pytest.raises(CalibrationError, match="output of code 0, .* at tt is inverted at 10 kHz"):
        calibrate(netlist, "tt", folder=tmp_path / "run")
    log = (tmp_path / "run/deck.log").read_text()
    assert not re.search(r"(?m)^(f0_mhz|q|code|table_rows) = ", log)


# FALLING STEP
def test_falling_step_is_returned_and_refused(tmp_path, rising, capsys):
    table = list(rising)
    table[20], table[21] = table[21], table[20]
    netlist = write_netlist(tmp_path, table)
    assert cli.main(["trim", str(netlist), "--corner", "tt", "--out", str(tmp_path / "run")]) == 1
    out, err = capsys.readouterr()
    assert "f0 falls from code 20 to 21" in err
    assert re.search(r"(?m)^  13 .* trimmed$", out)

    result = read_calibration((tmp_path / "run/deck.log").read_text(), "tt")
    assert [step.code for step in result.falls] == [20]
    assert result.figures["f0_min_step_pct"] == pytest.approx(result.falls[0].pct) and result.falls[0].pct < 0
    assert result.code == 13


# A flat step is no fall; G of code 21 a few parts in 1e6 under that of code 20 drops f0 by a few 10 Hz steps.
@pytest.mark.parametrize("factor, falls", [(1.0, False), (1 - 3e-6, True)], ids=["flat", "just_falling"])
def test_step_at_the_fall(tmp_path, rising, capsys, factor, falls):
    table = list(rising)
    table[21] = table[20] * factor
    netlist = write_netlist(tmp_path, table)
    assert cli.main(["trim", str(netlist), "--corner", "tt", "--out", str(tmp_path / "run")]) == (1 if falls else 0)
    out, err = capsys.readouterr()
    step = float(re.search(r"(?m)^f0_min_step_pct = (\S+)$", out)[1])
    if falls:
        assert "f0 falls from code 20 to 21" in err and -0.001 < step < 0
    else:
        assert err == "" and step == 0


# RUN LOG
def edited(log: str, pattern: str, replacement: str) -> str:
    changed, count = re.subn(pattern, replacement, log, flags=re.M)
    assert count == 1, pattern
    return changed


def test_nominal_log_reads(nominal):
    result, log = nominal
    assert read_calibration(log, "tt") == result


@pytest.mark.parametrize("cut", ["^q_code31 = ", "^table_rows = ", "^f0_mhz_code7 = 8", "^code = "],
                         ids=["last_row", "row_count", "inside_a_number", "figures"])
def test_truncated_log_fails(nominal, cut):
    log = nominal[1]
    end = re.search(cut, log, flags=re.M).end()
    with pytest.raises(CalibrationError):
        read_calibration(log[:end], "tt")


def test_truncated_row_count_fails(nominal):
    log = nominal[1]
    end = re.search(r"(?m)^table_rows = 3", log).end()
    with pytest.raises(CalibrationError, match="rows of the code table"):
        read_calibration(log[:end], "tt")


@pytest.mark.parametrize("pattern, replacement, message", [
    (r"^(q = )\S+$", r"\g<1>7.03O8e-01", "not a number"),
    (r"^(f0_mhz_code20 = )\S+$", r"\g<1>nan", "not a number"),
    (r"^(gain_db = )\S+$", r"\g<1>", "printed 0 times"),
    (r"^(q = \S+)$", r"\1\n\1", "printed 2 times"),
    (r"^f0_min_step_pct = \S+\n", "", "printed 0 times"),
    (r"^(q_code5 = )\S+$", r"\g<1>0", "Q of code 5"),
    (r"^(q = )\S+$", r"\g<1>7.0308320821e-02", "q is"),
    (r"^(f0_mhz_code14 = )\S+$", r"\g<1>1.0000000000e+01", "puts code 14"),
    (r"^(f0_mhz_code0 = )\S+$", r"\g<1>2.9999900000e+00", "outside the sweep"),
    (r"^(f0_mhz_code3 = )\S+$", r"\g<1>6.8976543210e+00", "steps"),
    (r"^(code = )\S+$", r"\g<1>1.35e+01", "not a code"),
    (r"^(code = )\S+$", r"\g<1>3.2e+01", "not a code"),
    (r"^(inner_cm_mv = )\S+$", r"\g<1>1", "inner_cm_mv"),
], ids=["garbled_number", "nan_row", "empty_figure", "figure_twice", "figure_missing", "zero_q", "q_off_table",
        "code_disagrees", "row_outside_sweep", "row_off_grid", "fractional_code", "code_past_31", "inner_cm_not_larger"])
def test_garbled_log_fails(nominal, pattern, replacement, message):
    with pytest.raises(CalibrationError, match=message):
        read_calibration(edited(nominal[1], pattern, replacement), "tt")


# FAILED RUNS
def test_missing_parameter_fails(tmp_path, rising):
    netlist = write_netlist(tmp_path, rising)
    netlist.write_text(netlist.read_text().replace(f" c2={C2:.9g}", ""))
    with pytest.raises(CalibrationError, match="the trim bench failed at tt"):
        calibrate(netlist, "tt", folder=tmp_path / "run")


def test_netlist_closing_with_end(tmp_path, rising, nominal):
    netlist = write_netlist(tmp_path, rising)
    netlist.write_text(netlist.read_text() + ".end\n")
    assert calibrate(netlist, "tt").f0_mhz == nominal[0].f0_mhz


@pytest.mark.parametrize("cell, message", [("filter", "defines the subcircuit filter 0 times"),
                                           ("short", "has 12 ports")])
def test_wrong_cell_fails(tmp_path, rising, cell, message):
    netlist = write_netlist(tmp_path, rising)
    netlist.write_text(netlist.read_text() + ".subckt short a b c d e f g h i j k l\n.ends short\n")
    with pytest.raises(CalibrationError, match=message):
        calibrate(netlist, "tt", cell=cell, folder=tmp_path / "run")


def test_missing_netlist_and_corner(tmp_path, capsys):
    with pytest.raises(CalibrationError, match="netlist.sp"):
        calibrate(tmp_path / "netlist.sp", "tt")
    with pytest.raises(CalibrationError, match="corner 'nokit'"):
        calibrate(tmp_path / "netlist.sp", "nokit")
    assert cli.main(["trim", str(tmp_path / "netlist.sp"), "--corner", "tt"]) == 1
    assert "netlist.sp" in capsys.readouterr().err
