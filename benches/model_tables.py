#!/usr/bin/env python3
"""The model bench's block tables: ngspice's wrdata files -> the tables model/fd_ttd_rnm.sv reads.

Usage: python3 benches/model_tables.py RUN_DIR

Reads, in RUN_DIR, what benches/model.sh's block decks wrote:
  spdt_s0.dat spdt_s1.dat                     3-port S of fd_spdt (c t0 t1), sel = 0, 1
  dpdt_a0b0.dat ... dpdt_a1b1.dat             4-port S of fd_dpdt (a0 a1 b0 b1), la, lb
  section0.dat ... section4.dat               4-port S of fd_sectionI (ra da rb db)
  model_gate.log                              tau_rise_ns and tau_fall_ns
and writes RUN_DIR/blocks/NAME.tab, one per block and state:
  line 1:  NPORTS NFREQ
  then a line per frequency: f_hz, then S[i][j] as "re im" for i (out), j (in) = 0..N-1, row by row
and RUN_DIR/blocks/gate.tab: "tau_g_ns VALUE", the larger of the rising and falling figures.
Every file must be there, with the same frequency grid (4.95-18.05 GHz, 50 MHz apart) and
every S_i_j column; anything else fails (exit 1).
"""

import re
import sys
from pathlib import Path

import numpy as np

F_START_HZ, F_STEP_HZ, N_POINTS = 4.95e9, 50e6, 263

BLOCKS = ([(f"spdt_s{s}", 3) for s in (0, 1)]
          + [(f"dpdt_a{a}b{b}", 4) for a in (0, 1) for b in (0, 1)]
          + [(f"section{i}", 4) for i in range(5)])


def fail(msg: str) -> None:
    print(f"model_tables.py: {msg}", file=sys.stderr)
    sys.exit(1)


def read_block(path: Path, nports: int) -> tuple[np.ndarray, np.ndarray]:
    """(f in Hz, S[k, i, j]) from a wrdata file written with wr_singlescale and wr_vecnames."""
    if not path.is_file():
        fail(f"{path} is missing")
    lines = path.read_text().split("\n")
    head = lines[0].split()
    want = [f"S_{i}_{j}" for i in range(1, nports + 1) for j in range(1, nports + 1)]
    # wrdata names each complex vector twice: its real and its imaginary column
    if head != ["frequency"] + [n for n in want for _ in (0, 1)]:
        fail(f"{path}: unexpected header {' '.join(head[:6])} ...")
    try:
        rows = np.array([[float(w) for w in ln.split()] for ln in lines[1:] if ln.strip()])
    except ValueError as err:
        fail(f"{path}: unparsed line ({err})")
    if rows.ndim != 2 or rows.shape != (N_POINTS, 1 + 2 * nports * nports):
        fail(f"{path}: {rows.shape} values, expected {N_POINTS} rows of {1 + 2 * nports * nports}")
    f = rows[:, 0]
    if np.max(np.abs(f - (F_START_HZ + F_STEP_HZ * np.arange(N_POINTS)))) > 1e3:
        fail(f"{path}: frequencies off the 4.95-18.05 GHz grid of 50 MHz")
    s = (rows[:, 1::2] + 1j * rows[:, 2::2]).reshape(N_POINTS, nports, nports)
    if not np.all(np.isfinite(s)):
        fail(f"{path}: a value is not finite")
    return f, s


def write_table(path: Path, f: np.ndarray, s: np.ndarray) -> None:
    n = s.shape[1]
    out = [f"{n} {f.size}"]
    for k in range(f.size):
        vals = " ".join(f"{z.real:.9e} {z.imag:.9e}" for z in s[k].reshape(-1))
        out.append(f"{f[k]:.6e} {vals}")
    path.write_text("\n".join(out) + "\n")


def gate_tau_ns(log: Path) -> float:
    if not log.is_file():
        fail(f"{log} is missing")
    text = log.read_text()
    vals = []
    for name in ("tau_rise_ns", "tau_fall_ns"):
        m = re.findall(rf"^{name} = ([-+0-9.eE]+)\s*$", text, re.M)
        if len(m) != 1:
            fail(f"{log}: {name} missing or repeated")
        vals.append(float(m[0]))
    if min(vals) <= 0:
        fail(f"{log}: a gate time constant is not positive ({vals})")
    print(f"tau_rise_ns = {vals[0]:.4f}")
    print(f"tau_fall_ns = {vals[1]:.4f}")
    return max(vals)


def main() -> None:
    if len(sys.argv) != 2:
        fail("usage: model_tables.py RUN_DIR")
    run = Path(sys.argv[1])
    out = run / "blocks"
    out.mkdir(exist_ok=True)
    for name, n in BLOCKS:
        f, s = read_block(run / f"{name}.dat", n)
        write_table(out / f"{name}.tab", f, s)
    tau = gate_tau_ns(run / "model_gate.log")
    (out / "gate.tab").write_text(f"tau_g_ns {tau:.6f}\n")


if __name__ == "__main__":
    main()
