import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from tidegen.cells.reference import REFERENCE
from tidegen.checks import CheckError
from tidegen.checks.balance import LIMIT_PCT, check, read_netlist, reading
from tidegen.design.pelgrom import run_ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "balance"
LIMIT = CASES / "limit.spice"

FIGURES = {
    "total_d": "DA against DB in total",
    "total_g": "GA against GB in total",
    "ds": "DA-S against DB-S",
    "gs": "GA-S against GB-S",
    "db": "DA-B against DB-B",
    "gb": "GA-B against GB-B",
}
FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)$")


def command(*args):
    return subprocess.run([sys.executable, "-m", "tidegen.checks.balance", *map(str, args)], cwd=ROOT, capture_output=True,
                          text=True, timeout=60)


def line_of(path: Path, cell: str, card: str) -> int:
    """Number of the first line that starts with card, at or after the .subckt of cell."""
    lines = path.read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", cell])
    return next(index for index, line in enumerate(lines) if index >= start and line.startswith(card)) + 1


def cells_of(path: Path) -> list[str]:
    return re.findall(r"(?m)^\.subckt (\S+)", path.read_text())


# READING
def test_reading_on_both_branches():
    assert reading(2.0, 1.94) == pytest.approx(3.0)
    assert reading(1.0, 0.95) == pytest.approx(3.0)
    assert reading(1.7, 1.65) == pytest.approx(100 * 0.05 / 1.7)
    assert reading(1.69, 1.64) == pytest.approx(3.0)
    assert reading(0.0, 0.0) == 0.0


# LIMIT CASES
@pytest.mark.parametrize("kind, expected", [("past", 3.04), ("inside", 2.96)])
@pytest.mark.parametrize("larger", ["a", "b"])
@pytest.mark.parametrize("figure", FIGURES)
def test_each_figure_either_side_of_the_limit(figure, larger, kind, expected):
    [balance] = check(LIMIT, [f"{kind}_{figure}_{larger}"])
    worst = balance.worst
    assert worst.label == FIGURES[figure]
    assert (worst.a > worst.b) == (larger == "a")
    assert balance.imbalance == pytest.approx(expected, abs=1e-9)
    assert (balance.imbalance > LIMIT_PCT) == (kind == "past")


@pytest.mark.parametrize("cell, worst, other", [("worst_ds", "ds", "gb"), ("worst_gb", "gb", "ds")])
def test_worst_of_two_figures_in_either_order(cell, worst, other):
    [balance] = check(LIMIT, [cell])
    readings = {comparison.label: comparison.reading for comparison in balance.comparisons}
    assert balance.worst.label == FIGURES[worst]
    assert balance.imbalance == pytest.approx(3.04, abs=1e-9)
    assert readings[FIGURES[other]] == pytest.approx(2.0, abs=1e-9)


@pytest.mark.parametrize("cell, expected", [
    ("small_past_a", 3.06),
    ("small_past_b", 3.06),
    ("small_inside_a", 2.94),
    ("small_inside_b", 2.94),
    ("small_floor", 1.83),                  # 3.05 % apart, but only 0.0305 fF
    ("straddle_a", 100 * 0.051 / 1.72),     # one side at 1.7 fF or more takes the percent branch
    ("straddle_b", 100 * 0.051 / 1.72),
])
def test_small_capacitance_branch(cell, expected):
    [balance] = check(CASES / "small.spice", [cell])
    assert balance.worst.label == FIGURES["gs"]
    assert balance.imbalance == pytest.approx(expected, abs=1e-9)
    if cell[-2:] in ("_a", "_b"):
        assert (balance.worst.a > balance.worst.b) == cell.endswith("_a")


