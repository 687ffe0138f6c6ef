from __future__ import annotations

import argparse
import sys
from pathlib import Path

from tidegen.design import kept
from tidegen.measure.figures import MeasureError, read_figures, read_kept, read_log, signoff_environment

CODES = range(32)
FULL_CODE = 31
NODE_CODES = (0, 31)
NODE_TOLERANCE_MV = 0.05    # the kept sizing holds the tail node to 0.1 mV


# TAIL CURRENTS
def tail_currents(log: str) -> list[float]:
    """The tail current (A) at every code, from the deck's tail_ua_codeN lines."""
    printed = read_figures(log, [f"tail_ua_code{code}" for code in CODES])
    return [1e-6 * printed[f"tail_ua_code{code}"] for code in CODES]


def least_step(currents: list[float], unit: float) -> tuple[float, int]:
    """The least rise from one code to the next, in units, and the code that it starts from."""
    if not unit > 0:
        raise MeasureError(f"a unit of {unit!r} A gives no step to compare with")
    if len(currents) < 2:
        raise MeasureError(f"{len(currents)} codes hold no step")
    steps = [(later - earlier) / unit for earlier, later in zip(currents, currents[1:])]
    code = min(range(len(steps)), key=steps.__getitem__)
    return steps[code], code


def full_scale(current: float, sizing: kept.Kept, corner: str) -> dict[str, float]:
    """The tail current at code 31 over the sizing's figure for it, and over the bare table current."""
    key = f"{corner}_code{FULL_CODE}"
    if key not in sizing.delivered:
        raise MeasureError(f"the kept sizing holds no delivered share {key} (keys: {', '.join(sizing.delivered)})")
    table = sizing.tail(FULL_CODE)
    return {"full_scale_ratio": current / (table * sizing.delivered[key]), "full_scale_table_ratio": current / table}


def check_tail_nodes(log: str, sizing: kept.Kept, corner: str) -> None:
    """Refuse a run whose tail drain was not held at the kept sizing's tail node, such as a stale copy in the corner's params."""
    printed = read_figures(log, [f"tail_node_mv_code{code}" for code in NODE_CODES])
    for code in NODE_CODES:
        key = f"{corner}_code{code}"
        if key not in sizing.tail_node:
            raise MeasureError(f"the kept sizing holds no tail node {key} (keys: {', '.join(sizing.tail_node)})")
        held, wanted = printed[f"tail_node_mv_code{code}"], 1e3 * sizing.tail_node[key]
        if abs(held - wanted) > NODE_TOLERANCE_MV:
            raise MeasureError(f"the deck held the tail at {held:.4g} mV at code {code}, where the kept sizing has {wanted:.4g} mV "
                               f"at {corner}")


def figures(log: str, sizing: kept.Kept, corner: str) -> dict[str, float]:
    check_tail_nodes(log, sizing, corner)
    currents = tail_currents(log)
    step, code = least_step(currents, sizing.tail_step)
    return {"step_units": step, "step_code": code, **full_scale(currents[FULL_CODE], sizing, corner)}


# COMMAND
def run(folder: Path, corner: str, sizing: Path = kept.FILE) -> dict[str, float]:
    log = read_log(folder)
    kept_sizing = read_kept(sizing)
    return figures(log, kept_sizing, corner)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m tidegen.measure.dac",
                                     description="Figures of the trim DAC bench, from the run folder that signoff names in SIGNOFF_DIR.")
    parser.add_argument("--sizing", type=Path, default=kept.FILE, help="the kept sizing (default: %(default)s)")
    args = parser.parse_args(argv)

    try:
        found = run(Path(signoff_environment("SIGNOFF_DIR")), signoff_environment("SIGNOFF_CORNER"), args.sizing)
    except MeasureError as error:
        print(f"dac: {error}", file=sys.stderr)
        return 2
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
