#!/usr/bin/env python3
"""Post script of the trim bench (benches/trim.sh).

    trim_post.py table DIR OUT       this corner's trim table from DIR/code00.s2p ... (trim 0),
                                     by the calibration rule of rf/trim.py, written to OUT
    trim_post.py figures DIR TT      the figures of the trimmed states (DIR/trimmed_codeNN.s2p),
                                     of the states at the tt table TT (DIR/tt_table_codeNN.s2p)
                                     and of the untrimmed ones; then the corner's table

Prints one `name = number` line a figure (rf/ttd.py's definitions). Exits 1 with a message on
stderr if a file is missing or malformed.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))   # the repository root

from rf import trim, ttd  # noqa: E402


def states(run: Path, prefix: str) -> dict:
    return ttd.load_states({k: run / f"{prefix}code{k:02d}.s2p" for k in range(ttd.N_CODES)})


def main(argv: list[str]) -> int:
    if len(argv) != 4 or argv[1] not in ("table", "figures"):
        print(__doc__, file=sys.stderr)
        return 2
    run = Path(argv[2])
    try:
        if argv[1] == "table":
            table = trim.trim_table(states(run, ""))
            Path(argv[3]).write_text(trim.table_text(
                table, "trim table of this run (benches/trim.sh, the rule of rf/trim.py)"))
            return 0
        untrimmed = states(run, "")
        trimmed = states(run, "trimmed_")
        at_tt = states(run, "tt_table_")
        own = trim.read_table(run / "trim_table.txt")
        tt = trim.read_table(argv[3])
    except (OSError, ValueError) as err:
        print(f"trim_post.py: {err}", file=sys.stderr)
        return 1
    out = [
        ("trimmed_amplitude_error_db", ttd.amplitude_error(trimmed).value, 3),
        ("trimmed_residual_ps", ttd.delay_residual(trimmed).value, 4),
        ("trimmed_loss_db", ttd.insertion_loss(trimmed).value, 3),
        ("trimmed_s11_db", ttd.port_match(trimmed, 1).value, 3),
        ("trimmed_s22_db", ttd.port_match(trimmed, 2).value, 3),
        ("tt_table_amplitude_error_db", ttd.amplitude_error(at_tt).value, 3),
        ("tt_table_residual_ps", ttd.delay_residual(at_tt).value, 4),
        ("untrimmed_amplitude_error_db", ttd.amplitude_error(untrimmed).value, 3),
        ("tt_table_differences", sum(own[k] != tt[k] for k in own), 0),
    ]
    for name, value, digits in out:
        print(f"{name} = {value:.{digits}f}")
    print("trim table of this corner (code: trim):")
    for row in range(4):
        print("  " + "  ".join(f"{k:2d}: {own[k]}" for k in range(8 * row, 8 * row + 8)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
