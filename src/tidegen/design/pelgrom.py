from __future__ import annotations

import ast
import math
import operator
import os
import re
import statistics
import subprocess
from dataclasses import dataclass
from pathlib import Path

from tidegen.tech.sky130 import KitError

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SIGMA_RATIO = (0.72, 1.30)  # simulated over hand sigma, 99 % interval of 40 samples
TAIL_TOLERANCE = 0.01       # share of the tail current the drains may miss


class SimulationError(RuntimeError):
    """ngspice could not run, reported an error, or left a figure out of its log."""


# KIT TERMS
@dataclass(frozen=True)
class MismatchTerms:
    device: str
    matching: float         # V um, threshold sigma of one device of 1 um2
    mismatch_factor: float
    geometry: float         # scaling of delvto at the drawn width and length
    files: tuple[Path, ...]

    @property
    def factor(self) -> float:
        return self.mismatch_factor * self.geometry


def _read(path: Path) -> str:
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise KitError(f"{path}: {error.strerror or error}") from None


def _number(text: str, what: str) -> float:
    if not re.fullmatch(NUMBER, text.strip()):
        raise KitError(f"{what} is {text.strip()!r}, not a number")
    return float(text)


def section_cards(library: Path, section: str) -> list[str]:
    """The .param and .include cards of one section of the kit's model library, with whole paths.

    A deck that holds these cards loads the models in about 0.3 s, where a .lib card of the same section takes over 4 s.
    """
    text = _read(library)
    found = re.search(rf"(?ims)^\.lib[ \t]+{re.escape(section)}[ \t]*$(.*?)^\.endl\b", text)
    if not found:
        raise KitError(f"{library} has no section {section}")

    cards = []
    for line in found[1].splitlines():
        words = [word.strip("\"'") for word in line.split()]
        first = words[0].lower() if words else ""
        if first == ".param":
            cards.append(line.strip())
        elif first in (".include", ".inc") and len(words) == 2:
            cards.append(f".include {Path(library).parent / words[1]}")
        elif first == ".lib" and len(words) == 3:
            cards += section_cards(Path(library).parent / words[1], words[2])
        elif first.startswith("."):
            raise KitError(f"section {section} of {library} holds {line.strip()!r}, which is not understood here")
    return cards


def section_terms(library: Path, section: str) -> tuple[dict[str, float], list[Path]]:
    """The parameters that one section of the kit's model library sets, and the files that it includes."""
    params, files = {}, []
    for card in section_cards(library, section):
        word, rest = card.split(None, 1)
        if word.lower() == ".include":
            files.append(Path(rest))
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", rest if word.lower() == ".param" else ""):
            params[name.lower()] = _number(value, f"{name} in section {section}")
    return params, files


def matching_constant(texts: dict[Path, str], device: str) -> float:
    pattern = rf"(?im)^\+?[ \t]*sw_mm_vth0_{re.escape(device)}[ \t]*=[ \t]*([^\s;]*)"
    hits = [(path, value) for path, text in texts.items() for value in re.findall(pattern, text)]
    if len(hits) != 1:
        raise KitError(f"sw_mm_vth0_{device} is defined {len(hits)} times in {', '.join(map(str, texts))}")
    path, value = hits[0]
    return _number(value, f"sw_mm_vth0_{device} in {path}")


def _subcircuit(texts: dict[Path, str], device: str) -> tuple[Path, str]:
    pattern = rf"(?ims)^\.subckt[ \t]+{re.escape(device)}[ \t].*?^\.ends\b"
    hits = [(path, body) for path, text in texts.items() for body in re.findall(pattern, text)]
    if len(hits) != 1:
        raise KitError(f"the subcircuit {device} is defined {len(hits)} times")
    path, body = hits[0]

    # Comment cards hold retired terms (deltox, mulu0), so they are taken out before the search.
    cards = "\n".join(line for line in body.splitlines() if not line.lstrip().startswith("*"))
    return path, re.sub(r"\n[ \t]*\+", " ", cards)


