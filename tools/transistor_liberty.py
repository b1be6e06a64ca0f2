#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# transistor_liberty.py
# Liberty copy with each cell's area set to its MOSFET count
# ---------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)
ENDS   = re.compile(r"^\.ends\b", re.IGNORECASE)
MOSFET = re.compile(r"^[XM]\S*\s.*\bsky130_fd_pr__\S*[np]fet\S*", re.IGNORECASE)
CELL   = re.compile(r'^\s*cell\s*\(\s*"?([^"\s)]+)"?\s*\)')
AREA   = re.compile(r"^(\s*area\s*:\s*)[0-9.eE+-]+(\s*;.*)$")


def transistor_counts(kit_spice):
    """MOSFETs in every .subckt of the kit's SPICE library."""
    counts = {}
    cell = None
    for line in Path(kit_spice).read_text().splitlines():
        line = line.strip()
        opened = SUBCKT.match(line)
        if opened:
            cell = opened.group(1)
            counts[cell] = 0
        elif ENDS.match(line):
            cell = None
        elif cell and MOSFET.match(line):
            counts[cell] += 1
    if not counts:
        sys.exit(f"error: no subcircuit in {kit_spice}")
    return counts


def rewrite(liberty_text, counts):
    """The Liberty text with every cell area replaced by its MOSFET count."""
    lines = []
    cell = None
    replaced = set()
    for line in liberty_text.splitlines(keepends=True):
        opened = CELL.match(line)
        if opened:
            cell = opened.group(1)
            if cell not in counts:
                sys.exit(f"error: Liberty cell {cell} is not in the kit's SPICE")
        area = AREA.match(line.rstrip("\n"))
        if area and cell:
            if cell in replaced:
                sys.exit(f"error: cell {cell} has two areas")
            line = f"{area.group(1)}{counts[cell]}{area.group(2)}\n"
            replaced.add(cell)
        lines.append(line)

    return "".join(lines), replaced


def main():
    parser = argparse.ArgumentParser(description="Set Liberty cell areas to MOSFET counts.")
    parser.add_argument("liberty", help="the kit's Liberty view")
    parser.add_argument("kit_spice", help="the kit's standard-cell SPICE library")
    parser.add_argument("output", help="Liberty file to write")
    arguments = parser.parse_args()

    text = Path(arguments.liberty).read_text()
    rewritten, replaced = rewrite(text, transistor_counts(arguments.kit_spice))
    declared = {match.group(1) for match in map(CELL.match, text.splitlines()) if match}
    missing = sorted(declared - replaced)
    if missing:
        sys.exit(f"error: no area for {', '.join(missing)}")
    Path(arguments.output).write_text(rewritten)


if __name__ == "__main__":
    main()
