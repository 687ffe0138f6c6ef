from __future__ import annotations

import argparse
import sys
from pathlib import Path

from tidegen.design.corners import CORNERS
from tidegen.design.extraction import (GROUPS, NODES, SIGNALS, DifferentialNode, Netlist, NodeError, Wire, measure_nodes,
                                       node, read_netlist, series)
from tidegen.tech.sky130 import KitError

__all__ = ["GROUPS", "NODES", "SIGNALS", "DifferentialNode", "Netlist", "NodeError", "Wire", "main", "measure_nodes",
           "node", "read_netlist", "series", "table"]


# TABLE
def table(found: DifferentialNode, nets: bool = False) -> list[str]:
    wires = (found.positive, found.negative)
    femto = 1e15

    def row(label: str, values) -> str:
        return f"  {label:<30}" + "".join(f"{value * femto:10.2f}" for value in values)

    title = f"{found.name} ({wires[0].name} / {wires[1].name}), fF"
    lines = [f"{title:<32}" + "".join(f"{wire.name:>10}" for wire in wires)]
    lines += [row(f"parasitic to {group}", [wire.groups[group] for wire in wires]) for group in GROUPS]
    lines += [row("MIM to ground", [sum(wire.mim.values()) for wire in wires]),
              row("wire to ground", [wire.ground for wire in wires]),
              row("to signal nets (not counted)", [sum(wire.coupling.values()) for wire in wires])]
    for wire in wires:
        if wire.coupling:
            lines.append(f"    {wire.name} to " + ", ".join(f"{net} {value * femto:.2f}" for net, value in sorted(wire.coupling.items())))
        if wire.mim:
            lines.append(f"    {wire.name} MIM to " + ", ".join(f"{net} {value * femto:.2f}" for net, value in sorted(wire.mim.items())))
        if nets:
            lines.append(f"    {wire.name} parasitic to " + ", ".join(f"{net} {value * femto:.2f}"
                                                                      for net, value in sorted(wire.parasitic.items())))
    ground = [wire.ground * femto for wire in wires]
    lines += [f"  wire to wire: parasitic {found.parasitic * femto:.2f}, MIM {found.mim * femto:.2f}",
              f"  total = {found.across * femto:.2f} + {ground[0]:.2f} x {ground[1]:.2f} / ({ground[0]:.2f} + {ground[1]:.2f})"
              f" = {found.total * femto:.2f} fF"]
    return lines


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m tidegen.measure.nodes",
                                     description="Capacitance of the filter's differential nodes in an extracted flat netlist.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--corner", choices=tuple(CORNERS), default="tt", help="corner of the MIM terms (default: %(default)s)")
    parser.add_argument("--node", nargs="+", choices=tuple(NODES), default=list(NODES), dest="nodes",
                        help="BP (BPP/BPN), LP (OUTP/OUTN) and HP (HPP/HPN) by default")
    parser.add_argument("--cell", help="the subcircuit, where the file holds more than one")
    parser.add_argument("--nets", action="store_true", help="also list each wire's parasitic to every net")
    options = parser.parse_args(argv)

    try:
        found = measure_nodes(options.netlist, options.corner, options.nodes, cell=options.cell)
    except (NodeError, KitError) as error:
        print(f"nodes: {error}", file=sys.stderr)
        return 2
    print(f"{options.netlist} at {options.corner}")
    for item in found.values():
        print("\n".join(table(item, options.nets)), end="\n\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