def _evaluate(expression: str, names: dict[str, float]) -> float:
    operators = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}

    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id.lower() in names:
            return float(names[node.id.lower()])
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            return -value(node.operand) if isinstance(node.op, ast.USub) else value(node.operand)
        if isinstance(node, ast.BinOp) and type(node.op) in operators:
            return operators[type(node.op)](value(node.left), value(node.right))
        raise KitError(f"can't evaluate {ast.unparse(node)!r} in {expression!r}")

    try:
        return value(ast.parse(expression.strip(), mode="eval").body)
    except (SyntaxError, ZeroDivisionError) as error:
        raise KitError(f"can't evaluate {expression!r}: {error}") from None


def geometry_factor(texts: dict[Path, str], device: str, width: float, length: float) -> float:
    """How delvto scales the threshold term swx_vth, which holds the device's mismatch draw, at one W and L (um)."""
    path, cards = _subcircuit(texts, device)
    swx = re.search(r"(?i)\bswx_vth\s*=\s*\{([^}]*)\}", cards)
    delvto = re.search(r"(?i)\bdelvto\s*=\s*\{([^}]*)\}", cards)
    if not swx or not delvto:
        raise KitError(f"{path}: {device} has no swx_vth or no delvto")

    term = f"sw_mm_vth0_{device}*mismatch_factor*mc_mm_switch*agauss(0,1.0,1)/sqrt(l*w*mult)".lower()
    if not re.search(rf"(^|\+){re.escape(term)}(\+|-|$)", re.sub(r"\s", "", swx[1]).lower()):
        raise KitError(f"{path}: swx_vth of {device} holds no threshold mismatch term of the form {term}")
    if len(re.findall(r"(?i)\bagauss\s*\(", cards)) != 1:
        raise KitError(f"{path}: {device} draws more mismatch terms than its threshold, which the hand figure leaves out")

    scaled = [_evaluate(delvto[1], {"swx_vth": swx_vth, "w": width, "l": length}) for swx_vth in (0.0, 1.0, 2.0)]
    if abs(scaled[0]) > 1e-15 or not math.isclose(scaled[2], 2 * scaled[1], rel_tol=1e-12) or scaled[1] <= 0:
        raise KitError(f"{path}: delvto of {device} is not a plain scaling of swx_vth: {delvto[1].strip()}")
    return scaled[1]


def kit_terms(library: Path, device: str, width: float, length: float, section: str = "tt_mm") -> MismatchTerms:
    params, files = section_terms(library, section)
    if params.get("mc_mm_switch") != 1:
        raise KitError(f"section {section} of {library} does not set MC_MM_SWITCH=1")
    if "mismatch_factor" not in params:
        raise KitError(f"section {section} of {library} sets no mismatch_factor")

    texts = {path: _read(path) for path in files}
    return MismatchTerms(device=device, matching=matching_constant(texts, device), mismatch_factor=params["mismatch_factor"],
                         geometry=geometry_factor(texts, device, width, length), files=tuple(files))


# HAND FIGURE
def unit_sigma_vt(matching: float, width: float, length: float, factor: float = 1.0) -> float:
    """Threshold sigma (V) of one device of width x length (um)."""
    return factor * matching / math.sqrt(width * length)


def pair_offset_sigma(matching: float, width: float, length: float, units: int, factor: float = 1.0) -> float:
    """Offset sigma (V) of a pair whose sides each hold `units` independent devices of width x length (um)."""
    if not all(isinstance(x, (int, float)) and math.isfinite(x) and x > 0 for x in (matching, width, length, factor)):
        raise ValueError(f"matching {matching}, width {width}, length {length} and factor {factor} must be positive")
    if not isinstance(units, int) or units < 1:
        raise ValueError(f"units is {units!r}, not a whole number of devices")

    return unit_sigma_vt(matching, width, length, factor) * math.sqrt(2.0 / units)


def hand_sigma(library: Path, device: str, width: float, length: float, units: int, section: str = "tt_mm") -> float:
    terms = kit_terms(library, device, width, length, section)
    return pair_offset_sigma(terms.matching, width, length, units, terms.factor)


# STATISTICS
def sample_sigma(values: list[float]) -> float:
    if len(values) < 2 or not all(math.isfinite(value) for value in values):
        raise ValueError(f"a sigma needs two or more finite values, not {values!r}")
    return statistics.stdev(values)


def sigma_agrees(simulated: float, hand: float, bounds: tuple[float, float] = SIGMA_RATIO) -> bool:
    if not (math.isfinite(hand) and hand > 0 and math.isfinite(simulated)):
        raise ValueError(f"can't compare a simulated sigma of {simulated} with a hand sigma of {hand}")
    return bounds[0] <= simulated / hand <= bounds[1]


