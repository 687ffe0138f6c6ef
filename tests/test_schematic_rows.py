import re
from dataclasses import replace
from pathlib import Path

import pytest

from tidegen.measure import schematic_rows
from tidegen.measure.schematic_rows import Judgement, Record, Row, RowsError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases/schematic_rows"
ROWS, CORNERS = schematic_rows.read_rows(schematic_rows.configuration_tables(ROOT / "signoff/biquad.toml", ROOT))
BY_NAME = {row.name: row for row in ROWS}
PENDING = "release1:miss:*                  a failing case of our own tests, kept and listed until it passes\n"
STEP = 1e-4                 # how far past or inside a limit a figure is put


def recorded() -> dict[tuple[str, str], Record]:
    records = {("trim", corner): Record((CASES / f"trim_{corner}.txt").read_text()) for corner in CORNERS}
    records["supply", "tt"] = Record((CASES / "supply_tt.txt").read_text())
    return records


def with_figure(records, bench, corner, name, value, status=0):
    """The records with one printed figure of one run set to a value (a number or a text)."""
    log = records[bench, corner].log
    text = value if isinstance(value, str) else f"{value:.10e}"
    changed, count = re.subn(rf"(?m)^{name} = \S+$", f"{name} = {text}", log)
    assert count == 1, f"{name} is not printed once in the recorded {bench} log at {corner}"
    return {**records, (bench, corner): Record(changed, status)}


def judge(records, pending=PENDING):
    return schematic_rows.judge(ROWS, records, pending)


def failures(verdict) -> str:
    return "\n".join(verdict.failures)


# RECORDED RUNS
def test_recorded_runs_pass():
    verdict = judge(recorded())
    assert verdict.passed, failures(verdict)
    assert len(verdict.judgements) == 19
    found = {(judgement.row.name, judgement.corner): judgement.value for judgement in verdict.judgements}
    assert found["q", "tt"] == pytest.approx(0.65765681547)
    assert found["q", "ss_hot"] == pytest.approx(0.6531828035)
    assert found["supply_current", "tt"] == pytest.approx(243.603)
    assert found["inner_cm", "ff_cold"] == pytest.approx(8.2432028724)


def test_rows_and_runs():
    binding = sorted(row.name for row in ROWS if not row.stretch)
    assert binding == ["f0_monotonic", "f0_trimmed", "inner_cm", "passband_gain", "q", "supply_current"]
    assert [row.name for row in ROWS if row.stretch] == ["cm_error"]
    assert BY_NAME["supply_current"].corners == ("tt",)
    assert schematic_rows.runs_of(ROWS, CORNERS) == [("trim", "tt"), ("trim", "ss_hot"), ("trim", "ff_cold"), ("supply", "tt")]


def test_table_lists_every_row_and_corner():
    verdict = judge(recorded())
    text = schematic_rows.report(verdict, ROWS)
    assert re.search(r"(?m)^q +ss_hot +0\.6532 +min 0\.6222 +0\.03098 +pass$", text)
    assert re.search(r"(?m)^supply_current +tt +243\.6 uA +max 300 +56\.4 uA +pass$", text)
    assert re.search(r"(?m)^cm_error +ff_cold .* pass \(stretch\)$", text)
    assert text.endswith("schematic rows: PASS")


# LIMITS
LIMITS = [("q", "trim", "q", "minimum"), ("q", "trim", "q", "maximum"), ("f0_trimmed", "trim", "f0_mhz", "minimum"),
          ("f0_trimmed", "trim", "f0_mhz", "maximum"), ("f0_monotonic", "trim", "f0_min_step_pct", "minimum"),
          ("inner_cm", "trim", "inner_cm_mv", "maximum"), ("supply_current", "supply", "idd_ua", "maximum")]


@pytest.mark.parametrize("row, bench, name, kind", LIMITS, ids=[f"{row}_{kind}" for row, _, _, kind in LIMITS])
@pytest.mark.parametrize("side", ["past", "inside"])
def test_figure_at_limit(row, bench, name, kind, side):
    limit = getattr(BY_NAME[row], kind)
    outward = -1 if kind == "minimum" else 1
    value = limit + (outward if side == "past" else -outward) * STEP
    corner = "tt"
    verdict = judge(with_figure(recorded(), bench, corner, name, value))
    if side == "inside":
        assert verdict.passed, failures(verdict)
    else:
        assert not verdict.passed
        assert f"{row} misses at {corner}" in failures(verdict)
        assert f"no line biquad_schematic:{row}" in failures(verdict)


