#!/usr/bin/env python3
"""The model bench's transistor switching figures: S21 phase at 5 GHz after each code change.

Usage: python3 benches/model_switching.py RUN_DIR A:B [A:B ...]

Reads, in RUN_DIR, switch_A_B.dat for each change A:B (benches/model.sh, part (d): the whole
chain switching from code A to code B, LE at 5 ns, wrdata of v(rfb) and v(src) after linearize on
a 1 ps grid from 0 to 24.5 ns). S21 phase is read as benches/switching.sp reads it:
  - a sliding one-period DFT (n = 200 samples, 200 ps) of v(rfb) and of the source's EMF v(src),
    from 3 ns before LE (the first window ends there) to LE + 19 ns; each value belongs to the
    end of its window; S21 is their ratio;
  - final phase: the mean of the unit phasors over LE + 15 ... LE + 19 ns; the phase before LE:
    the same over the windows ending up to 100 ps before LE;
  - settle time: from LE to the last sample more than 3 degrees from the final phase (0 if none).
Prints for each change chain_settle_A_B_ns and chain_step_A_B_deg (final minus before LE), and
a note for a change still off by more than 3 degrees after LE + 15 ns. A missing file, a grid
that is not the expected one, or a value that is not finite fails (exit 1).
"""

import math
import sys
from pathlib import Path

import numpy as np

T_LE = 5e-9          # LE in benches/model.sh's switching decks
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


def main() -> None:
    if len(sys.argv) < 3:
        fail("usage: model_switching.py RUN_DIR A:B [A:B ...]")
    run = Path(sys.argv[1])
    for ch in sys.argv[2:]:
        try:
            a, b = (int(x) for x in ch.split(":"))
        except ValueError:
            fail(f"bad change {ch!r}")
        t, vo, vs = read_wave(run / f"switch_{a}_{b}.dat")
        ts, step, late = settle(t, vo, vs)
        if not (math.isfinite(ts) and math.isfinite(step)):
            fail(f"change {a} to {b}: no finite figure")
        print(f"chain_settle_{a}_{b}_ns = {ts * 1e9:.4f}")
        print(f"chain_step_{a}_{b}_deg = {step:.3f}")
        if late:
            print(f"note: change {a} to {b} is still more than 3 degrees off after LE + 15 ns; "
                  "its settle time is a lower bound")


if __name__ == "__main__":
    main()
