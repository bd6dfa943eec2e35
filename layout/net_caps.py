"""net_caps.py: each net's wiring capacitance in an extracted cell (build/extracted/CELL.pex.spice).

What it counts: the capacitors of the netlist (the C cards that layout/extract.sh writes from
klayout-pex: wiring to wiring and wiring to the substrate, which is vss); a net's figure is the
sum of every capacitor with that net at one end, whatever the other end (another net, vss or
a floating piece). What it does not count: the devices' own capacitance (junctions, gate and
overlap, which the kit's models add in simulation), and the 1 Tohm DC paths (R cards).

    python3 layout/net_caps.py build/extracted/fd_dpdt_sw.pex.spice [NET ...]

prints each net (or the ones named) with its capacitance in fF, largest first.
"""
import sys
from collections import defaultdict

SCALE = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def farads(word):
    word = word.lower()
    if word[-1] in SCALE:
        return float(word[:-1]) * SCALE[word[-1]]
    return float(word)


def net_caps(path):
    """Each net's capacitance in fF: the sum of the capacitors at it (C cards of the subcircuit)."""
    total = defaultdict(float)
    for line in open(path):
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        a, b, value = words[1], words[2], farads(words[3])
        total[a] += value * 1e15
        if b != a:
            total[b] += value * 1e15
    return dict(total)


def main(argv):
    if not argv:
        sys.exit(__doc__)
    caps = net_caps(argv[0])
    names = argv[1:] or sorted(caps, key=caps.get, reverse=True)
    for name in names:
        print(f"{name:12s} {caps.get(name, 0.0):8.2f} fF")


if __name__ == "__main__":
    main(sys.argv[1:])
