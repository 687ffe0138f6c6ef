from __future__ import annotations

import argparse
import math
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from tidegen.design.logs import error_lines
from tidegen.design.pelgrom import NUMBER

COMMAND = "python -m tidegen.measure.schematic_rows"
ROOT = Path(__file__).resolve().parents[3]
BENCHES = ("trim", "supply")
PENDING_KEY = "biquad_schematic:"
CLOSING = "Simulation executed from .control section"   # ngspice's last note of a whole control section
DIGITS = 4                  # significant digits in the table and in a pending reason
MAX_JOBS = 8
NOT_FINITE = re.compile(r"(?i)[-+]?(nan|inf|infinity)")
FIGURE_LINE = re.compile(r"(?m)^[ \t]*(\w+)[ \t]*=[ \t]*(\S*)[ \t]*$")


class RowsError(RuntimeError):
    """A configuration, limits file or pending list that can't be read."""


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str             # the name that the bench prints
    minimum: float | None
    maximum: float | None
    corners: tuple[str, ...]
    unit: str = ""
    stretch: bool = False


@dataclass(frozen=True)
class Record:
    """One run of a bench at one corner: its run log (None when there is none) and signoff sim's exit status."""
    log: str | None
    status: int | None = 0


@dataclass(frozen=True)
class Judgement:
    row: Row
    corner: str
    value: float | None = None
    limit: str = ""
    margin: float | None = None
    failure: str = ""       # why the figure can't be judged

    @property
    def passed(self) -> bool:
        return not self.failure and self.margin is not None and self.margin >= 0

    @property
    def missed(self) -> bool:
        return not self.failure and self.margin is not None and self.margin < 0


@dataclass
class Verdict:
    judgements: list[Judgement]
    failures: list[str] = field(default_factory=list)
    pending: dict[str, str] = field(default_factory=dict)

    @property
    def passed(self) -> bool:
        return not self.failures


# CONFIGURATION
def read_toml(path: Path) -> dict:
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise RowsError(f"{path}: {error.strerror or error}") from None
    except tomllib.TOMLDecodeError as error:
        raise RowsError(f"{path}: {error}") from None


def configuration_tables(config: Path, root: Path = ROOT) -> list[dict]:
    """Every file that the configuration includes, then the configuration, paths taken from the project's root as signoff
    takes them."""
    tables, seen = [], set()

    def visit(path: Path) -> None:
        if path.resolve() in seen:
            raise RowsError(f"{path} is included twice")
        seen.add(path.resolve())
        table = read_toml(path)
        included = table.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            visit(root / name)
        tables.append(table)

    visit(Path(config))
    return tables


def _limit(spec: dict, key: str) -> float | None:
    value = spec.get(key)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RowsError(f"row {spec.get('name')} has {key} = {value!r}, not a finite number")
    return float(value)


def read_rows(tables: list[dict]) -> tuple[list[Row], list[str]]:
    """The rows on the trim and supply benches, and the corners of the specification in their order."""
    corners = [corner.get("name") for table in tables for corner in table.get("corner", [])]
    if not corners:
        raise RowsError("the configuration names no corner")
    benches = {bench.get("name") for table in tables for bench in table.get("bench", [])}

    rows = []
    for table in tables:
        for spec in table.get("spec", []):
            bench, _, figure = str(spec.get("figure", "")).partition(".")
            if bench not in BENCHES:
                continue
            name = spec.get("name")
            if bench not in benches:
                raise RowsError(f"row {name} reads the bench {bench}, which the configuration does not define")
            for key in ("samples", "at"):
                if key in spec:
                    raise RowsError(f"row {name} has {key}, which this run does not simulate")
            minimum, maximum = _limit(spec, "min"), _limit(spec, "max")
            if minimum is None and maximum is None:
                raise RowsError(f"row {name} has neither min nor max")
            row_corners = spec.get("corners", corners)
            unknown = [corner for corner in row_corners if corner not in corners]
            if unknown or not row_corners:
                raise RowsError(f"row {name} names the corners {row_corners}, where the specification has {corners}")
            rows.append(Row(name=name, bench=bench, figure=figure, minimum=minimum, maximum=maximum,
                            corners=tuple(corner for corner in corners if corner in row_corners),
                            unit=spec.get("unit", ""), stretch=spec.get("stretch", False) is True))

    names = [row.name for row in rows]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise RowsError(f"the rows {', '.join(twice)} are defined twice")
    if not any(not row.stretch for row in rows):
        raise RowsError(f"the configuration has no binding row on the benches {', '.join(BENCHES)}")
    return rows, corners


