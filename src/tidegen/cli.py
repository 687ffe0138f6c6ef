from __future__ import annotations

import argparse
import sys
from pathlib import Path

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


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="tidegen")
    commands = parser.add_subparsers(dest="command", required=True)
    build_command = commands.add_parser("build", help="write GDS, SPICE and LEF of the reference cells")
    build_command.add_argument("--out", default="build")
    build_command.add_argument("cells", nargs="*")
    commands.add_parser("cells", help="list the reference cells")
    args = parser.parse_args(argv)
    try:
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
    except (KitError, WriteError) as error:
        print(f"tidegen: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"tidegen: {error.filename or ''}: {reason(error)}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
