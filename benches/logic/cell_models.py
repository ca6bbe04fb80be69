#!/usr/bin/env python3
"""Icarus-readable copy of the sg13g2 cell models."""

import re
import sys
from pathlib import Path

SPECIFY = re.compile(r"^\s*specify\b.*?^\s*endspecify\b[^\n]*\n", re.S | re.M)
DELAYED_DECL = re.compile(r"^\s*wire\s+delayed_\w+(\s*,\s*delayed_\w+)*\s*;\s*\n", re.M)
DELAYED = re.compile(r"\bdelayed_(\w+)")


def convert(text):
    # Icarus rejects the specify blocks ("ifnone with an edge-sensitive path").
    # Their timing checks also drive the delayed_* nets, so each delayed_NAME
    # is tied back to its pin NAME. The copy has zero delay.
    text = SPECIFY.sub("", text)
    text = DELAYED_DECL.sub("", text)
    return DELAYED.sub(r"\1", text)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: cell_models.py KIT_CELLS.v OUT.v")
    source = Path(sys.argv[1])
    text = convert(source.read_text())
    if "specify" in text or "delayed_" in text:
        sys.exit(f"cell_models.py: {source} has a construct this script does not handle")
    header = f"// Made by benches/logic/cell_models.py from {source.name}: no specify blocks, zero delay.\n"
    Path(sys.argv[2]).write_text(header + text)


if __name__ == "__main__":
    main()
