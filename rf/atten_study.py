"""Cascade study of the amplitude-trim attenuator behind the delay chain (the block's design aid).

The 32 Touchstone files given with --chain (code00.s2p .. code31.s2p, one corner) are cascaded,
as they are, with an attenuator two-port, port 1 (p) facing the output SPDT and port 2 (q) at
RFB, and the specification's figures are printed for the files alone, the files with the block
at trim 0, and the files with each state at its trim code. Give files of the delay chain
without the attenuator: bench sparams of a commit before the block joined fd_core (99101a7).
Bench sparams' files of this commit hold fd_core with its attenuator at trim 0 already; with
them "chain alone" is the chain with the block, and each cascade puts a second attenuator
behind it. Nothing here removes a block from the files.

The attenuator is either
  --block DIR      the block's own Touchstone files atten_t0.s2p .. atten_t7.s2p on the chain's
                   grid (bench atten_ac writes them), or
  --synthetic      an ideal step of 0.5 dB a code with the reflections given (dB at p and at q,
                   at trim 0 and in the trim codes), whose phase is swept: the reflection of a
                   block a few ps long turns with frequency, so each case is a start phase phi0
                   (16 values) and an electrical length (0, 5 and 10 ps round trip at the
                   reflection's plane), and the worst of the 48 cases is printed with its phase.

The trim codes follow the calibration rule of rf/trim.py (the datasheet's), from the cascade at
trim 0; --table FILE uses another corner's codes (one line "code trim" each) instead.

Figures (rf/ttd.py's definitions): relative delay at 10 GHz, group-delay residual, loss, S11,
S22 and the RMS amplitude error about the 32-state mean at the worst frequency.

    python3 -m rf.atten_study --chain build/sp_ss_hot/spec/sparams/ss_hot --synthetic \
        --rl-p -22 --rl-p-trim -22 --rl-q -22 --rl-q-trim -18
"""

from __future__ import annotations

import argparse
from pathlib import Path

import numpy as np
import skrf

from rf import trim, ttd

STEP_DB = trim.STEP_DB
N_TRIM = trim.N_TRIM
PHASES = np.linspace(0, 2 * np.pi, 16, endpoint=False)
LENGTHS_S = (0.0, 5e-12, 10e-12)
trim_table = trim.trim_table
read_table = trim.read_table


def synthetic_block(freq: skrf.Frequency, trim: int, rl_p: float, rl_q: float,
                    phi0: float, length_s: float) -> skrf.Network:
    """An ideal 0.5 dB a code step, matched but for the given reflections at p and q."""
    w = 2 * np.pi * freq.f
    s = np.zeros((len(w), 2, 2), dtype=complex)
    turn = np.exp(1j * (phi0 - w * length_s))
    s[:, 0, 0] = 10 ** (rl_p / 20) * turn
    s[:, 1, 1] = 10 ** (rl_q / 20) * turn
    s[:, 1, 0] = s[:, 0, 1] = 10 ** (-STEP_DB * trim / 20)
    return skrf.Network(frequency=freq, s=s, z0=50)


def figures(states: dict[int, skrf.Network]) -> dict[str, float]:
    return {
        "rel_delay_ps": ttd.relative_delay_ps(states[0], states[31]),
        "residual_ps": ttd.delay_residual(states).value,
        "loss_db": ttd.insertion_loss(states).value,
        "s11_db": ttd.port_match(states, 1).value,
        "s22_db": ttd.port_match(states, 2).value,
        "amp_error_db": ttd.amplitude_error(states).value,
    }


def cascade(chain: dict[int, skrf.Network], blocks: dict[int, skrf.Network],
            table: dict[int, int] | None) -> dict[int, skrf.Network]:
    return {k: n ** blocks[table[k] if table else 0] for k, n in chain.items()}


def show(label: str, fig: dict[str, float], extra: str = "") -> None:
    print(f"{label:<34} " + "  ".join(f"{k} {v:8.3f}" for k, v in fig.items()) + extra)


def main() -> None:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--chain", required=True, help="folder with code00.s2p .. code31.s2p")
    ap.add_argument("--block", help="folder with atten_t0.s2p .. atten_t7.s2p")
    ap.add_argument("--synthetic", action="store_true")
    ap.add_argument("--rl-p", type=float, default=-22.0, help="dB at p, trim 0")
    ap.add_argument("--rl-p-trim", type=float, default=-22.0, help="dB at p, trim codes")
    ap.add_argument("--rl-q", type=float, default=-22.0, help="dB at q, trim 0")
    ap.add_argument("--rl-q-trim", type=float, default=-18.0, help="dB at q, trim codes")
    ap.add_argument("--table", help="trim table to apply instead of this corner's")
    ap.add_argument("--write-table", help="write this corner's trim table here")
    args = ap.parse_args()
    if bool(args.block) == bool(args.synthetic):
        ap.error("give either --block DIR or --synthetic")

    chain = ttd.load_run(args.chain)
    show("chain alone", figures(chain))
    if args.block:
        blocks = {t: ttd.read_touchstone(Path(args.block) / f"atten_t{t}.s2p") for t in range(N_TRIM)}
        untrimmed = cascade(chain, blocks, None)
        show("chain + block, trim 0", figures(untrimmed))
        table = read_table(args.table) if args.table else trim_table(untrimmed)
        show("chain + block, trimmed", figures(cascade(chain, blocks, table)))
    else:
        freq = chain[0].frequency
        worst0, worst1, table = None, None, None
        for length in LENGTHS_S:
            for phi in PHASES:
                blocks = {t: synthetic_block(freq, t, args.rl_p if t == 0 else args.rl_p_trim,
                                             args.rl_q if t == 0 else args.rl_q_trim, phi, length)
                          for t in range(N_TRIM)}
                untrimmed = cascade(chain, blocks, None)
                if table is None:
                    table = read_table(args.table) if args.table else trim_table(untrimmed)
                f0 = figures(untrimmed)
                f1 = figures(cascade(chain, blocks, table))
                case = f" (phi0 {np.degrees(phi):5.1f} deg, {length * 1e12:4.1f} ps)"
                if worst0 is None or f0["residual_ps"] > worst0[0]["residual_ps"]:
                    worst0 = (f0, case)
                if worst1 is None or f1["residual_ps"] > worst1[0]["residual_ps"]:
                    worst1 = (f1, case)
        show("chain + block, trim 0, worst", *worst0)
        show("chain + block, trimmed, worst", *worst1)
    print("trim table (code:trim): " + " ".join(f"{k}:{t}" for k, t in sorted(table.items())))
    if args.write_table:
        Path(args.write_table).write_text(trim.table_text(table))


if __name__ == "__main__":
    main()
