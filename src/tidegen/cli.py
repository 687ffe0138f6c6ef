from __future__ import annotations

import argparse
import sys
from pathlib import Path

from tidegen.calibrate import CalibrationError, calibrate
from tidegen.design.corners import CORNERS
from tidegen.tech.sky130 import KitError, pdk_root
from tidegen.writers.files import WriteError, reason


def build(out: Path, names: list[str]) -> int:
    from tidegen.cells.reference import REFERENCE

    pdk_root()
    chosen = names or list(REFERENCE)
    unknown = [name for name in chosen if name not in REFERENCE]
    if unknown:
        print(f"tidegen: no reference cell named {' '.join(unknown)}", file=sys.stderr)
        return 2
    for name in chosen:
        for path in REFERENCE[name].write(out):
            print(path)
    return 0


def trim(netlist: Path, corner: str, cell: str, out: Path | None) -> int:
    result = calibrate(netlist, corner, cell=cell, folder=out)
    print(f"{'code':>4}  {'f0 (MHz)':>10}  {'step (%)':>8}  {'Q':>7}")
    steps = [step.pct for step in result.steps]
    for code, (f0, q) in enumerate(zip(result.f0_mhz, result.q)):
        step = f"{steps[code]:8.3f}" if code < len(steps) else " " * 8
        marker = "  trimmed" if code == result.code else ""
        print(f"{code:4d}  {f0:10.5f}  {step}  {q:7.4f}{marker}")
    for name, value in result.figures.items():
        print(f"{name} = {value:.10g}")

    # The benches that trim by bisection need f0 to rise with the code, so a falling step fails the command
    if result.falls:
        where = ", ".join(f"code {step.code} to {step.code + 1} ({result.f0_mhz[step.code]:.5f} to "
                          f"{result.f0_mhz[step.code + 1]:.5f} MHz)" for step in result.falls)
        print(f"tidegen: f0 falls from {where} at {corner}", file=sys.stderr)
        return 1
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="tidegen")
    commands = parser.add_subparsers(dest="command", required=True)
    build_command = commands.add_parser("build", help="write GDS, SPICE and LEF of the reference cells")
    build_command.add_argument("--out", default="build")
    build_command.add_argument("cells", nargs="*")
    commands.add_parser("cells", help="list the reference cells")
    trim_command = commands.add_parser("trim", help="run the trim bench on a netlist and print its code table")
    trim_command.add_argument("netlist", type=Path)
    trim_command.add_argument("--corner", required=True, choices=list(CORNERS))
    trim_command.add_argument("--cell", default="biquad")
    trim_command.add_argument("--out", type=Path, help="folder kept with the deck and its log (default: a temporary one)")
    args = parser.parse_args(argv)
    try:
        if args.command == "trim":
            return trim(args.netlist, args.corner, args.cell, args.out)
        if args.command == "build":
            # An empty --out would write into the current folder
            if not args.out.strip():
                print(f"tidegen: --out {args.out!r} names no folder (give one, such as --out build)", file=sys.stderr)
                return 2
            return build(Path(args.out), args.cells)
        from tidegen.cells.reference import REFERENCE

        for name in REFERENCE:
            print(name)
        return 0
    except CalibrationError as error:
        print(f"tidegen: {error}", file=sys.stderr)
        return 1
    except (KitError, WriteError) as error:
        print(f"tidegen: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"tidegen: {error.filename or ''}: {reason(error)}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
