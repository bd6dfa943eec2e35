#!/usr/bin/env python3
"""The model bench's block tables: ngspice's wrdata files -> the tables model/fd_ttd_rnm.sv reads.

Usage: python3 benches/model_tables.py RUN_DIR T_LX_NS

Reads, in RUN_DIR, what benches/model.sh's block decks wrote:
  spdt_s0.dat spdt_s1.dat                     3-port S of fd_spdt (c t0 t1), sel = 0, 1
  dpdt_a0b0.dat ... dpdt_a1b1.dat             4-port S of fd_dpdt (a0 a1 b0 b1), la, lb
  section0.dat ... section4.dat               4-port S of fd_sectionI (ra da rb db)
  gate_waves.dat                              model_gates.sp: the controls and every gate of an
                                              SPDT block (xs) and a DPDT block (xd) after steps
  model_vt.log                                vt_v and nphit_v of the series device
and writes RUN_DIR/blocks/NAME.tab, one per block and state:
  line 1:  NPORTS NFREQ
  then a line per frequency: f_hz, then S[i][j] as "re im" for i (out), j (in) = 0..N-1, row by row
and RUN_DIR/blocks/gate.tab, a "key value" line each, in this order: vdd_v, vt_v, nphit_v,
t_lx_ns (LE to the controls' mid-swing, given by the bench), then for each gate class (spdt,
straight, crossed, shunt) and each edge of its gates (rise, fall) CLASS_EDGE_dead_ns and
CLASS_EDGE_tau_ns.

Gate classes: spdt, the SPDT's four gates (sel moves them all); straight, the DPDT's g0 and g1 (x);
crossed, its g2 and g3 (x, through the cell's local inverter); shunt, its g4 to g7 (la and lb).
Each gate on each of its edges is fitted, from its control's mid-swing, by a delayed exponential
  rising:  v(t) = v0 + (v1 - v0) (1 - exp(-(t - d) / tau))      falling: v(t) = v1 + (v0 - v1) exp(-(t - d) / tau)
through two points of the part of its swing where the device's channel turns: 50% and 90% of the
swing on a rising edge (the new device's conductance follows v - V_T, above the threshold; this
upper part is the slow one, as the channel's charge loads the gate), 50% and 80% on a falling one
(the threshold, 35-50% of vdd, lies between them), so
  tau = (t_p2 - t_p1) / ln((1 - p1) / (1 - p2)),   d = t_p1 + tau ln(1 - p1).
The class's figure on an edge is the slowest gate's: on a falling edge the one that falls to vt_v
last, on a rising edge the one that rises last to vt_v + KAPPA (vdd - vt_v), the model's levels.
Every file must be there, with the same frequency grid (4.95-18.05 GHz, 50 MHz apart) and
every S_i_j column, and every gate must swing on each of its edges; anything else fails (exit 1).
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


# gate class: (cell instance in model_gates.sp, its gates); each gate's control and its edges (ns)
CLASSES = {
    "spdt": ("xs", ["g0", "g1", "g2", "g3"]),
    "straight": ("xd", ["g0", "g1"]),
    "crossed": ("xd", ["g2", "g3"]),
    "shunt": ("xd", ["g4", "g5", "g6", "g7"]),
}
CONTROL = {("xs", g): "sel" for g in ("g0", "g1", "g2", "g3")}
CONTROL.update({("xd", g): "x" for g in ("g0", "g1", "g2", "g3")})
CONTROL.update({("xd", "g4"): "la", ("xd", "g5"): "la", ("xd", "g6"): "lb", ("xd", "g7"): "lb"})
EDGES_NS = {"sel": [2, 12], "x": [2, 12], "la": [22, 32], "lb": [2, 12, 22, 32]}
FIT_LEVELS = {"rise": (0.5, 0.9), "fall": (0.5, 0.8)}
KAPPA = 0.5            # the model's turn-on: half the full overdrive (fd_ttd_rnm.sv)


def log_value(log: Path, name: str) -> float:
    if not log.is_file():
        fail(f"{log} is missing")
    m = re.findall(rf"^{name} = ([-+0-9.eE]+)\s*$", log.read_text(), re.M)
    if len(m) != 1:
        fail(f"{log}: {name} missing or repeated")
    return float(m[0])


def crossing(t: np.ndarray, v: np.ndarray, level: float, falling: bool) -> float:
    """First time v passes level (linear between the simulator's points)."""
    idx = np.flatnonzero(v <= level) if falling else np.flatnonzero(v >= level)
    if idx.size == 0 or idx[0] == 0:
        return float("nan")
    i = idx[0]
    return t[i - 1] + (level - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1])


