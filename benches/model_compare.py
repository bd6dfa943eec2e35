#!/usr/bin/env python3
"""The figures of benches model, model_trim and model_blocks: the model against the whole chain,
group delay in the 32 states at trim 0 (model), group delay and S21 in a few trimmed states
(model_trim), and the bodies of the model's block decks (model_blocks).

Usage: python3 benches/model_compare.py codes RUN_DIR
       python3 benches/model_compare.py trims RUN_DIR CODE:TRIM [CODE:TRIM ...]
       python3 benches/model_compare.py blocks RUN_DIR

The CODE:TRIM pairs are the trimmed states that benches/model_trim.sh simulated (its
trim_pairs); the model's run must hold the same, in the same order. Reads, in RUN_DIR:
  chain_code00.dat ... chain_code31.dat   (codes) S_2_1 of fd_core (attenuator at trim 0) at
                                          5.025 ... 18.025 GHz, 25 MHz apart (521 points,
                                          model_chain.sp): 9.95 and 10.05 GHz among them, and
                                          every other point (5.025, 5.075 ... 18.025 GHz, 261
                                          points) midway between two table points
  model_offgrid.txt                       (codes) the model's group delay there (code f_ghz gd_ps)
  chain_trim_C_T.dat                      (trims) S_2_1 of fd_core in code C at trim T at 9.95,
                                          10.0, 10.05 GHz (model_chain_trim.sp)
  model_sim.log                           (codes, trims) the model's run (tb/fd_ttd_rnm_tb.sv,
                                          +only=states): model_gd_ps C, model_trim_s21_db C T,
                                          model_trim_s21_deg C T, model_trim_gd_ps C T, model_done
  model_spdt.log, model_dpdt.log, model_atten.log, and model_chain.log (codes) or
  model_chain_trim.log (trims)            each deck's body_dev_mv (largest |body voltage|, mV)
Group delay on both sides: -arg(S21(f + 50 MHz) / S21(f - 50 MHz)) / (2 pi 100 MHz) (DR8).
codes prints each code's pair on a line without " = ", then
  gd_error_ps        largest |model - chain| at 10 GHz over the 32 codes (trim 0)
  gd_error_code      the code where it is
  gd_offgrid_error_ps  largest |model - chain| over the 32 codes at the 259 inner off-grid
                     points (5.075 ... 17.975 GHz), with gd_offgrid_code and gd_offgrid_ghz
  chain_rel_delay_ps, model_rel_delay_ps   code 31 against code 0
trims prints each trimmed state's line, then
  trim_gd_error_ps   largest |model - chain| group delay at 10 GHz over the trimmed states,
                     with trim_gd_error_code and trim_gd_error_trim
  trim_s21_error_db, trim_phase_error_deg
                     largest |model - chain| |S21| (dB) and arg S21 (degrees) at 10 GHz there
Each then prints body_dev_mv, the largest |body voltage| at the operating points of the SPDT,
DPDT and attenuator block decks and of its chain deck (R3-3), with body_dev_deck; blocks prints
it over the three block decks alone.
A missing file, code, state, frequency or figure fails (exit 1).
"""

import math
import re
import sys
from pathlib import Path

import numpy as np


def fail(msg: str) -> None:
    print(f"model_compare.py: {msg}", file=sys.stderr)
    sys.exit(1)


BLOCK_DECKS = ["model_spdt", "model_dpdt", "model_atten"]
F_OFF = 5.025e9 + 50e6 * np.arange(261)     # off the tables' grid, the model's (model_offgrid.txt)


def read_s21(path: Path, freqs: np.ndarray) -> np.ndarray:
    """S21 at the given frequencies from a wrdata file of S_2_1 (frequency, re, im)."""
    if not path.is_file():
        fail(f"{path} is missing")
    lines = path.read_text().split("\n")
    if lines[0].split() != ["frequency", "S_2_1", "S_2_1"]:
        fail(f"{path}: unexpected header")
    try:
        rows = np.array([[float(w) for w in ln.split()] for ln in lines[1:] if ln.strip()])
    except ValueError as err:
        fail(f"{path}: unparsed line ({err})")
    if rows.shape != (freqs.size, 3) or np.max(np.abs(rows[:, 0] - freqs)) > 1e3:
        fail(f"{path}: expected S21 at {freqs.size} frequencies from {freqs[0]:.4g} Hz, got {rows.shape}")
    return rows[:, 1] + 1j * rows[:, 2]


