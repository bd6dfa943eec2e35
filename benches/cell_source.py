#!/usr/bin/env python3
"""Says, for each listed cell, whether a command bench ran it extracted or schematic (DR9).

Usage: python3 benches/cell_source.py NETLIST CELL [CELL ...]   (from the project root)

NETLIST is the bench's $SIGNOFF_NETLIST. A cell ran as its schematic when the netlist's
.subckt of that name holds the same device lines as ip/CELL.spice (comments, case, spacing
and line order aside, as the sign-off tool moves .nodeset lines); otherwise it is labelled
extracted, provided the netlist names it so. A cell missing from the netlist, or one that
matches neither, fails (exit 1). Prints one line per cell, with no " = " (it is no figure).
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def body(text: str, cell: str) -> list[str] | None:
    """The normalised lines of .subckt CELL ... .ends, sorted; None if the netlist lacks it."""
    lines, inside, found = [], False, False
    for raw in re.sub(r"\n\+", " ", text).split("\n"):
        line = raw.split(";")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == cell.lower():
            inside = found = True
        if inside:
            lines.append(" ".join(words))
            if words[0] == ".ends":
                inside = False
    return sorted(lines) if found else None


def main(argv: list[str]) -> int:
    if len(argv) < 3:
        print(__doc__.strip().split("\n")[2], file=sys.stderr)
        return 2
    netlist = Path(argv[1])
    if not netlist.is_file():
        print(f"cell_source.py: no netlist at {netlist}", file=sys.stderr)
        return 1
    text = netlist.read_text()
    status = 0
    for cell in argv[2:]:
        ran = body(text, cell)
        schematic = body((ROOT / "ip" / f"{cell}.spice").read_text(), cell)
        if ran is None or schematic is None:
            print(f"cell_source.py: {cell} is missing from {netlist if ran is None else 'ip/' + cell + '.spice'}", file=sys.stderr)
            status = 1
        elif ran == schematic:
            print(f"cell {cell} ran from its schematic (ip/{cell}.spice)")
        elif re.search(rf"(?im)^\*.*\b{re.escape(cell)}\b.*extract", text):
            print(f"cell {cell} ran extracted (netlist differs from ip/{cell}.spice)")
        else:
            print(f"cell_source.py: {cell} in {netlist} is neither its schematic nor labelled extracted", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
