#!/usr/bin/env python3
"""Post script of the trim bench (benches/trim.sh).

    trim_post.py table DIR OUT       this corner's trim table from DIR/code00.s2p ... (trim 0),
                                     by the calibration rule of rf/trim.py, written to OUT
    trim_post.py figures DIR TT      the figures of the trimmed states (DIR/trimmed_codeNN.s2p),
                                     of the states at the tt table TT (DIR/tt_table_codeNN.s2p)
                                     and of the untrimmed ones (residual, loss, S11, S22 and
                                     relative delay of the calibrated mode: the worse of the
                                     two tables' 32 states); the largest |body voltage| of
                                     the 96 states from the passes' logs (DIR/trim_passN.log);
                                     then the corner's table

Prints one `name = number` line a figure (rf/ttd.py's definitions). Exits 1 with a message on
stderr if a file is missing or malformed.
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))   # the repository root

from rf import trim, ttd  # noqa: E402


def states(run: Path, prefix: str) -> dict:
    return ttd.load_states({k: run / f"{prefix}code{k:02d}.s2p" for k in range(ttd.N_CODES)})


BODY_LINE = re.compile(r"^pass (\d): body_dev_mv = (\S+) code = (\S+) trim = (\S+)\s*$", re.M)


def body_read(run: Path) -> tuple:
    """The largest |body voltage| (mV) over the three passes and its state (pass, code, trim),
    from the line each pass deck echoes; ValueError when a pass's line is missing or unread."""
    worst = None
    for n in range(3):
        log = run / f"trim_pass{n}.log"
        found = [m for m in BODY_LINE.finditer(log.read_text()) if int(m.group(1)) == n]
        if len(found) != 1:
            raise ValueError(f"{log}: no single 'pass {n}: body_dev_mv = ...' line")
        mv, code, trim_code = (float(g) for g in found[0].group(2, 3, 4))
        if not 0 <= mv < float("inf") or not 0 <= code < ttd.N_CODES or not 0 <= trim_code <= 7:
            raise ValueError(f"{log}: body read {found[0].group(0)!r} out of range")
        if worst is None or mv > worst[0]:
            worst = (mv, n, int(code), int(trim_code))
    return worst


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
        body_mv, body_pass, body_code, body_trim = body_read(run)
    except (OSError, ValueError) as err:
        print(f"trim_post.py: {err}", file=sys.stderr)
        return 1
    calibrated = (trimmed, at_tt)   # the calibrated mode under either table: the worse of the two
    out = [
        ("trimmed_amplitude_error_db", ttd.amplitude_error(trimmed).value, 3),
        ("trimmed_residual_ps", max(ttd.delay_residual(c).value for c in calibrated), 4),
        ("trimmed_loss_db", max(ttd.insertion_loss(c).value for c in calibrated), 3),
        ("trimmed_s11_db", max(ttd.port_match(c, 1).value for c in calibrated), 3),
        ("trimmed_s22_db", max(ttd.port_match(c, 2).value for c in calibrated), 3),
        ("trimmed_rel_delay_ps", min(ttd.relative_delay_ps(c[0], c[31]) for c in calibrated), 3),
        ("tt_table_amplitude_error_db", ttd.amplitude_error(at_tt).value, 3),
        ("tt_table_residual_ps", ttd.delay_residual(at_tt).value, 4),
        ("untrimmed_amplitude_error_db", ttd.amplitude_error(untrimmed).value, 3),
        ("tt_table_differences", sum(own[k] != tt[k] for k in own), 0),
    ]
    for name, value, digits in out:
        print(f"{name} = {value:.{digits}f}")
    print(f"trim_body_dev_mv = {body_mv:.3g}")
    print(f"trim_body_dev_pass = {body_pass}")
    print(f"trim_body_dev_code = {body_code}")
    print(f"trim_body_dev_trim = {body_trim}")
    print("trim table of this corner (code: trim):")
    for row in range(4):
        print("  " + "  ".join(f"{k:2d}: {own[k]}" for k in range(8 * row, 8 * row + 8)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
