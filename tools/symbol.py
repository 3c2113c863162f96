#!/usr/bin/env python3
# ============================================================================
# symbol.py    Box symbol for a leaf cell from its port list
# ============================================================================
"""Write cells/NAME.sym: a box with its pins in the subcircuit's port order.

Run once per cell; the symbol is then kept as a source with its schematic.
Usage: tools/symbol.py NAME PORT[:in|out|inout] ...
"""

import sys
from pathlib import Path

PITCH = 20


def symbol(name, ports):
    left = [port for port in ports if port[1] != "out"]
    right = [port for port in ports if port[1] == "out"]
    height = PITCH * (max(len(left), len(right)) + 1)
    lines = [
        "v {xschem version=3.4.6 file_version=1.2}",
        "G {}",
        "K {type=subcircuit",
        'format="@name @pinlist @symname"',
        'template="name=x1"}',
        "V {}", "S {}", "E {}",
        f"B 4 -60 0 60 {height} {{}}",
    ]
    for side, group, x in (("left", left, -80), ("right", right, 80)):
        for index, (port, direction) in enumerate(group):
            y = PITCH * (index + 1)
            edge = -60 if side == "left" else 60
            lines.append(f"L 4 {x} {y} {edge} {y} {{}}")
            lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={port} dir={direction}}}")
            anchor = (edge + 4, 0) if side == "left" else (edge - 4, 1)
            lines.append(f"T {{{port}}} {anchor[0]} {y - 6} 0 {anchor[1]} 0.15 0.15 {{}}")
    lines.append(f"T {{@symname}} 0 {-16} 0 0 0.2 0.2 {{hcenter=true}}")
    lines.append(f"T {{drawn by tools/symbol.py}} -60 {height + 4} 0 0 0.1 0.1 {{}}")
    # xschem orders .subckt ports by pin order, so the pins are written in port order
    ordered = [line for line in lines if not line.startswith("B 5")]
    pins = {line.split("name=")[1].split()[0]: line for line in lines if line.startswith("B 5")}
    return "\n".join(ordered + [pins[port] for port, _ in ports]) + "\n"


def main(arguments):
    name, ports = arguments[0], []
    for word in arguments[1:]:
        port, _, direction = word.partition(":")
        ports.append((port, direction or "inout"))
    Path("cells", f"{name}.sym").write_text(symbol(name, ports))


if __name__ == "__main__":
    main(sys.argv[1:])