def runs_of(rows: list[Row], corners: list[str]) -> list[tuple[str, str]]:
    """Each bench with each corner that one of its rows names, in the specification's order."""
    return [(bench, corner) for bench in BENCHES for corner in corners
            if any(row.bench == bench and corner in row.corners for row in rows)]


# PENDING LIST
def read_pending(text: str, rows: list[Row]) -> tuple[dict[str, str], list[str]]:
    """The biquad_schematic:ROW lines of a pending list as row and reason, and what is wrong with them."""
    listed, failures = {}, []
    names = {row.name for row in rows}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split(maxsplit=1)
        if not words or not words[0].startswith(PENDING_KEY):
            continue
        key, reason = words[0], words[1] if len(words) > 1 else ""
        name = key[len(PENDING_KEY):]
        if name not in names:
            failures.append(f"pending line {number} ({key}) names no row on the trim or supply bench")
        elif name in listed:
            failures.append(f"pending line {number} lists {key} a second time")
        else:
            listed[name] = reason.strip()
    return listed, failures


def names_figure(reason: str, corner: str, value: float) -> bool:
    """Whether a pending reason gives the figure reached at a corner, as in "ss_hot 0.6101"."""
    wanted = f"{value:.{DIGITS}g}"
    for written in re.findall(rf"(?<![\w.]){re.escape(corner)}[ \t]+({NUMBER})", reason):
        if f"{float(written):.{DIGITS}g}" == wanted:
            return True
    return False


# RUN LOGS
def run_failure(log: str | None) -> str:
    """Why a run log can't be judged, or an empty text for a whole log."""
    if log is None:
        return "there is no run log"
    if not log.strip():
        return "the run log is empty"
    errors = error_lines(log)
    if errors:
        more = f" and {len(errors) - 1} more" if len(errors) > 1 else ""
        return f"ngspice reported {errors[0]!r}{more}"
    if CLOSING not in log:
        return "the run log is cut short, without ngspice's note that the control section was executed"
    return ""


def printed_values(log: str) -> dict[str, list[str]]:
    printed: dict[str, list[str]] = {}
    for name, value in FIGURE_LINE.findall(log):
        printed.setdefault(name.lower(), []).append(value)
    return printed


def read_figure(printed: dict[str, list[str]], name: str) -> tuple[float | None, str]:
    """A figure printed as "name = number", and an empty text, or None and the reason it can't be read."""
    texts = printed.get(name.lower(), [])
    if not texts:
        return None, f"{name} is not printed"
    values = []
    for text in texts:
        if NOT_FINITE.fullmatch(text):
            return None, f"{name} is {text!r}, not finite"
        if not re.fullmatch(NUMBER, text):
            return None, f"{name} is {text!r}, not a number"
        value = float(text)
        if not math.isfinite(value):
            return None, f"{name} is {text!r}, not finite"
        values.append(value)
    if len(set(values)) > 1:
        return None, f"{name} is printed {len(values)} times with different values ({', '.join(texts)})"
    return values[0], ""


# JUDGING
def margin(row: Row, value: float) -> tuple[str, float]:
    """The nearer limit of a row and the figure's margin to it, negative when the limit is missed."""
    candidates = []
    if row.minimum is not None:
        candidates.append((f"min {row.minimum:g}", value - row.minimum))
    if row.maximum is not None:
        candidates.append((f"max {row.maximum:g}", row.maximum - value))
    return min(candidates, key=lambda candidate: candidate[1])