def test_values_with_suffixes_and_continuations():
    [balance] = check(CASES / "suffixes.spice", ["suffixes"])
    values = {comparison.label: (comparison.a, comparison.b) for comparison in balance.comparisons}
    assert values[FIGURES["total_d"]] == pytest.approx((5.5, 5.5))
    assert values[FIGURES["total_g"]] == pytest.approx((2.8, 2.8))
    assert values[FIGURES["gb"]] == pytest.approx((2.0, 2.0))
    assert balance.imbalance == pytest.approx(0.0, abs=1e-9)


def test_substrate_ties_are_read_and_their_net_counted():
    [balance] = check(CASES / "resistor.spice", ["tied"])
    totals = {comparison.label: (comparison.a, comparison.b) for comparison in balance.comparisons}
    assert totals[FIGURES["total_d"]] == pytest.approx((2.3, 2.2))
    assert balance.imbalance == pytest.approx(100 * 0.1 / 2.3)


# INPUTS THAT MUST FAIL
@pytest.mark.parametrize("net", ["DA", "DB", "GA", "GB", "S", "B"])
def test_missing_net(net):
    path = CASES / "missing.spice"
    cell = f"bare_{net.lower()}"
    line = line_of(path, cell, ".subckt")
    with pytest.raises(CheckError, match=rf"missing\.spice:{line}: {cell}: no capacitor touches net {net}$"):
        check(path, [cell])


def test_missing_port():
    path = CASES / "missing.spice"
    line = line_of(path, "no_port_gb", ".subckt")
    with pytest.raises(CheckError, match=rf"missing\.spice:{line}: no_port_gb: no port GB "):
        check(path, ["no_port_gb"])


def test_missing_cell():
    last = len(LIMIT.read_text().splitlines())
    with pytest.raises(CheckError, match=rf"limit\.spice:{last}: pair_absent: no subcircuit of this name"):
        check(LIMIT, ["past_ds_a", "pair_absent"])


@pytest.mark.parametrize("cell, card, reason", [
    ("three_fields", "Cw4", "it has 3 fields"),
    ("five_fields", "Cw4", "it has 5 fields"),
    ("not_a_number", "Cw4", "is not a SPICE number"),
    ("unknown_suffix", "Cw4", "is not a SPICE number"),
    ("negative", "Cw4", "is negative"),
    ("same_node", "Cw4", "both nodes are DA"),
    ("inductor", "L0", "is not a capacitor, transistor or substrate tie"),
    ("param_card", ".param", "is not a capacitor, transistor or substrate tie"),
    ("other_ends", ".ends", "names three_fields, where other_ends is open"),
])
def test_garbled_line(cell, card, reason):
    path = CASES / "garbled.spice"
    line = line_of(path, cell, card)
    with pytest.raises(CheckError, match=rf"garbled\.spice:{line}: {cell}: .*{re.escape(reason)}"):
        check(path, [cell])


def test_wiring_resistance_fails():
    path = CASES / "resistor.spice"
    line = line_of(path, "wiring", "R0")
    with pytest.raises(CheckError, match=rf"resistor\.spice:{line}: wiring: resistor R0 between DA and DA__1 is resistance extraction"):
        check(path, ["wiring"])


@pytest.mark.parametrize("cell", ["cut", "whole"])
def test_truncated_file(cell):
    path = CASES / "truncated.spice"
    line = line_of(path, "cut", ".subckt")
    last = len(path.read_text().splitlines())
    with pytest.raises(CheckError, match=rf"truncated\.spice:{line}: cut: subcircuit never ends \(the file ends at line {last}\)"):
        check(path, [cell])


def test_subcircuit_without_end_before_the_next():
    path = CASES / "unended.spice"
    line = line_of(path, "open", ".subckt")
    with pytest.raises(CheckError, match=rf"unended\.spice:{line}: open: subcircuit never ends \(a \.subckt follows"):
        check(path, ["after"])


def test_cell_defined_twice(tmp_path):
    twice = tmp_path / "twice.spice"
    twice.write_text(LIMIT.read_text() * 2)
    with pytest.raises(CheckError, match=r"twice\.spice:\d+: past_ds_a: defined twice"):
        check(twice, ["past_ds_a"])