def test_stretch_miss_gates_nothing():
    verdict = judge(with_figure(recorded(), "trim", "ss_hot", "cm_error_mv", 25.5))
    assert verdict.passed, failures(verdict)
    assert re.search(r"(?m)^cm_error +ss_hot .* miss \(stretch\)$", schematic_rows.table(verdict))


def test_negative_figure_under_lone_max_fails():
    verdict = judge(with_figure(recorded(), "supply", "tt", "idd_ua", -12.0))
    assert not verdict.passed
    assert "meets its lone max only by being negative" in failures(verdict)


# MISSING AND GARBLED RUNS
@pytest.mark.parametrize("run", [("trim", "ff_cold"), ("trim", "tt"), ("supply", "tt")])
def test_missing_corner_fails(run):
    records = recorded()
    del records[run]
    verdict = judge(records)
    assert not verdict.passed
    assert f"no run of {run[0]} at {run[1]}" in failures(verdict)


def test_missing_log_fails():
    verdict = judge({**recorded(), ("trim", "ss_hot"): Record(None, 1)})
    assert not verdict.passed
    assert "trim at ss_hot: there is no run log" in failures(verdict)


def test_empty_log_fails():
    verdict = judge({**recorded(), ("trim", "ss_hot"): Record("")})
    assert "trim at ss_hot: the run log is empty" in failures(verdict)


def test_ngspice_error_fails():
    records = {**recorded(), ("supply", "tt"): Record((CASES / "supply_tt_undefined_vector.txt").read_text(), 1)}
    verdict = judge(records)
    assert not verdict.passed
    assert "supply at tt: ngspice reported" in failures(verdict)


@pytest.mark.parametrize("cut", ["inner_cm_mv =", "q = ", "table_rows ="])
def test_truncated_log_fails(cut):
    records = recorded()
    log = records["trim", "ff_cold"].log
    records["trim", "ff_cold"] = Record(log[:log.index(cut)])
    verdict = judge(records)
    assert not verdict.passed
    assert "trim at ff_cold: the run log is cut short" in failures(verdict)


def test_void_trim_run_fails():
    records = recorded()
    log = records["trim", "tt"].log.replace("f0_mhz = ", "Error: f0 of code 31 is outside the sweep from 3 MHz to 30 MHz\nf0_mhz = ")
    verdict = judge({**records, ("trim", "tt"): Record(log, 1)})
    assert not verdict.passed
    assert "trim at tt: ngspice reported 'Error: f0 of code 31" in failures(verdict)


def test_missing_figure_fails():
    records = recorded()
    log = re.sub(r"(?m)^gain_db = .*\n", "", records["trim", "ss_hot"].log)
    verdict = judge({**records, ("trim", "ss_hot"): Record(log)})
    assert not verdict.passed
    assert "trim at ss_hot: gain_db is not printed" in failures(verdict)


@pytest.mark.parametrize("text, reason", [("", "not a number"), ("6.5e-01x", "not a number"), ("0.6.5", "not a number"),
                                          ("nan", "not finite"), ("-nan", "not finite"), ("inf", "not finite"),
                                          ("1e999", "not finite")])
def test_garbled_figure_fails(text, reason):
    verdict = judge(with_figure(recorded(), "trim", "tt", "q", text))
    assert not verdict.passed
    assert f"trim at tt: q is {text!r}, {reason}" in failures(verdict)


def test_figure_printed_twice_with_different_values_fails():
    records = recorded()
    log = records["trim", "tt"].log.replace("table_rows", "q = 6.6000000000e-01\ntable_rows")
    verdict = judge({**records, ("trim", "tt"): Record(log)})
    assert not verdict.passed
    assert "trim at tt: q is printed 2 times with different values" in failures(verdict)


def test_figure_printed_twice_with_one_value_passes():
    records = recorded()
    log = records["trim", "tt"].log.replace("table_rows", "q = 6.5765681547e-01\ntable_rows")
    verdict = judge({**records, ("trim", "tt"): Record(log)})
    assert verdict.passed, failures(verdict)