def judge_row(row: Row, corner: str, records: dict[tuple[str, str], Record]) -> Judgement:
    record = records.get((row.bench, corner))
    if record is None:
        return Judgement(row, corner, failure=f"no run of {row.bench} at {corner}")
    failure = run_failure(record.log)
    if failure:
        return Judgement(row, corner, failure=f"{row.bench} at {corner}: {failure}")
    value, failure = read_figure(printed_values(record.log), row.figure)
    if failure:
        return Judgement(row, corner, failure=f"{row.bench} at {corner}: {failure}")

    # A supply current that meets its lone max by being negative comes from a broken bench
    if row.minimum is None and value < 0:
        return Judgement(row, corner, value=value,
                         failure=f"{row.bench} at {corner}: {row.figure} is {value:g}, which meets its lone max only by being negative")
    limit, reached = margin(row, value)
    return Judgement(row, corner, value=value, limit=limit, margin=reached)


def least_margin(judgements: list[Judgement]) -> Judgement | None:
    """The judgement of least margin among those with a figure, the first of equal ones."""
    measured = [judgement for judgement in judgements if judgement.margin is not None]
    return min(measured, key=lambda judgement: judgement.margin) if measured else None


def judge(rows: list[Row], records: dict[tuple[str, str], Record], pending: str) -> Verdict:
    judgements = [judge_row(row, corner, records) for row in rows for corner in row.corners]
    listed, failures = read_pending(pending, rows)
    verdict = Verdict(judgements, failures, listed)

    # RUNS
    for (bench, corner), record in records.items():
        failure = run_failure(record.log)
        if failure:
            verdict.failures.append(f"{bench} at {corner}: {failure}")
            continue
        # signoff sim exits 1 on a binding row that misses, and that miss is judged below
        explained = record.status == 1 and any(judgement.missed and not judgement.row.stretch and judgement.row.bench == bench
                                               and judgement.corner == corner for judgement in judgements)
        if record.status != 0 and not explained:
            verdict.failures.append(f"{bench} at {corner}: signoff sim exited {record.status} with no binding row missed")

    # ROWS
    for row in rows:
        own = [judgement for judgement in judgements if judgement.row is row]
        key = PENDING_KEY + row.name
        if row.stretch:
            if row.name in listed:
                verdict.failures.append(f"{key} is listed, but a stretch row gates nothing, so its line must be removed")
            continue

        for judgement in own:
            if judgement.failure and judgement.failure not in verdict.failures:
                verdict.failures.append(judgement.failure)
        misses = [judgement for judgement in own if judgement.missed]
        if row.name in listed:
            if not misses and not any(judgement.failure for judgement in own):
                verdict.failures.append(f"{key} is listed, but the row passes at every corner, so its line must be removed")
            for judgement in misses:
                if not names_figure(listed[row.name], judgement.corner, judgement.value):
                    verdict.failures.append(f"{key} does not give the figure reached at {judgement.corner} "
                                            f"(\"{judgement.corner} {judgement.value:.{DIGITS}g}\")")
        else:
            for judgement in misses:
                verdict.failures.append(f"{row.name} misses at {judgement.corner} ({judgement.value:.{DIGITS}g} against "
                                        f"{judgement.limit}) and the pending list has no line {key}")
    return verdict


# TABLE
def result_text(judgement: Judgement, listed: dict[str, str]) -> str:
    if judgement.failure:
        text = "failed"
    elif judgement.passed:
        text = "pass"
    else:
        text = "miss, pending" if judgement.row.name in listed and not judgement.row.stretch else "miss"
    return f"{text} (stretch)" if judgement.row.stretch else text