F_CHAIN = 5.025e9 + 25e6 * np.arange(521)   # the chain's sweep, model_chain.sp
I_995, I_1005 = 197, 201                     # 9.95 and 10.05 GHz in it


def chain_gd_ps(s21: np.ndarray) -> float:
    """Group delay at 10 GHz from the chain's S21 at 9.95 and 10.05 GHz (F_CHAIN's points
    I_995 and I_1005), by the +-50 MHz difference (DR8)."""
    return -np.angle(s21[I_1005] / s21[I_995]) / (2 * math.pi * 100e6) * 1e12


def trim_errors(run: Path, log_text: str, pairs: list[tuple[int, int]]) -> None:
    """The model against the chain in the trimmed states at 10 GHz: prints a line a state, then
    the worst group delay (with its state), |S21| and arg S21 errors."""
    model = {}
    for what in ("s21_db", "s21_deg", "gd_ps"):
        for c, t, v in re.findall(rf"^model_trim_{what} (\d+) (\d+) = ([-+0-9.eE]+)$", log_text, re.M):
            model.setdefault((int(c), int(t)), {})[what] = float(v)
    if list(model) != pairs or any(len(v) != 3 for v in model.values()):
        fail(f"the model's trimmed states {list(model)} are not the bench's {pairs}, each with three figures")
    worst_gd, worst_db, worst_deg = (-1.0, None), -1.0, -1.0
    for c, t in pairs:
        s21 = read_s21(run / f"chain_trim_{c}_{t}.dat", np.array([9.95e9, 10.0e9, 10.05e9]))
        gd = -np.angle(s21[2] / s21[0]) / (2 * math.pi * 100e6) * 1e12
        mag_db = 20 * math.log10(abs(s21[1]))
        ph_deg = math.degrees(np.angle(s21[1]))
        m = model[(c, t)]
        e_gd, e_db = m["gd_ps"] - gd, m["s21_db"] - mag_db
        e_deg = (m["s21_deg"] - ph_deg + 180.0) % 360.0 - 180.0
        if not all(math.isfinite(v) for v in (e_gd, e_db, e_deg)):
            fail(f"code {c} trim {t}: a figure is not finite")
        print(f"code {c:2d} trim {t}: model {m['gd_ps']:9.4f} ps {m['s21_db']:8.4f} dB {m['s21_deg']:9.3f} deg, "
              f"chain {gd:9.4f} ps {mag_db:8.4f} dB {ph_deg:9.3f} deg, model - chain {e_gd:+.6f} ps "
              f"{e_db:+.6f} dB {e_deg:+.5f} deg")
        if abs(e_gd) > worst_gd[0]:
            worst_gd = (abs(e_gd), (c, t))
        worst_db, worst_deg = max(worst_db, abs(e_db)), max(worst_deg, abs(e_deg))
    print(f"trim_gd_error_ps = {worst_gd[0]:.6f}")
    print(f"trim_gd_error_code = {worst_gd[1][0]}")
    print(f"trim_gd_error_trim = {worst_gd[1][1]}")
    print(f"trim_s21_error_db = {worst_db:.6f}")
    print(f"trim_phase_error_deg = {worst_deg:.5f}")


def offgrid_error(run: Path, chain_s21: dict[int, np.ndarray]) -> tuple[float, int, float]:
    """Largest |model - chain| group delay off the tables' grid: (ps, code, GHz), the chain's
    S21 at F_OFF being every other point of its sweep F_CHAIN."""
    path = run / "model_offgrid.txt"
    if not path.is_file():
        fail(f"{path} is missing")
    try:
        rows = np.array([[float(w) for w in ln.split()] for ln in path.read_text().split("\n")
                         if ln.strip() and not ln.startswith("#")])
    except ValueError as err:
        fail(f"{path}: unparsed line ({err})")
    if rows.shape != (32 * 259, 3):
        fail(f"{path}: {rows.shape} values, expected 32 codes x 259 points")
    worst = (-1.0, -1, 0.0)
    for c in range(32):
        s21 = chain_s21[c][::2]
        chain = -np.angle(s21[2:] / s21[:-2]) / (2 * math.pi * 100e6) * 1e12
        mine = rows[rows[:, 0] == c]
        if mine.shape[0] != 259 or np.max(np.abs(mine[:, 1] * 1e9 - F_OFF[1:-1])) > 1e4:
            fail(f"{path}: code {c} is not at the chain's 259 inner points")
        err = np.abs(mine[:, 2] - chain)
        if not np.all(np.isfinite(err)):
            fail(f"code {c}: a group delay off the grid is not finite")
        i = int(np.argmax(err))
        if err[i] > worst[0]:
            worst = (float(err[i]), c, F_OFF[1 + i] / 1e9)
    return worst


