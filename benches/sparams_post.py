#!/usr/bin/env python3
"""Post script of the sparams bench: the S-parameter figures of one run.

Run from the project root as `python3 benches/sparams_post.py`, with $SIGNOFF_DIR naming
the run folder that holds code00.s2p .. code31.s2p (ngspice `wrs2p`, 4.95-18.05 GHz in
100 MHz steps). Prints one `name = number` line per figure, with the code and frequency
where each is worst; the definitions are those in rf/ttd.py. Exits 1 with a message on
stderr if a file is missing or malformed, or a figure cannot be taken.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))   # the repository root

from rf import ttd  # noqa: E402


def number(x: float, digits: int) -> str:
    """Fixed-point text of x, with no '-0.000'."""
    return f"{0.0 if round(x, digits) == 0 else x:.{digits}f}"


def figures(states) -> list[tuple[str, str]]:
    """(name, text) of every figure of the row set, in print order."""
    rel = ttd.relative_delay_ps(states[0], states[ttd.N_CODES - 1], ttd.F_REL_HZ)
    out = [("rel_delay_ps", number(rel, 3))]
    worst = [
        ("gd_residual", "ps", ttd.delay_residual(states)),
        ("il_max", "db", ttd.insertion_loss(states)),
        ("s11_max", "db", ttd.port_match(states, 1)),
        ("s22_max", "db", ttd.port_match(states, 2)),
        ("amp_rms", "db", ttd.amplitude_error(states)),
    ]
    for name, unit, w in worst:
        out.append((f"{name}_{unit}", number(w.value, 4 if unit == "ps" else 3)))
        out.append((f"{name}_worst_code", str(w.code)))
        out.append((f"{name}_worst_ghz", number(w.freq_hz / 1e9, 2)))
    return out


def bodies(run_dir: str) -> list[tuple[str, str]]:
    """Body-voltage figures (R3-3) from the deck's bodies_codeNN.txt files: ngspice wrdata
    lines 'index bmin index bmax' in mV, one file per code. Raises ValueError when a code's
    file is missing or unreadable."""
    lo = hi = None
    worst_code, worst = 0, -1.0
    for code in range(ttd.N_CODES):
        path = Path(run_dir) / f"bodies_code{code:02d}.txt"
        if not path.is_file():
            raise ValueError(f"{path.name} is missing: the body voltages of code {code} were not written")
        cols = path.read_text().split()
        if len(cols) != 4:
            raise ValueError(f"{path.name}: expected 4 columns, read {len(cols)}")
        bmin, bmax = float(cols[1]), float(cols[3])
        lo = bmin if lo is None else min(lo, bmin)
        hi = bmax if hi is None else max(hi, bmax)
        if max(abs(bmin), abs(bmax)) > worst:
            worst, worst_code = max(abs(bmin), abs(bmax)), code
    return [("body_min_mv", f"{lo:.6g}"), ("body_max_mv", f"{hi:.6g}"),
            ("body_dev_mv", f"{worst:.6g}"), ("body_dev_worst_code", str(worst_code))]


def main() -> int:
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("sparams_post.py: SIGNOFF_DIR is not set: no run folder to read", file=sys.stderr)
        return 1
    try:
        states = ttd.load_run(run_dir)
        lines = figures(states) + bodies(run_dir)
    except ValueError as exc:                       # TouchstoneError is a ValueError
        print(f"sparams_post.py: {exc}", file=sys.stderr)
        return 1
    print(f"sparams_post.py: {ttd.N_CODES} states read from {run_dir}")
    for name, text in lines:
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