@pytest.mark.parametrize("status", [1, 2, -9])
def test_failed_exit_with_every_row_met_fails(status):
    records = recorded()
    records["trim", "ss_hot"] = replace(records["trim", "ss_hot"], status=status)
    verdict = judge(records)
    assert not verdict.passed
    assert f"trim at ss_hot: signoff sim exited {status} with no binding row missed" in failures(verdict)


# PENDING LIST
MISS = "biquad_schematic:q               Q of the schematic reads ss_hot 0.6101 against min 0.6222\n"


def missed_q(status=1):
    return with_figure(recorded(), "trim", "ss_hot", "q", 0.61012, status)


@pytest.mark.parametrize("status", [0, 1])
def test_listed_miss_with_its_corner_passes(status):
    verdict = judge(missed_q(status), PENDING + MISS)
    assert verdict.passed, failures(verdict)
    assert re.search(r"(?m)^q +ss_hot +0\.6101 +min 0\.6222 +-0\.01208 +miss, pending$", schematic_rows.table(verdict))


@pytest.mark.parametrize("line", ["biquad_schematic:q\tQ reads ss_hot 0.6101", "  biquad_schematic:q  ss_hot 0.61012 "])
def test_listed_miss_in_other_spacing_passes(line):
    verdict = judge(missed_q(), PENDING + line + "\n")
    assert verdict.passed, failures(verdict)


def test_listed_miss_without_reason_fails():
    verdict = judge(missed_q(), PENDING + "biquad_schematic:q\n")
    assert not verdict.passed
    assert "biquad_schematic:q does not give the figure reached at ss_hot" in failures(verdict)


def test_unlisted_miss_fails():
    verdict = judge(missed_q())
    assert not verdict.passed
    assert "q misses at ss_hot (0.6101 against min 0.6222) and the pending list has no line biquad_schematic:q" \
        in failures(verdict)


@pytest.mark.parametrize("reason", ["Q of the schematic reads 0.6101 against min 0.6222", "Q reads ff_cold 0.6101",
                                    "Q reads ss_hot 0.61", "Q reads ss_hot 0.6102", "Q reads xss_hot 0.6101"])
def test_listed_miss_without_its_corner_and_figure_fails(reason):
    verdict = judge(missed_q(), PENDING + f"biquad_schematic:q  {reason}\n")
    assert not verdict.passed
    assert 'biquad_schematic:q does not give the figure reached at ss_hot ("ss_hot 0.6101")' in failures(verdict)


def test_listed_miss_at_two_corners_needs_both():
    records = with_figure(missed_q(), "trim", "tt", "q", 0.6201, 1)
    verdict = judge(records, PENDING + MISS)
    assert not verdict.passed
    assert "at tt" in failures(verdict) and "at ss_hot" not in failures(verdict)
    verdict = judge(records, PENDING + "biquad_schematic:q  reads tt 0.6201 and ss_hot 0.6101\n")
    assert verdict.passed, failures(verdict)


def test_listed_row_that_passes_fails():
    verdict = judge(recorded(), PENDING + "biquad_schematic:q  reads ss_hot 0.6532\n")
    assert not verdict.passed
    assert "biquad_schematic:q is listed, but the row passes at every corner" in failures(verdict)


@pytest.mark.parametrize("line, message", [
    ("biquad_schematic:cm_error  reads ff_cold 7.951", "a stretch row gates nothing"),
    ("biquad_schematic:thd  not built", "names no row on the trim or supply bench"),
    ("biquad_schematic:*  any row", "names no row on the trim or supply bench"),
])
def test_listed_line_under_which_nothing_fails_fails(line, message):
    verdict = judge(recorded(), PENDING + line + "\n")
    assert not verdict.passed
    assert message in failures(verdict)


def test_row_listed_twice_fails():
    verdict = judge(missed_q(), PENDING + MISS + MISS)
    assert not verdict.passed
    assert "lists biquad_schematic:q a second time" in failures(verdict)


def test_other_pending_keys_are_ignored():
    pending = (ROOT / "signoff/pending").read_text()
    assert schematic_rows.read_pending(pending, ROWS) == ({}, [])