def body_dev_mv(run: Path, decks: list[str]) -> tuple[float, str]:
    """The largest body_dev_mv over the given decks (those that hold switch cells), and that deck."""
    worst = (-1.0, "")
    for deck in decks:
        log = run / f"{deck}.log"
        if not log.is_file():
            fail(f"{log} is missing")
        vals = re.findall(r"^body_dev_mv = ([-+0-9.eE]+)\s*$", log.read_text(), re.M)
        if len(vals) != 1:
            fail(f"{log}: body_dev_mv missing or repeated")
        worst = max(worst, (float(vals[0]), deck))
    return worst


def log_figures(log: Path, need: list[str]) -> dict[str, float]:
    """The "model_NAME = value" figures of the model's run log, which must have finished and
    hold every name in need."""
    if not log.is_file():
        fail(f"{log} is missing")
    text = log.read_text()
    if not re.search(r"^model_done$", text, re.M):
        fail(f"{log}: the model's run did not finish")
    figs = {k: float(v) for k, v in re.findall(r"^(model_\w+) = ([-+0-9.eE]+)$", text, re.M)}
    missing = [n for n in need if n not in figs]
    if missing:
        fail(f"{log}: {', '.join(missing)} missing")
    if not all(math.isfinite(figs[n]) for n in need):
        fail(f"{log}: a figure is not finite")
    return figs


def main() -> None:
    part = sys.argv[1] if len(sys.argv) > 2 else ""
    if part not in ("codes", "trims", "blocks") or (part == "trims") != (len(sys.argv) > 3):
        fail("usage: model_compare.py codes|blocks RUN_DIR, or trims RUN_DIR CODE:TRIM [CODE:TRIM ...]")
    run = Path(sys.argv[2])
    if part == "blocks":
        dev, deck = body_dev_mv(run, BLOCK_DECKS)
        print(f"body_dev_mv = {dev:.6g}")
        print(f"body_dev_deck: {deck}")
        return
    pairs = []
    for arg in sys.argv[3:]:
        try:
            c, t = (int(x) for x in arg.split(":"))
        except ValueError:
            fail(f"bad trimmed state {arg!r}")
        if not (0 <= c < 32 and 1 <= t < 8):
            fail(f"trimmed state {arg!r} is not a code 0-31 at a trim 1-7")
        pairs.append((c, t))
    log = run / "model_sim.log"
    log_figures(log, [])
    if part == "trims":
        trim_errors(run, log.read_text(), pairs)
        dev, deck = body_dev_mv(run, BLOCK_DECKS + ["model_chain_trim"])
        print(f"body_dev_mv = {dev:.6g}")
        print(f"body_dev_deck: {deck}")
        return
    model = {int(c): float(v) for c, v in re.findall(r"^model_gd_ps (\d+) = ([-+0-9.eE]+)$",
                                                      log.read_text(), re.M)}
    if sorted(model) != list(range(32)):
        fail(f"{log}: model group delays for {len(model)} codes, not 32")

    chain_s21 = {c: read_s21(run / f"chain_code{c:02d}.dat", F_CHAIN) for c in range(32)}
    chain = {c: chain_gd_ps(chain_s21[c]) for c in range(32)}
    err = {c: model[c] - chain[c] for c in range(32)}
    worst = max(err, key=lambda c: abs(err[c]))
    for c in range(32):
        print(f"code {c:2d}: model {model[c]:9.4f} ps, chain {chain[c]:9.4f} ps, model - chain {err[c]:+.6f} ps")
    print(f"gd_error_ps = {abs(err[worst]):.6f}")
    print(f"gd_error_code = {worst}")
    print(f"chain_rel_delay_ps = {chain[31] - chain[0]:.4f}")
    print(f"model_rel_delay_ps = {model[31] - model[0]:.4f}")
    off, off_code, off_ghz = offgrid_error(run, chain_s21)
    print(f"gd_offgrid_error_ps = {off:.6f}")
    print(f"gd_offgrid_code = {off_code}")
    print(f"gd_offgrid_ghz = {off_ghz:.3f}")
    dev, deck = body_dev_mv(run, BLOCK_DECKS + ["model_chain"])
    print(f"body_dev_mv = {dev:.6g}")
    print(f"body_dev_deck: {deck}")


if __name__ == "__main__":
    main()
