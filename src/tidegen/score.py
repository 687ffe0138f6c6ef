from __future__ import annotations

import argparse
import json
import random
import sys
from pathlib import Path

from tidegen.primitives.base import RINGS
from tidegen.primitives.differential_pair import DifferentialPair
from tidegen.primitives.mosfet import Mosfet
from tidegen.units import um

WIDTHS = (0.42, 0.425, 0.5, 0.87, 1.0, 3.3, 5.0, 12.5, 27.5, 40.0)
LENGTHS = (0.15, 0.155, 0.18, 0.5, 1.0, 2.0, 4.0)
FINGERS = (1, 2, 3, 4, 5, 8)
PATTERNS = ("DABBAD/DBAABD", "DBAABD/DABBAD", "DABBABAABD", "DABBAD/DBAABD/DABBAD/DBAABD")
LAYERS = ("met1", "met2", "met3", "met4")
RING_OF = {"nfet_01v8": "ptap", "pfet_01v8": "ntap"}


def draw(seed: int, count: int):
    """A fixed-seed random draw of primitives. Sizes the generator refuses are counted apart."""
    rng = random.Random(seed)
    cells, refused = [], []
    for index in range(count):
        device = rng.choice(sorted(RING_OF))
        common = dict(name=f"score{seed}_{index}", device=device, width=um(rng.choice(WIDTHS)), length=um(rng.choice(LENGTHS)),
                      fingers=rng.choice(FINGERS), ring=rng.choice((RING_OF[device], "none")))
        if rng.random() < 0.5:
            ports = ("DA", "DB", "GA", "GB", "S", "B")
            kind, extra = DifferentialPair, dict(pattern=rng.choice(PATTERNS))
        else:
            ports = ("D", "G", "S", "B")
            kind, extra = Mosfet, dict(units=rng.choice((1, 2, 3)))
        pins = {port: rng.choice(LAYERS) for port in ports if rng.random() < 0.5}
        # The two sides of a pair take one layer
        for net_a, net_b in (("DA", "DB"), ("GA", "GB")):
            if net_a in pins or net_b in pins:
                pins[net_a] = pins[net_b] = pins.get(net_a, pins.get(net_b))
        try:
            cells.append(kind(**common, **extra, pin_layers=pins))
        except ValueError as error:
            reason = error.errors()[0]["msg"] if hasattr(error, "errors") else str(error)
            refused.append((common["name"], reason))
    return cells, refused


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m tidegen.score")
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--count", type=int, required=True)
    parser.add_argument("--out", type=Path, default=Path("build/score"))
    args = parser.parse_args(argv)

    cells, refused = draw(args.seed, args.count)
    for cell in cells:
        cell.write(args.out)
    names = [cell.name for cell in cells]
    config = args.out / "score.toml"
    config.write_text(
        'include = "signoff/primitives.limits.toml"\n'
        'name = "score"\n'
        "[library]\n"
        f"cells = {json.dumps(names)}\n"
        f'layout = "{args.out}/gds/{{cell}}.gds"\n'
        f'schematic = "{args.out}/spice/{{cell}}.spice"\n'
        f'lef = ["{args.out}/lef/{{cell}}.lef"]\n'
    )
    (args.out / "cells.txt").write_text("".join(f"{cell!r}\n" for cell in cells))
    for name, reason in refused:
        print(f"refused {name}: {reason}")
    rings = ", ".join(f"{sum(cell.ring == ring for cell in cells)} {ring}" for ring in RINGS)
    print(f"{len(cells)} cells drawn ({rings}), {len(refused)} refused; run: signoff run {config} --only drc,lvs,pex,lef")
    return 0


if __name__ == "__main__":
    sys.exit(main())