def test_unreadable_files(tmp_path):
    with pytest.raises(CheckError, match="no such file"):
        check(tmp_path / "absent.spice", ["pair"])
    binary = tmp_path / "binary.spice"
    binary.write_bytes(b"\xff\xfe\x00\x81")
    with pytest.raises(CheckError, match="cannot be read as text"):
        check(binary, ["pair"])
    empty = tmp_path / "empty.spice"
    empty.write_text("")
    with pytest.raises(CheckError, match="pair: no subcircuit of this name"):
        check(empty, ["pair"])


# COMMAND LINE
def test_command_prints_one_figure_per_cell():
    cells = cells_of(LIMIT)
    done = command(LIMIT, "--cells", *cells)
    assert done.returncode == 0, done.stderr

    lines = done.stdout.splitlines()
    figures = [FIGURE_LINE.match(line) for line in lines]
    named = [found for found in figures if found]
    assert [found[1] for found in named] == ["imbalance_pct"] * len(cells)
    assert all("=" not in line for line, found in zip(lines, figures) if not found)
    expected = [balance.imbalance for balance in check(LIMIT, cells)]
    assert [float(found[2]) for found in named] == pytest.approx(expected, abs=1e-9)

    summaries = [line for line, found in zip(lines, figures) if not found]
    assert len(summaries) == len(cells)
    assert summaries[0] == "past_total_d_a: worst is DA against DB in total, 13.5500 fF against 13.1381 fF"


@pytest.mark.parametrize("path, cells, message", [
    (CASES / "garbled.spice", ["three_fields"], r"garbled\.spice:\d+: three_fields: "),
    (CASES / "missing.spice", ["bare_gb"], r"missing\.spice:\d+: bare_gb: no capacitor touches net GB"),
    (LIMIT, ["past_ds_a", "pair_absent"], r"limit\.spice:\d+: pair_absent: "),
    (CASES / "truncated.spice", ["whole", "cut"], r"truncated\.spice:\d+: cut: subcircuit never ends"),
])
def test_command_fails_without_figures(path, cells, message):
    done = command(path, "--cells", *cells)
    assert done.returncode != 0
    assert "imbalance_pct" not in done.stdout
    assert re.search(message, done.stderr), done.stderr


def test_command_needs_cells():
    done = command(LIMIT)
    assert done.returncode != 0
    assert "imbalance_pct" not in done.stdout


