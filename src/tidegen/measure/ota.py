from __future__ import annotations

import argparse
import math
import os
import sys
import tomllib
from pathlib import Path

from tidegen.design import kept
from tidegen.measure.figures import MeasureError, read_figures, read_kept, read_log, signoff_environment
from tidegen.measure.step import Step, measure_step, read_waveforms

CELLS = ("ota1", "ota2")
TAIL_NODES = {"ota1": ("tail", "ct1", "ct2"), "ota2": ("tail1", "tail2", "ct1", "ct2")}
UGF_CODE = 16
GAIN_CODES = (0, 31)
CM_CODES = (0, 16, 31)
HEADROOM_CODES = (0, 31)
STEP_CODES = (0, 31)
STEP_CASES = {"single": ("v(outp)", "v(outn)"), "hp": ("v(hpp)", "v(hpn)")}
STEP_FILE = "cmstep_code{code}.data"
NOISE_CELL = "ota1"


# OTA BENCH
def ugf_ratio(ugf_hz: float, g: float, load: float) -> float:
    """Unity-gain frequency into a floating load over G / (2 pi load)."""
    if not (math.isfinite(g) and g > 0 and math.isfinite(load) and load > 0):
        raise MeasureError(f"G of {g:.4g} S and a load of {load:.4g} F give no unity-gain frequency to compare with")
    return ugf_hz * 2 * math.pi * load / g


def floating_load(sizing: kept.Kept, cell: str, corner: str) -> float:
    """C1 and half of what the OTA puts on each of its own output wires, as the sizing counts it (Cc included)."""
    key = f"{cell}_{corner}"
    if key not in sizing.output:
        raise MeasureError(f"the kept sizing holds no output capacitance {key}")
    return sizing.c1 + sizing.output[key] / 2


def further_from_one(ratios: dict[str, float]) -> str:
    return max(ratios, key=lambda name: abs(ratios[name] - 1))


def operating_figures(log: str) -> dict[str, float]:
    """The lowest DC gain, the largest CM error and the least tail headroom over both cells and their codes."""
    gains = read_figures(log, [f"dc_gain_db_{cell}_code{code}" for cell in CELLS for code in GAIN_CODES])
    errors = read_figures(log, [f"cm_error_mv_{cell}_code{code}" for cell in CELLS for code in CM_CODES])
    margins = read_figures(log, [f"headroom_mv_{cell}_{node}_code{code}" for cell in CELLS for node in TAIL_NODES[cell]
                                 for code in HEADROOM_CODES])
    return {"dc_gain_db": min(gains.values()), "cm_error_mv": max(errors.values()), "headroom_mv": min(margins.values())}


def ugf_figures(log: str, corner: str, sizing: kept.Kept) -> dict[str, float]:
    measured = read_figures(log, [f"ugf_hz_{cell}_code{UGF_CODE}" for cell in CELLS])
    if corner not in sizing.g:
        raise MeasureError(f"the kept sizing holds no G at corner {corner} (corners: {', '.join(sizing.g)})")
    if not sizing.g[corner] > 0:
        raise MeasureError(f"the kept sizing gives G = {sizing.g[corner]:.4g} S at corner {corner}, so the ratio can't be taken")

    ratios = {cell: ugf_ratio(measured[f"ugf_hz_{cell}_code{UGF_CODE}"], sizing.g[corner], floating_load(sizing, cell, corner))
              for cell in CELLS}
    figures = {f"ugf_ratio_{cell}": ratio for cell, ratio in ratios.items()}
    # The ratio against C1 alone, for the record: the OTA's own capacitance takes it below the row's
    figures.update({f"ugf_ratio_c1_{cell}": ugf_ratio(measured[f"ugf_hz_{cell}_code{UGF_CODE}"], sizing.g[corner], sizing.c1)
                    for cell in CELLS})
    figures["ugf_ratio"] = ratios[further_from_one(ratios)]
    return figures