def table(verdict: Verdict) -> str:
    lines = [("row", "corner", "figure", "limit", "margin", "result")]
    for judgement in verdict.judgements:
        unit = f" {judgement.row.unit}" if judgement.row.unit else ""
        value = "-" if judgement.value is None else f"{judgement.value:.{DIGITS}g}{unit}"
        reached = "-" if judgement.margin is None else f"{judgement.margin:.{DIGITS}g}{unit}"
        lines.append((judgement.row.name, judgement.corner, value, judgement.limit or "-", reached,
                      result_text(judgement, verdict.pending)))
    widths = [max(len(line[column]) for line in lines) for column in range(len(lines[0]))]
    return "\n".join("  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip() for line in lines)


def report(verdict: Verdict, rows: list[Row]) -> str:
    lines = [table(verdict), ""]
    for row in rows:
        worst = least_margin([judgement for judgement in verdict.judgements if judgement.row is row])
        if worst is not None:
            lines.append(f"least margin of {row.name}: {worst.margin:.{DIGITS}g}{' ' + row.unit if row.unit else ''} "
                         f"at {worst.corner}")
    lines += [""] + [f"failure: {failure}" for failure in verdict.failures]
    lines.append("schematic rows: " + ("PASS" if verdict.passed else "FAIL"))
    return "\n".join(lines)


# RUNS
def simulate(config: Path, bench: str, corner: str, out: Path, root: Path = ROOT) -> Record:
    """signoff sim of one bench at one corner on the schematic, kept as BENCH_CORNER.txt (the run log) and
    BENCH_CORNER.signoff.txt (what signoff sim printed and its exit status)."""
    name = f"{bench}_{corner}"
    folder = out / "runs" / name
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--schematic", "-j", "1", "--out", str(folder)]
    kept_log, kept_printout = out / f"{name}.txt", out / f"{name}.signoff.txt"
    for stale in (kept_log, kept_printout):
        stale.unlink(missing_ok=True)

    try:
        done = subprocess.run(command, cwd=root, capture_output=True, text=True)
    except OSError as error:
        kept_printout.write_text(f"$ {' '.join(command)}\n{error}\n")
        return Record(log=None, status=None)
    kept_printout.write_text(f"$ {' '.join(command)}\n{done.stdout}{done.stderr}exit status {done.returncode}\n")

    path = folder / "spec" / bench / corner / "run.log"
    log = path.read_text(errors="replace") if path.is_file() else None
    if log is not None:
        kept_log.write_text(log)
    return Record(log=log, status=done.returncode)


def run(config: Path, out: Path, pending: Path, jobs: int, root: Path = ROOT) -> tuple[Verdict, list[Row]]:
    rows, corners = read_rows(configuration_tables(config, root))
    try:
        pending_text = pending.read_text()
    except OSError as error:
        raise RowsError(f"{pending}: {error.strerror or error}") from None

    out.mkdir(parents=True, exist_ok=True)
    runs = runs_of(rows, corners)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        records = dict(zip(runs, pool.map(lambda item: simulate(config, *item, out, root), runs)))
    return judge(rows, records, pending_text), rows


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND, description="Simulate the trim and supply benches on the biquad's "
                                     "schematic at every corner of their rows and hold the figures to the rows.")
    parser.add_argument("--config", type=Path, default=Path("signoff/biquad.toml"), help="default: %(default)s")
    parser.add_argument("--out", type=Path, default=Path("build/schematic_rows"), help="default: %(default)s")
    parser.add_argument("--pending", type=Path, default=Path("signoff/pending"), help="default: %(default)s")
    parser.add_argument("--jobs", type=int, default=3, help="signoff sim runs at a time (default: %(default)s)")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= MAX_JOBS:
        parser.error(f"--jobs {args.jobs} must lie from 1 to {MAX_JOBS}")

    try:
        verdict, rows = run(args.config.resolve(), args.out.resolve(), args.pending.resolve(), args.jobs)
    except RowsError as error:
        print(f"schematic_rows: {error}", file=sys.stderr)
        return 2
    text = report(verdict, rows)
    (args.out / "table.txt").write_text(text + "\n")
    print(text)
    return 0 if verdict.passed else 1


if __name__ == "__main__":
    sys.exit(main())
