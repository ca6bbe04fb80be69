#!/usr/bin/env python3
"""Blackbox modules for the sg13g2 cells, pins in .subckt order."""

import re
import sys
from pathlib import Path

SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.I | re.M)
CELL = re.compile(r"^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", re.M)
PIN = re.compile(r"\bpin\s*\(\s*\"?(\w+)\"?\s*\)")
DIRECTION = re.compile(r"\bdirection\s*:\s*\"?(\w+)\"?")
SUPPLIES = ("VDD", "VSS")


def liberty_directions(text):
    directions = {}
    cells = list(CELL.finditer(text))
    for index, cell in enumerate(cells):
        end = cells[index + 1].start() if index + 1 < len(cells) else len(text)
        body = text[cell.end():end]
        pins = list(PIN.finditer(body))
        found = {}
        for number, pin in enumerate(pins):
            stop = pins[number + 1].start() if number + 1 < len(pins) else len(body)
            way = DIRECTION.search(body, pin.end(), stop)
            if way:
                found[pin.group(1)] = way.group(1)
        directions[cell.group(1)] = found
    return directions


# write_spice prints an instance's pins in the port order of the module it
# knows. The supply pins are inputs so that "add -global_input" connects them.
def stub(name, pins, directions):
    lines = [f"(* blackbox *)", f"module {name} ({', '.join(pins)});"]
    for pin in pins:
        way = "input" if pin in SUPPLIES else directions[pin]
        lines.append(f"  {way} {pin};")
    lines.append("endmodule")
    return "\n".join(lines)


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: kit_stubs.py CELLS.spice CELLS.lib OUT.v")
    spice, liberty, out = (Path(arg) for arg in sys.argv[1:])
    directions = liberty_directions(liberty.read_text())
    stubs = []
    for name, pin_text in SUBCKT.findall(spice.read_text()):
        pins = pin_text.split()
        if name not in directions:
            sys.exit(f"kit_stubs.py: {name} is in {spice.name} but not in {liberty.name}")
        missing = [pin for pin in pins if pin not in SUPPLIES and pin not in directions[name]]
        if missing:
            sys.exit(f"kit_stubs.py: {name} pins {missing} have no direction in {liberty.name}")
        stubs.append(stub(name, pins, directions[name]))
    if not stubs:
        sys.exit(f"kit_stubs.py: no .subckt line in {spice}")
    header = f"// Made by synth/kit_stubs.py from {spice.name} and {liberty.name}.\n\n"
    out.write_text(header + "\n\n".join(stubs) + "\n")


if __name__ == "__main__":
    main()