# CM STEP BENCH
def step_windows(log: str) -> tuple[float, tuple[float, float]]:
    """The step time and the late window (s) that the deck printed."""
    times = read_figures(log, ["step_ns", "late_ns", "stop_ns"])
    return 1e-9 * times["step_ns"], (1e-9 * times["late_ns"], 1e-9 * times["stop_ns"])


def step_responses(folder: Path, log: str) -> dict[tuple[str, int, str], Step]:
    """Every wire of every case at every code, keyed by (case, code, wire)."""
    step, late = step_windows(log)
    responses = {}
    for code in STEP_CODES:
        waveforms = read_waveforms(Path(folder) / STEP_FILE.format(code=code))
        for case, wires in STEP_CASES.items():
            for wire in wires:
                what = f"{waveforms.path.name} {wire}"
                responses[case, code, wire] = measure_step(waveforms.time, waveforms.wire(wire), step, late, what)
    return responses


def step_figures(responses: dict[tuple[str, int, str], Step]) -> dict[str, float]:
    figures = {"overshoot_pct": max(item.overshoot_pct for item in responses.values()),
               "ringing_pct": max(item.ringing_pct for item in responses.values())}
    for case in STEP_CASES:
        chosen = [item for (name, _, _), item in responses.items() if name == case]
        figures[f"overshoot_pct_{case}"] = max(item.overshoot_pct for item in chosen)
        figures[f"ringing_pct_{case}"] = max(item.ringing_pct for item in chosen)
    return figures


# NOISE BENCH
def noise_estimates(path: Path = kept.FILE) -> dict[str, float] | None:
    """The sizing's input-referred noise (uVrms) by cell and corner, or None while the kept sizing has no such table.

    The kept reader does not carry this table, so it is read from the same file.
    """
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"{path}: the kept sizing can't be read ({type(error).__name__}: {error})") from None
    if "noise_uvrms" not in data:
        return None
    table = data["noise_uvrms"]
    if not isinstance(table, dict):
        raise MeasureError(f"{path}: noise_uvrms is not a table")
    return table


def noise_figures(log: str, corner: str, estimates: dict[str, float]) -> dict[str, float]:
    measured = read_figures(log, ["noise_uvrms"])["noise_uvrms"]
    key = f"{NOISE_CELL}_{corner}"
    if key not in estimates:
        raise MeasureError(f"the kept sizing holds no noise estimate {key} (keys: {', '.join(estimates)})")
    estimate = estimates[key]
    if isinstance(estimate, bool) or not isinstance(estimate, (int, float)) or not (math.isfinite(estimate) and estimate > 0):
        raise MeasureError(f"the kept noise estimate {key} is {estimate!r}, not a positive number of uVrms")
    return {"noise_ratio": measured / estimate}


# COMMAND
def run(bench: str, folder: Path, corner: str, sizing: Path = kept.FILE) -> dict[str, float]:
    log = read_log(folder)
    if bench == "cmstep":
        return step_figures(step_responses(folder, log))

    if bench == "noise":
        read_figures(log, ["noise_uvrms"])
        estimates = noise_estimates(sizing)
        if estimates is None:
            print(f"ota noise: {sizing} holds no [noise_uvrms] table yet, so noise_ratio is not printed", file=sys.stderr)
            return {}
        return noise_figures(log, corner, estimates)

    # Figures that need no sizing are printed ahead of the ratio, so that they are seen when the sizing lacks the corner
    for name, value in operating_figures(log).items():
        print(f"{name} = {value:.6g}", flush=True)
    kept_sizing = read_kept(sizing)
    return ugf_figures(log, corner, kept_sizing)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m tidegen.measure.ota",
                                     description="Figures of the OTA benches, from the run folder that signoff names in SIGNOFF_DIR.")
    parser.add_argument("bench", choices=("ota", "cmstep", "noise"))
    parser.add_argument("--sizing", type=Path, default=kept.FILE, help="the kept sizing (default: %(default)s)")
    args = parser.parse_args(argv)

    try:
        figures = run(args.bench, Path(signoff_environment("SIGNOFF_DIR")), signoff_environment("SIGNOFF_CORNER"), args.sizing)
    except MeasureError as error:
        print(f"ota {args.bench}: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