def gate_classes(path: Path, vt: float) -> tuple[float, dict]:
    """vdd and {(class, edge): (dead_s, tau_s, t_vt_s, gate)} from the gate deck's waveforms."""
    if not path.is_file():
        fail(f"{path} is missing")
    lines = path.read_text().split("\n")
    head = lines[0].split()
    try:
        rows = np.array([[float(w) for w in ln.split()] for ln in lines[1:] if ln.strip()])
    except ValueError as err:
        fail(f"{path}: unparsed line ({err})")
    if rows.ndim != 2 or rows.shape[1] != len(head) or rows.shape[0] < 1000 or not np.all(np.isfinite(rows)):
        fail(f"{path}: {rows.shape} values under {len(head)} names")
    col = {n: rows[:, i] for i, n in enumerate(head)}
    t = col["time"]
    vdd = float(np.max(col["v(sel)"]))
    out = {}
    for cls, (cell, gates) in CLASSES.items():
        for g in gates:
            name = f"v({cell}.xsw.{g})"
            if name not in col:
                fail(f"{path}: no column {name}")
            ctl = CONTROL[(cell, g)]
            for e_ns in EDGES_NS[ctl]:
                m = (t >= (e_ns - 0.1) * 1e-9) & (t <= (e_ns + 9.9) * 1e-9)
                tt, v, c = t[m], col[name][m], col[f"v({ctl})"][m]
                tc = crossing(tt, c, vdd / 2, c[0] > vdd / 2)
                v0, v1 = v[0], v[-1]
                if abs(v1 - v0) < 0.8 * vdd or not np.isfinite(tc):
                    fail(f"{name} does not swing after {ctl}'s edge at {e_ns} ns ({v0:.3f} to {v1:.3f} V)")
                edge = "fall" if v1 < v0 else "rise"
                p1, p2 = FIT_LEVELS[edge]
                t1 = crossing(tt, v, v0 + p1 * (v1 - v0), edge == "fall") - tc
                t2 = crossing(tt, v, v0 + p2 * (v1 - v0), edge == "fall") - tc
                tau = (t2 - t1) / np.log((1 - p1) / (1 - p2))
                dead = t1 + tau * np.log(1 - p1)
                lvl = vt if edge == "fall" else vt + KAPPA * (v1 - vt)
                p_vt = (v0 - lvl) / (v0 - v1) if edge == "fall" else (lvl - v0) / (v1 - v0)
                t_vt = dead - tau * np.log(1 - p_vt)
                if not (np.isfinite(tau) and tau > 0 and np.isfinite(t_vt)):
                    fail(f"{name}, edge at {e_ns} ns: no fit (t1 {t1}, t2 {t2})")
                key = (cls, edge)
                if key not in out or t_vt > out[key][2]:
                    out[key] = (dead, tau, t_vt, f"{cell}.{g}@{e_ns}ns")
    for cls in CLASSES:
        for edge in ("rise", "fall"):
            if (cls, edge) not in out:
                fail(f"gate class {cls} has no {edge} edge in {path}")
    return vdd, out


def main() -> None:
    if len(sys.argv) != 3:
        fail("usage: model_tables.py RUN_DIR T_LX_NS")
    run = Path(sys.argv[1])
    t_lx_ns = float(sys.argv[2])
    out = run / "blocks"
    out.mkdir(exist_ok=True)
    for name, n in BLOCKS:
        f, s = read_block(run / f"{name}.dat", n)
        write_table(out / f"{name}.tab", f, s)
    vt = log_value(run / "model_vt.log", "vt_v")
    nphit = log_value(run / "model_vt.log", "nphit_v")
    if not (0.05 < vt < 1.0 and 0.005 < nphit < 0.2):
        fail(f"threshold {vt} V or slope {nphit} V out of any reason")
    vdd, cls = gate_classes(run / "gate_waves.dat", vt)
    lines = [f"vdd_v {vdd:.6f}", f"vt_v {vt:.6f}", f"nphit_v {nphit:.6f}", f"t_lx_ns {t_lx_ns:.6f}"]
    print(f"vt_v = {vt:.4f}")
    print(f"nphit_mv = {nphit * 1e3:.2f}")
    for name in CLASSES:
        for edge in ("rise", "fall"):
            dead, tau, t_vt, gate = cls[(name, edge)]
            lines += [f"{name}_{edge}_dead_ns {dead * 1e9:.6f}", f"{name}_{edge}_tau_ns {tau * 1e9:.6f}"]
            print(f"{name}_{edge}_dead_ns = {dead * 1e9:.4f}")
            print(f"{name}_{edge}_tau_ns = {tau * 1e9:.4f}")
            at = "vt" if edge == "fall" else f"vt + {KAPPA} (vdd - vt)"
            print(f"{name} {edge}: slowest gate {gate}, at {at} {t_vt * 1e9:.4f} ns after its control")
    (out / "gate.tab").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
