#!/usr/bin/env python3
"""Post script of the atten_ac bench: the attenuator block's budgets at one corner or sample.

Run from the project root with $SIGNOFF_DIR naming the run folder that holds atten_t0.s2p ..
atten_t7.s2p (the block alone, p = port 1 facing the output SPDT, q = port 2 at RFB; 4.95-18.05
GHz, 100 MHz apart) and atten_bodies_t0.txt .. atten_bodies_t7.txt. A code's step is its S21 in
dB against code 0's; at a band point f (the midpoints 5.0, 5.1 ... 18.0 GHz) each S21 is the mean
of the two grid points 50 MHz either side. Prints `name = number`:
  atten_rl_p_db        worst |S11| over the band, every code (budget -22 dB)
  atten_rl_q0_db       worst |S22| over the band, code 0 (budget -22 dB)
  atten_rl_q_db        worst |S22| over the band, every code (budget -18 dB)
  atten_il18_db        code 0 loss at 18 GHz (budget 1.5 dB)
  atten_step_err_pct   worst |step(10 GHz) / nominal - 1| over codes 1-7, nominal 0.5 dB a code
                       (budget 5%)
  atten_rise_min_db, atten_rise_max_db
                       lowest and highest rise step(f) - step(5 GHz) over codes 1-7 and the band
                       points f from 5.1 to 18.0 GHz, so that a droop in mid-band counts (budget
                       0 to +0.3 dB), each with its code and frequency (atten_rise_min_code,
                       atten_rise_min_ghz, atten_rise_max_code, atten_rise_max_ghz)
  atten_gd_spread_ps   worst spread of group delay over the 8 codes, 5-18 GHz (budget 0.3 ps)
  atten_body_dev_mv    largest |body voltage| at the 8 operating points (R3-3)
and each code's step at 10 GHz (atten_step_tK_db). Exits 1 if a file is missing or malformed.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))   # the repository root

from rf import ttd  # noqa: E402

N_TRIM = 8
STEP_DB = 0.5


def at(net, f_hz: float) -> float:
    """S21 in dB at f_hz, the mean of the two grid points 50 MHz either side."""
    return ttd.s21_db_at(net, f_hz)


def band_points_db(net) -> tuple[np.ndarray, np.ndarray]:
    """S21 in dB at the midpoints 5.0 ... 18.0 GHz, each the mean of its two grid points."""
    f = net.f
    db = 20 * np.log10(np.abs(net.s[:, 1, 0]))
    fm = (f[1:] + f[:-1]) / 2
    dbm = (db[1:] + db[:-1]) / 2
    keep = (fm >= ttd.BAND_HZ[0] - ttd.F_TOL_HZ) & (fm <= ttd.BAND_HZ[1] + ttd.F_TOL_HZ)
    if not (np.any(np.abs(fm - ttd.BAND_HZ[0]) <= ttd.F_TOL_HZ)
            and np.any(np.abs(fm - ttd.BAND_HZ[1]) <= ttd.F_TOL_HZ)):
        raise ValueError("the sweep needs points 50 MHz either side of 5.0 and 18.0 GHz")
    return fm[keep], dbm[keep]


def main() -> int:
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        nets = {k: ttd.read_touchstone(run / f"atten_t{k}.s2p") for k in range(N_TRIM)}
        bodies = []
        for k in range(N_TRIM):
            words = (run / f"atten_bodies_t{k}.txt").read_text().split()[1::2]
            if len(words) != 2:
                raise ValueError(f"atten_bodies_t{k}.txt: expected two numbers")
            bodies += [float(w) for w in words]
        fb, s21 = zip(*(band_points_db(nets[k]) for k in range(N_TRIM)))
    except (OSError, ValueError) as err:
        print(f"atten_ac_post.py: {err}", file=sys.stderr)
        return 1
    f = nets[0].f
    band = ttd.band_mask(f)
    db = {k: 20 * np.log10(np.abs(n.s[:, :, :])) for k, n in nets.items()}
    rl_p = max(db[k][band, 0, 0].max() for k in nets)
    rl_q0 = db[0][band, 1, 1].max()
    rl_q = max(db[k][band, 1, 1].max() for k in nets)
    il18 = -at(nets[0], 18e9)
    steps = {k: at(nets[0], 10e9) - at(nets[k], 10e9) for k in range(1, N_TRIM)}
    err = max(abs(steps[k] / (STEP_DB * k) - 1) for k in steps) * 100
    # rise[k - 1, j]: code k's step at band point j less its step at 5 GHz (point 0), j >= 1
    fb = fb[0]
    step_f = np.stack([s21[0] - s21[k] for k in range(1, N_TRIM)])
    rise = (step_f - step_f[:, :1])[:, 1:]
    lo = np.unravel_index(np.argmin(rise), rise.shape)
    hi = np.unravel_index(np.argmax(rise), rise.shape)
    gd = np.stack([ttd.band_group_delay(f, nets[k].s[:, 1, 0])[1] for k in range(N_TRIM)])
    spread = float((gd.max(axis=0) - gd.min(axis=0)).max()) * 1e12
    out = [("atten_rl_p_db", rl_p, 3), ("atten_rl_q0_db", rl_q0, 3), ("atten_rl_q_db", rl_q, 3),
           ("atten_il18_db", il18, 3), ("atten_step_err_pct", err, 2),
           ("atten_rise_min_db", rise[lo], 5), ("atten_rise_min_code", lo[0] + 1, 0),
           ("atten_rise_min_ghz", fb[lo[1] + 1] / 1e9, 2),
           ("atten_rise_max_db", rise[hi], 5), ("atten_rise_max_code", hi[0] + 1, 0),
           ("atten_rise_max_ghz", fb[hi[1] + 1] / 1e9, 2),
           ("atten_gd_spread_ps", spread, 3),
           ("atten_body_dev_mv", max(abs(b) for b in bodies), 3)]
    out += [(f"atten_step_t{k}_db", steps[k], 4) for k in steps]
    for name, value, digits in out:
        print(f"{name} = {value:.{digits}f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