# SECOND SIMULATION
# With the transistors taken out, the extracted pair is a network of capacitors, so an AC current into one port with every
# other port at AC ground reads that port's total capacitance.
PAIR = "pair_nfet_ota"
AC_HZ = 1e6
AGREEMENT = 0.05


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("extraction")
    REFERENCE[PAIR].write(folder)
    config = folder / "balance_ac.toml"
    config.write_text(
        f'include = "{ROOT / "signoff" / "primitives.limits.toml"}"\n'
        'name = "balance_ac"\n'
        "[library]\n"
        f'cells = ["{PAIR}"]\n'
        'layout = "gds/{cell}.gds"\n'
        'schematic = "spice/{cell}.spice"\n'
        'lef = ["lef/{cell}.lef"]\n'
    )
    done = subprocess.run(["signoff", "extract", config.name, PAIR], cwd=folder, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    netlist = folder / "build" / "extracted" / f"{PAIR}.spice"
    assert netlist.is_file(), done.stdout + done.stderr
    return netlist


def without_transistors(text: str) -> str:
    kept, dropping = [], False
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+"):
            if not dropping:
                kept.append(line)
            continue
        dropping = stripped[:1].upper() == "X"
        if not dropping:
            kept.append(line)
    return "\n".join(kept)


def doubled(text: str) -> str:
    def twice(found):
        return f"{found[1]} {2 * float(found[2]):.6e}"
    changed, count = re.subn(r"(?m)^(C\S* \S+ \S+) (\S+)$", twice, text)
    assert count > 0
    return changed


def ports_of(text: str) -> list[str]:
    found = re.search(rf"(?m)^\.subckt {PAIR} (.+)$", text)
    assert found, f"no .subckt {PAIR} card"
    return found[1].split()


def ac_capacitance(netlist: str, driven: str, ports: list[str], folder: Path) -> float:
    """Capacitance in fF of one port, from the AC voltage that 1 A at AC_HZ drives into it."""
    nodes = ["drive" if port == driven else "0" for port in ports]
    deck = "\n".join([
        f"capacitance of {driven} in {PAIR}",
        ".option rshunt=1e15",
        without_transistors(netlist),
        f"Xdut {' '.join(nodes)} {PAIR}",
        "Idrive 0 drive dc 0 ac 1",
        f".ac lin 1 {AC_HZ:g} {AC_HZ:g}",
        ".control",
        "run",
        "print vm(drive)",
        ".endc",
        ".end",
    ]) + "\n"
    log = run_ngspice(deck, folder, minutes=1)
    found = re.search(r"(?m)^vm\(drive\)\s*=\s*(\S+)$", log)
    assert found, f"no vm(drive) in {folder / 'deck.log'}"
    return 1e15 / (2 * math.pi * AC_HZ * float(found[1]))


def totals(path: Path) -> dict[str, float]:
    [balance] = check(path, [PAIR])
    [total] = [comparison for comparison in balance.comparisons if comparison.label == "GA against GB in total"]
    return {"GA": total.a, "GB": total.b}


def agrees(simulated: float, total: float) -> bool:
    return abs(simulated - total) <= AGREEMENT * total


@pytest.mark.parametrize("port", ["GA", "GB"])
def test_ac_capacitance_agrees_with_the_total(extracted, tmp_path, port):
    text = extracted.read_text()
    simulated = ac_capacitance(text, port, ports_of(text), tmp_path)
    total = totals(extracted)[port]
    print(f"{port}: AC {simulated:.5f} fF, netlist total {total:.5f} fF, difference {simulated - total:+.2e} fF "
          f"({100 * (simulated - total) / total:+.2e} %)")
    assert agrees(simulated, total)


def test_ac_check_fails_a_factor_two_either_way(extracted, tmp_path):
    text = extracted.read_text()
    ports = ports_of(text)
    double = tmp_path / "doubled.spice"
    double.write_text(doubled(text))

    simulated_double = ac_capacitance(double.read_text(), "GA", ports, tmp_path / "doubled")
    simulated = ac_capacitance(text, "GA", ports, tmp_path / "single")
    assert simulated_double == pytest.approx(2 * simulated, rel=1e-6)
    assert not agrees(simulated_double, totals(extracted)["GA"])
    assert not agrees(simulated, totals(double)["GA"])


def test_ac_check_fails_a_swapped_net(extracted, tmp_path):
    text = extracted.read_text()
    ports = ports_of(text)
    subcircuit = read_netlist(extracted, [PAIR])[PAIR]
    whole = dict.fromkeys(ports, 0.0)
    for capacitor in subcircuit.capacitors:
        for net in capacitor.nets:
            if net in whole:
                whole[net] += capacitor.femtofarads

    # GA and GB differ by about 1 % in this cell, so the swap that moves the reading most is planted
    other = max((port for port in ports if port != "GA"), key=lambda port: abs(whole[port] - whole["GA"]))
    assert abs(whole[other] - whole["GA"]) > 2 * AGREEMENT * whole["GA"], whole
    swapped = [other if port == "GA" else "GA" if port == other else port for port in ports]
    simulated = ac_capacitance(text, "GA", swapped, tmp_path)
    print(f"GA with {other} in its place: AC {simulated:.4f} fF against {totals(extracted)['GA']:.4f} fF")
    assert not agrees(simulated, totals(extracted)["GA"])