# WORST MARGIN
def test_nearer_limit_is_taken_in_both_orders():
    row = BY_NAME["q"]
    assert schematic_rows.margin(row, 0.63) == ("min 0.6222", pytest.approx(0.0078))
    assert schematic_rows.margin(row, 0.78) == ("max 0.7918", pytest.approx(0.0118))
    flipped = replace(row, minimum=-row.maximum, maximum=-row.minimum)
    assert schematic_rows.margin(flipped, -0.63) == ("max -0.6222", pytest.approx(0.0078))
    assert schematic_rows.margin(flipped, -0.78) == ("min -0.7918", pytest.approx(0.0118))


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_least_margin_in_both_orders(order):
    row = BY_NAME["q"]
    first = Judgement(row, order[0], value=0.64, limit="min 0.6222", margin=0.0178)
    second = Judgement(row, order[1], value=0.63, limit="min 0.6222", margin=0.0078)
    assert schematic_rows.least_margin([first, second]).corner == order[1]
    assert schematic_rows.least_margin([second, first]).corner == order[1]


@pytest.mark.parametrize("lower, higher", [("tt", "ff_cold"), ("ff_cold", "tt")])
def test_least_margin_of_judged_runs(lower, higher):
    records = with_figure(recorded(), "trim", lower, "q", 0.6301)
    records = with_figure(records, "trim", higher, "q", 0.6401)
    verdict = judge(records)
    assert verdict.passed, failures(verdict)
    worst = schematic_rows.least_margin([judgement for judgement in verdict.judgements if judgement.row.name == "q"])
    assert worst.corner == lower
    assert f"least margin of q: 0.0079 at {lower}" in schematic_rows.report(verdict, ROWS)


def test_least_margin_skips_figures_that_failed():
    row = BY_NAME["q"]
    judged = [Judgement(row, "tt", failure="trim at tt: q is not printed"),
              Judgement(row, "ss_hot", value=0.65, limit="min 0.6222", margin=0.0278)]
    assert schematic_rows.least_margin(judged).corner == "ss_hot"
    assert schematic_rows.least_margin(judged[:1]) is None


# CONFIGURATION
def write_config(folder: Path, spec: str) -> Path:
    (folder / "limits.toml").write_text((ROOT / "signoff/biquad.limits.toml").read_text() + spec)
    config = folder / "biquad.toml"
    config.write_text((ROOT / "signoff/biquad.toml").read_text().replace('include = "signoff/biquad.limits.toml"',
                                                                         f'include = "{folder / "limits.toml"}"'))
    return config


@pytest.mark.parametrize("spec, message", [
    ('[[spec]]\nname = "q_hot"\nfigure = "trim.q"\nmin = 0.6\ncorners = ["hot"]\n', "names the corners"),
    ('[[spec]]\nname = "q_mc"\nfigure = "trim.q"\nmin = 0.6\nsamples = 10\n', "has samples"),
    ('[[spec]]\nname = "q_open"\nfigure = "trim.q"\n', "neither min nor max"),
    ('[[spec]]\nname = "q_text"\nfigure = "trim.q"\nmin = "0.6"\n', "not a finite number"),
    ('[[spec]]\nname = "q"\nfigure = "trim.q"\nmin = 0.6\n', "defined twice"),
])
def test_unreadable_row_fails(tmp_path, spec, message):
    config = write_config(tmp_path, spec)
    with pytest.raises(RowsError, match=message):
        schematic_rows.read_rows(schematic_rows.configuration_tables(config, ROOT))


def test_garbled_configuration_fails(tmp_path):
    config = tmp_path / "biquad.toml"
    config.write_text('include = "signoff/biquad.limits.toml"\n[library\n')
    with pytest.raises(RowsError, match="biquad.toml"):
        schematic_rows.configuration_tables(config, ROOT)
    with pytest.raises(RowsError, match="No such file"):
        schematic_rows.configuration_tables(tmp_path / "absent.toml", ROOT)


def test_row_of_extra_corner_adds_a_supply_run(tmp_path):
    config = write_config(tmp_path, '[[spec]]\nname = "supply_hot"\nfigure = "supply.idd_ua"\nmax = 320\n'
                                    'corners = ["ss_hot"]\nreason = "a trial"\n')
    rows, corners = schematic_rows.read_rows(schematic_rows.configuration_tables(config, ROOT))
    assert ("supply", "ss_hot") in schematic_rows.runs_of(rows, corners)
    assert ("supply", "ff_cold") not in schematic_rows.runs_of(rows, corners)
