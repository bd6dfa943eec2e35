#!/usr/bin/env python3
"""Bench model_switching's figures: S21 phase at 5 GHz after each code change, transistors
against the model.

Usage: python3 benches/model_switching.py RUN_DIR A:B [A:B ...]

Reads, in RUN_DIR:
  switch_A_B.dat     for each change A:B (benches/model_switching.sh, part (c): the whole chain
                     switching from code A to code B, LE at 5 ns, wrdata of v(rfb) and v(src)
                     after linearize on a 1 ps grid from 0 to 24.5 ns)
  model_sim.log      the model's run (tb/fd_ttd_rnm_tb.sv, +only=changes): model_settle_A_B_ns of
                     the switching bench's ten changes, model_worst_from, model_worst_to,
                     model_worst_settle_ns, model_worst_step_deg and model_worst_ties (of the
                     992), its ten slowest changes ("model rank R: ..."), model_done
  model_spdt.log, model_dpdt.log, model_atten.log, model_paths_spdt.log, model_paths_dpdt.log,
  model_switch_A_B.log
                     each deck's body_dev_mv (largest |body voltage| at its operating point, mV)
The changes given must be the ten of bench `switching`, then the model's worst change when it
is not one of them. S21 phase is read as benches/switching.sp reads it:
  - a sliding one-period DFT (n = 200 samples, 200 ps) of v(rfb) and of the source's EMF v(src),
    from 3 ns before LE (the first window ends there) to LE + 19 ns; each value belongs to the
    end of its window; S21 is their ratio;
  - final phase: the mean of the unit phasors over LE + 15 ... LE + 19 ns; the phase before LE:
    the same over the windows ending up to 100 ps before LE;
  - settle time: from LE to the last sample more than 3 degrees from the final phase (0 if none).
Prints for each change chain_settle_A_B_ns, chain_step_A_B_deg (final minus before LE) and
model_settle_A_B_ns, and a note for a change still off by more than 3 degrees after LE + 15 ns;
then
  model_switching_error_ns   largest |model - transistors| settling time over the ten changes
                     and the model's worst change, with model_switching_error_from and _to
  model_worst_from, model_worst_to, model_worst_settle_ns, model_worst_step_deg: the model's
                     slowest change of the 992; chain_worst_settle_ns, the same change on the
                     transistors; worst_in_switching_bench (1 if it is one of the ten);
                     model_worst_ties, how many of the 992 share the worst time; the model's
                     ten slowest changes (lines without " = ")
  body_dev_mv        the largest body_dev_mv of this bench's decks, with body_dev_deck
A missing file, change or figure, a grid that is not the expected one, or a value that is not
finite fails (exit 1).
"""

import math
import re
import sys
from pathlib import Path

import numpy as np

from model_compare import body_dev_mv, log_figures

T_LE = 5e-9          # LE in benches/model_switching.sh's switching decks
DT = 1e-12           # the linearize grid (tran step)
N_WIN = 200          # one period of 5 GHz on that grid
F_TONE = 5e9
LIMIT_DEG = 3.0


def fail(msg: str) -> None:
    print(f"model_switching.py: {msg}", file=sys.stderr)
    sys.exit(1)


def read_wave(path: Path) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    if not path.is_file():
        fail(f"{path} is missing")
    lines = path.read_text().split("\n")
    if lines[0].split() != ["time", "v(rfb)", "v(src)"]:
        fail(f"{path}: unexpected header {lines[0][:60]!r}")
    try:
        rows = np.array([[float(w) for w in ln.split()] for ln in lines[1:] if ln.strip()])
    except ValueError as err:
        fail(f"{path}: unparsed line ({err})")
    if rows.ndim != 2 or rows.shape[1] != 3 or not np.all(np.isfinite(rows)):
        fail(f"{path}: {rows.shape} values, or one not finite")
    t = rows[:, 0]
    if rows.shape[0] < 24001 or np.max(np.abs(np.diff(t) - DT)) > 1e-15:
        fail(f"{path}: not the 1 ps grid to 24.5 ns ({rows.shape[0]} rows)")
    return t, rows[:, 1], rows[:, 2]


def settle(t: np.ndarray, vo: np.ndarray, vs: np.ndarray) -> tuple[float, float, bool]:
    """(settle time from LE in s, phase step in degrees, still off after LE + 15 ns)."""
    ile = int(np.flatnonzero(t >= T_LE - DT / 2)[0])
    ia, ib = ile - 3000, ile + 19000
    a0 = ia - N_WIN
    if a0 < 0 or ib >= t.size:
        fail("the run does not hold LE - 3.2 ns ... LE + 19 ns")
    tt, o, s = t[a0:ib + 1], vo[a0:ib + 1], vs[a0:ib + 1]
    w = 2 * math.pi * F_TONE

    def window(v: np.ndarray) -> np.ndarray:
        # A sin(wt + p) gives sum(v sin) ~ A cos(p), sum(v cos) ~ A sin(p): phasor sum(v sin) + j sum(v cos)
        rs = np.concatenate([[0.0], np.cumsum(v * np.sin(w * tt))])
        rc = np.concatenate([[0.0], np.cumsum(v * np.cos(w * tt))])
        return (rs[N_WIN + 1:] - rs[1:-N_WIN]) + 1j * (rc[N_WIN + 1:] - rc[1:-N_WIN])

    zr = window(o) / window(s)
    tz = tt[N_WIN:]
    kle = ile - ia
    kf1 = kle + 15000
    zf = np.mean(zr[kf1:] / np.abs(zr[kf1:]))
    zp = np.mean(zr[:kle - 100 + 1] / np.abs(zr[:kle - 100 + 1]))
    step = math.degrees(np.angle(zf / zp))
    dev = np.degrees(np.angle(zr[kle:] / zf))
    off = np.flatnonzero(np.abs(dev) > LIMIT_DEG)
    if off.size == 0:
        return 0.0, step, False
    last = int(off[-1])
    return float(tz[kle + last] - t[ile]), step, last + 1 > kf1 - kle