def mean_centred(values: list[float], hand: float, spread: float = 3.0) -> bool:
    """The mean lies within `spread` standard errors of zero, the standard error taken from the hand sigma."""
    if len(values) < 2 or not all(math.isfinite(value) for value in values) or not hand > 0:
        raise ValueError(f"can't judge the mean of {values!r} against a hand sigma of {hand}")
    return abs(statistics.fmean(values)) <= spread * hand / math.sqrt(len(values))


# MONTE CARLO DECK
def monte_carlo_deck(cell: str, library: Path, copies: int, seed: int, section: str = "tt_mm",
                     vdd: float = 1.8, tail_ua: float = 28.0) -> str:
    """Copies of the pair at the bias of benches/pair.sp, in one deck. The kit draws each device's mismatch on its own."""
    lines = [f"Offset of {copies} copies of pair_nfet_ota, seed {seed}", *section_cards(library, section), f".option seed={seed}",
             cell.strip(), f".param vdd={vdd}", f".param tail_ua={tail_ua}",
             "Vcm cm 0 0.9", "Vdiff vd 0 0", "Ega ga cm vd 0 0.5", "Egb gb cm vd 0 -0.5", "Vb b 0 0"]
    for copy in range(copies):
        lines += [f"Vda{copy} da{copy} 0 {{vdd-0.6}}", f"Vdb{copy} db{copy} 0 {{vdd-0.6}}",
                  f"Itail{copy} s{copy} 0 {{1e-6*tail_ua}}", f"X{copy} da{copy} db{copy} ga gb s{copy} b pair_nfet_ota"]

    lines += [".dc Vdiff -1m 1m 1m", ".control", "set num_threads=1", "run"]
    for copy in range(copies):
        lines += [f"let split = i(vdb{copy}) - i(vda{copy})",
                  f"let offset_mv{copy} = 1e3*split[1]/((split[2]-split[0])/2e-3)",
                  f"let drain_ua{copy} = -1e6*(i(vda{copy})[1]+i(vdb{copy})[1])",
                  f"print offset_mv{copy}", f"print drain_ua{copy}"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


ERROR_LINE = re.compile(r"(?i)^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|"
                    r"could not find|unable to open|can't evaluate|no such vector|is not available|unknown subckt")


def run_ngspice(deck: str, folder: Path, minutes: float = 5) -> str:
    """Run a deck in batch mode in its own folder, with the kit's start-up settings. Returns the log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=60 * minutes,
                              env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice ran over {minutes} minutes on {folder / 'deck.sp'}") from None

    log = done.stdout + "\n" + done.stderr
    (folder / "deck.log").write_text(log)
    errors = [line.strip() for line in log.splitlines() if ERROR_LINE.search(line)]
    if done.returncode or errors:
        raise SimulationError(f"ngspice exit {done.returncode}, {errors[:3]}; see {folder / 'deck.log'}")
    return log


def read_offsets(log: str, copies: int, tail_ua: float = 28.0) -> list[float]:
    """The offsets (mV) of every copy, after checking that each copy's drains carry its tail current."""
    figures = {}
    for name, copy, value in re.findall(r"(?m)^(offset_mv|drain_ua)(\d+) = (\S+)\s*$", log):
        if (name, int(copy)) in figures:
            raise SimulationError(f"{name}{copy} is printed twice")
        if not re.fullmatch(NUMBER, value) or not math.isfinite(float(value)):
            raise SimulationError(f"{name}{copy} is {value!r}")
        figures[name, int(copy)] = float(value)

    wanted = {(name, copy) for name in ("offset_mv", "drain_ua") for copy in range(copies)}
    if set(figures) != wanted:
        missing = sorted(f"{name}{copy}" for name, copy in wanted - set(figures))
        raise SimulationError(f"the log holds {len(figures)} of {len(wanted)} figures; missing {missing[:4]}")

    starved = [copy for copy in range(copies) if abs(figures["drain_ua", copy] - tail_ua) > TAIL_TOLERANCE * tail_ua]
    if starved:
        raise SimulationError(f"the drains of copies {starved[:4]} do not carry the {tail_ua} uA tail")
    return [figures["offset_mv", copy] for copy in range(copies)]
