#!/usr/bin/env python3
"""State table and group-delay plot of one sparams run.

    python3 benches/state_table.py RUN_DIR OUT_DIR [CORNER]

Reads code00.s2p .. code31.s2p from RUN_DIR (as benches/sparams_post.py does) and writes
OUT_DIR/state_table.md, one row per code (group delay at 10 GHz, delay relative to code 0,
the ideal k*3.125 ps and its error, |S21| at 5, 10 and 18 GHz, worst S11 and S22 over
5-18 GHz), and OUT_DIR/group_delay.png (group delay against frequency, 5-18 GHz, one line
per code, 800x500 px). CORNER, or else $SIGNOFF_CORNER, names the corner in the title.
Exits 1 with a message if a file is missing or malformed.
"""

import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))   # the repository root

from rf import ttd  # noqa: E402

SCRIPT = "benches/state_table.py"
S21_AT_HZ = (5e9, 10e9, 18e9)


def fixed(x: float, digits: int, sign: str = "") -> str:
    """Fixed-point text of x, with no '-0.00'."""
    return f"{0.0 if round(x, digits) == 0 else x:{sign}.{digits}f}"


def table(states, corner: str, run: str) -> str:
    """The Markdown state table, headed by the line naming this script."""
    tau0 = ttd.group_delay_at(states[0].f, states[0].s[:, 1, 0]) * 1e12
    lines = [
        f"Made by {SCRIPT} from the {len(states)} Touchstone files of {run}, corner {corner}.",
        "",
        "Group delay -d(arg S21)/d(omega) at 10 GHz (+-50 MHz central difference); "
        "|S21| in dB; worst S11 and S22 over 5-18 GHz.",
        "",
        "| code | delay at 10 GHz (ps) | relative to code 0 (ps) | ideal k*3.125 (ps) | error (ps) "
        "| S21 at 5 GHz (dB) | S21 at 10 GHz (dB) | S21 at 18 GHz (dB) "
        "| worst S11 (dB) | at (GHz) | worst S22 (dB) | at (GHz) |",
        "|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|",
    ]
    for k in sorted(states):
        net = states[k]
        tau = ttd.group_delay_at(net.f, net.s[:, 1, 0]) * 1e12
        rel = tau - tau0
        ideal = k * ttd.LSB_PS
        s21 = [ttd.s21_db_at(net, f) for f in S21_AT_HZ]
        s11 = ttd.port_match({k: net}, 1)
        s22 = ttd.port_match({k: net}, 2)
        cells = [f"{k}", fixed(tau, 3), fixed(rel, 3), fixed(ideal, 3), fixed(rel - ideal, 3, "+"),
                 *(fixed(x, 2) for x in s21),
                 fixed(s11.value, 1), fixed(s11.freq_hz / 1e9, 2),
                 fixed(s22.value, 1), fixed(s22.freq_hz / 1e9, 2)]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def plot(states, corner: str, path: Path) -> None:
    """Group delay against frequency, 5-18 GHz, one line per code coloured by code."""
    title = f"FaithfulDelay group delay, 32 codes, corner {corner}"
    fig, ax = plt.subplots(figsize=(8, 5), dpi=100)
    cmap = plt.get_cmap("viridis")
    codes = sorted(states)
    for k in codes:
        f, tau = ttd.band_group_delay(states[k].f, states[k].s[:, 1, 0])
        ax.plot(f / 1e9, tau * 1e12, color=cmap(k / (ttd.N_CODES - 1)), linewidth=1)
    ax.set_xlim(ttd.BAND_HZ[0] / 1e9, ttd.BAND_HZ[1] / 1e9)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("group delay (ps)")
    ax.set_title(f"{title}\n({SCRIPT})", fontsize=10)
    ax.grid(True, linewidth=0.5, alpha=0.5)
    bar = fig.colorbar(plt.cm.ScalarMappable(cmap=cmap, norm=plt.Normalize(0, ttd.N_CODES - 1)), ax=ax)
    bar.set_label("code")
    fig.tight_layout()
    fig.savefig(path, dpi=100, metadata={"Title": title, "Software": SCRIPT})
    plt.close(fig)


def main(argv: list[str]) -> int:
    if len(argv) not in (3, 4, 5):
        print(f"usage: python3 {SCRIPT} RUN_DIR OUT_DIR [CORNER [RUN_NAME]]", file=sys.stderr)
        return 2
    run_dir, out_dir = Path(argv[1]), Path(argv[2])
    corner = argv[3] if len(argv) >= 4 else os.environ.get("SIGNOFF_CORNER", "not given")
    run = argv[4] if len(argv) == 5 else f"the sparams run in {run_dir}"
    try:
        states = ttd.load_run(run_dir)
        text = table(states, corner, run)
    except ValueError as exc:                       # TouchstoneError is a ValueError
        print(f"state_table.py: {exc}", file=sys.stderr)
        return 1
    out_dir.mkdir(parents=True, exist_ok=True)
    (out_dir / "state_table.md").write_text(text)
    plot(states, corner, out_dir / "group_delay.png")
    print(f"state_table.py: wrote {out_dir / 'state_table.md'} and {out_dir / 'group_delay.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