# the ten changes of bench switching (review finding DR1), in that bench's order
SWITCH_CHANGES = [(0, 21), (21, 0), (0, 1), (1, 0), (0, 31), (31, 10), (10, 31), (31, 0), (15, 16), (16, 15)]


def main() -> None:
    if len(sys.argv) < 3:
        fail("usage: model_switching.py RUN_DIR A:B [A:B ...]")
    run = Path(sys.argv[1])
    changes = []
    for ch in sys.argv[2:]:
        try:
            a, b = (int(x) for x in ch.split(":"))
        except ValueError:
            fail(f"bad change {ch!r}")
        changes.append((a, b))
    need = ["model_changes", "model_worst_from", "model_worst_to", "model_worst_step_deg",
            "model_worst_settle_ns", "model_worst_ties"]
    need += [f"model_settle_{a}_{b}_ns" for a, b in SWITCH_CHANGES]
    figs = log_figures(run / "model_sim.log", need)
    if int(figs["model_changes"]) != 992:
        fail(f"the model ranked {figs['model_changes']:g} changes, not 992")
    worst = (int(figs["model_worst_from"]), int(figs["model_worst_to"]))
    in_bench = worst in SWITCH_CHANGES
    if changes != SWITCH_CHANGES + ([] if in_bench else [worst]):
        fail(f"the changes given are not the switching bench's ten and the model's worst {worst}")
    model = {(a, b): figs[f"model_settle_{a}_{b}_ns"] for a, b in SWITCH_CHANGES}
    model[worst] = figs["model_worst_settle_ns"]

    chain = {}
    for a, b in changes:
        t, vo, vs = read_wave(run / f"switch_{a}_{b}.dat")
        ts, step, late = settle(t, vo, vs)
        if not (math.isfinite(ts) and math.isfinite(step)):
            fail(f"change {a} to {b}: no finite figure")
        chain[(a, b)] = ts * 1e9
        print(f"change {a:2d} to {b:2d}: model {model[(a, b)]:.4f} ns, chain {ts * 1e9:.4f} ns, "
              f"model - chain {model[(a, b)] - ts * 1e9:+.4f} ns, step {step:+.3f} deg")
        print(f"chain_settle_{a}_{b}_ns = {ts * 1e9:.4f}")
        print(f"chain_step_{a}_{b}_deg = {step:.3f}")
        print(f"model_settle_{a}_{b}_ns = {model[(a, b)]:.4f}")
        if late:
            print(f"note: change {a} to {b} is still more than 3 degrees off after LE + 15 ns; "
                  "its settle time is a lower bound")
    err = max(changes, key=lambda c: abs(model[c] - chain[c]))
    print(f"model_switching_error_ns = {abs(model[err] - chain[err]):.4f}")
    print(f"model_switching_error_from = {err[0]}")
    print(f"model_switching_error_to = {err[1]}")
    print(f"model_worst_from = {worst[0]}")
    print(f"model_worst_to = {worst[1]}")
    print(f"model_worst_settle_ns = {model[worst]:.4f}")
    print(f"model_worst_step_deg = {figs['model_worst_step_deg']:.3f}")
    print(f"chain_worst_settle_ns = {chain[worst]:.4f}")
    print(f"worst_in_switching_bench = {int(in_bench)}")
    slow = max(changes, key=lambda c: chain[c])
    print(f"chain slowest of the changes run: {slow[0]} to {slow[1]}, {chain[slow]:.4f} ns")
    print(f"model_worst_ties = {int(figs['model_worst_ties'])}")
    ranks = re.findall(r"^model rank \d+: .*$", (run / "model_sim.log").read_text(), re.M)
    if len(ranks) != 10:
        fail("model_sim.log: the model's ten slowest changes are missing")
    print("\n".join(ranks))
    decks = (["model_spdt", "model_dpdt", "model_atten", "model_paths_spdt", "model_paths_dpdt"]
             + [f"model_switch_{a}_{b}" for a, b in changes])
    dev, deck = body_dev_mv(run, decks)
    print(f"body_dev_mv = {dev:.6g}")
    print(f"body_dev_deck: {deck}")


if __name__ == "__main__":
    main()
