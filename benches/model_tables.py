#!/usr/bin/env python3
"""The model benches' tables: ngspice's wrdata files -> the tables model/fd_ttd_rnm.sv reads.

Usage: python3 benches/model_tables.py RUN_DIR                    the scattering tables
       python3 benches/model_tables.py RUN_DIR --paths T_LX_NS    the switching table

Reads, in RUN_DIR, what benches/model_blocks.sh's decks wrote:
  spdt_s0.dat spdt_s1.dat                     3-port S of fd_spdt (c t0 t1), sel = 0, 1
  dpdt_a0b0.dat ... dpdt_a1b1.dat             4-port S of fd_dpdt (a0 a1 b0 b1), la, lb
  section0.dat ... section4.dat               4-port S of fd_sectionI (ra da rb db)
  atten_t0.dat ... atten_t7.dat               2-port S of fd_atten (p q), trim code T = 0 ... 7
and writes RUN_DIR/blocks/NAME.tab, one per block and state:
  line 1:  NPORTS NFREQ
  then a line per frequency: f_hz, then S[i][j] as "re im" for i (out), j (in) = 0..N-1, row by row
Every file must be there, with the same frequency grid (4.95-18.05 GHz, 50 MHz apart) and
every S_i_j column.

With --paths it reads instead paths_spdt.dat and paths_dpdt.dat (model_paths_spdt.sp and
model_paths_dpdt.sp: each switch block in copies driven by 0.2 V EMF cos, sin and no tone at
5 GHz, on a 1 ps grid) and writes RUN_DIR/blocks/switch.tab. Each path's instantaneous transfer
at 5 GHz is
  H(t) = 2 ((y_cos - y_none) + j (y_sin - y_none)) exp(-j w t) / 0.2 V
(the copy without tone removes what the control edges alone put on the port). At each change of
a block's state, with the change's control at mid-swing at t_c, the block's transfers (SPDT:
c -> t0, c -> t1; DPDT: a_i -> b_j, four) are taken as a mix of its old and new states,
  H(t_c + tau) = e(tau) H_old + n(tau) H_new     (least squares over the block's transfers)
with H_old the mean over tau = -0.6 ... -0.1 ns and H_new over tau = 5.0 ... 5.9 ns (the next
change comes at 6 ns). e is the weight of the old state, n that of the new; both are complex,
and their sum need not be 1: while the old devices are off and the new ones not yet on, both
are small. switch.tab holds
  t_lx_ns T_LX_NS                  (LE to the controls' mid-swing in the chain, given by the bench)
  grid TAU0_NS DT_NS NPTS          (tau = -0.3 ... 5.0 ns in 10 ps steps)
then for each change a line "spdt FROM TO" (sel) or "dpdt FROM TO" (2 la + lb), and NPTS lines
"e_re e_im n_re n_im", in the order spdt 0 1, spdt 1 0, dpdt 0 1, 0 2, 0 3, 1 0, 1 2, ..., 3 2.
A change whose old weight has not fallen under 0.02 and new weight come within 0.02 of 1 by
tau = 5 ns, or that starts elsewhere than (1, 0), fails, as does a missing file or column, a
grid that is not 1 ps, or a value that is not finite (exit 1). Prints, for each change, when its
old state's weight |e| last exceeds 0.1 and its new state's |n - 1| last exceeds 0.1.
"""

import sys
from pathlib import Path

import numpy as np

F_START_HZ, F_STEP_HZ, N_POINTS = 4.95e9, 50e6, 263

BLOCKS = ([(f"spdt_s{s}", 3) for s in (0, 1)]
          + [(f"dpdt_a{a}b{b}", 4) for a in (0, 1) for b in (0, 1)]
          + [(f"section{i}", 4) for i in range(5)]
          + [(f"atten_t{t}", 2) for t in range(8)])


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


F_TONE = 5e9
EMF = 0.2                    # the tone's EMF in the paths decks, V
DT = 1e-12                   # their linearize grid
PERIOD = 6e-9                # one change every 6 ns, the first control edge at 2 ns
T_EDGE0 = 2e-9
T_MID = 25e-12               # the control's mid-swing after its edge starts (50 ps edges)
TAU0, DTAU, NTAU = -0.3e-9, 10e-12, 531
OLD_WIN = (-0.6e-9, -0.1e-9)
NEW_WIN = (5.0e-9, 5.9e-9)
DPDT_TOUR = [0, 1, 0, 2, 0, 3, 1, 2, 1, 3, 2, 3, 0]     # 2 la + lb, as benches/model_blocks.sh


def read_waves(path: Path, names: list[str]) -> tuple[np.ndarray, dict]:
    if not path.is_file():
        fail(f"{path} is missing")
    lines = path.read_text().split("\n")
    head = lines[0].split()
    if head != ["time"] + names:
        fail(f"{path}: unexpected header {' '.join(head[:4])} ...")
    try:
        rows = np.array([[float(w) for w in ln.split()] for ln in lines[1:] if ln.strip()])
    except ValueError as err:
        fail(f"{path}: unparsed line ({err})")
    if rows.ndim != 2 or rows.shape[1] != len(head) or not np.all(np.isfinite(rows)):
        fail(f"{path}: {rows.shape} values under {len(head)} names, or one not finite")
    t = rows[:, 0]
    if np.max(np.abs(np.diff(t) - DT)) > 1e-15:
        fail(f"{path}: not on the 1 ps grid")
    return t, {n: rows[:, i + 1] for i, n in enumerate(names)}


def transfer(t: np.ndarray, col: dict, cos: str, sin: str, none: str) -> np.ndarray:
    """H(t) of one path: its output in the cos, sin and tone-free copies."""
    y = (col[cos] - col[none]) + 1j * (col[sin] - col[none])
    return 2 * y * np.exp(-2j * np.pi * F_TONE * t) / EMF


def weights(t: np.ndarray, h: np.ndarray, t_edge: float, label: str) -> np.ndarray:
    """(e, n) on the tau grid for one change: h[k, path], least squares on the block's paths."""
    tc = t_edge + T_MID
    def mean(win):
        m = (t >= tc + win[0] - DT / 2) & (t <= tc + win[1] + DT / 2)
        if not np.any(m):
            fail(f"{label}: the waves do not hold tau {win[0] * 1e9:.1f} ... {win[1] * 1e9:.1f} ns")
        return h[m].mean(axis=0)
    a = np.stack([mean(OLD_WIN), mean(NEW_WIN)], axis=1)          # paths x (old, new)
    idx = np.rint((tc + TAU0 + DTAU * np.arange(NTAU) - t[0]) / DT).astype(int)
    if idx[0] < 0 or idx[-1] >= t.size:
        fail(f"{label}: the waves do not hold tau {TAU0 * 1e9:.1f} ... 5.0 ns")
    w, *_ = np.linalg.lstsq(a, h[idx].T, rcond=None)              # 2 x NTAU
    e, n = w[0], w[1]
    if not (abs(e[0] - 1) < 0.02 and abs(n[0]) < 0.02 and abs(e[-1]) < 0.02 and abs(n[-1] - 1) < 0.02):
        fail(f"{label}: not settled in its 6 ns (e {e[0]:.3f} -> {e[-1]:.3f}, n {n[0]:.3f} -> {n[-1]:.3f})")
    tau = TAU0 + DTAU * np.arange(NTAU)
    t_old = tau[np.flatnonzero(np.abs(e) > 0.1)[-1]] * 1e9
    t_new = tau[np.flatnonzero(np.abs(n - 1) > 0.1)[-1]] * 1e9
    print(f"{label}: old state's weight over 0.1 until {t_old:.3f} ns, new state's off by over 0.1 "
          f"until {t_new:.3f} ns after the control")
    return np.stack([e, n])


def feedthrough(t: np.ndarray, y_none: np.ndarray, t_edge: float, label: str) -> np.ndarray:
    """F(tau) on the tau grid: what the control edge alone puts on the output (the tone-free
    copy), read as the switching bench reads the output, a one-period DFT, here against the
    incident wave (EMF/2) so that it adds to S21, for the period ending at tc + tau; referred to
    the control's mid-swing tc, so that the model turns it to its own edge time:
    F_ref = F e^(j w tc)."""
    tc = t_edge + T_MID
    w = 2 * np.pi * F_TONE
    n = int(round(1 / F_TONE / DT))
    idx = np.rint((tc + TAU0 + DTAU * np.arange(NTAU) - t[0]) / DT).astype(int)
    if idx[0] - n < 0 or idx[-1] >= t.size:
        fail(f"{label}: the waves do not hold the feedthrough's windows")
    ph = np.sin(w * t) + 1j * np.cos(w * t)
    cum = np.concatenate([[0], np.cumsum(y_none * ph)])
    z = cum[idx + 1] - cum[idx + 1 - n]                 # the period ending at each grid point
    d = EMF / 2 * n / 2       # the same DFT of the incident wave, EMF/2 sin(w t): F in S21's units
    return z / d * np.exp(1j * w * tc)


def atten_weights(t: np.ndarray, h: np.ndarray, t_edge: float, label: str) -> np.ndarray:
    """(e, n) on the tau grid for one trim change of the attenuator, whose one path is never cut:
    its transfer goes from H_old to H_new, H = (1 - a) H_old + a H_new with a complex a, so
    e = 1 - a and n = a (one path gives one complex unknown; the steps' |H_new - H_old| is at
    least 6% of |H|, so a is well posed)."""
    tc = t_edge + T_MID
    def mean(win):
        m = (t >= tc + win[0] - DT / 2) & (t <= tc + win[1] + DT / 2)
        if not np.any(m):
            fail(f"{label}: the waves do not hold tau {win[0] * 1e9:.1f} ... {win[1] * 1e9:.1f} ns")
        return h[m].mean()
    h_old, h_new = mean(OLD_WIN), mean(NEW_WIN)
    idx = np.rint((tc + TAU0 + DTAU * np.arange(NTAU) - t[0]) / DT).astype(int)
    if idx[0] < 0 or idx[-1] >= t.size:
        fail(f"{label}: the waves do not hold tau {TAU0 * 1e9:.1f} ... 5.0 ns")
    a = (h[idx] - h_old) / (h_new - h_old)
    e, n = 1 - a, a
    # settled: the transfer within 0.5% (0.04 dB, 0.3 degrees) of its old state at the grid's
    # start and of its new state at its end (a small step makes a itself noisy: a 0.5 dB step
    # is 6% of |H|)
    rel = abs(h_new - h_old) / abs(h_old)
    if not (abs(a[0]) * rel < 0.005 and abs(a[-1] - 1) * rel < 0.005):
        fail(f"{label}: not settled in its 6 ns (a {a[0]:.3f} -> {a[-1]:.3f}, step {rel:.3f} of |H|)")
    tau = TAU0 + DTAU * np.arange(NTAU)
    t_new = tau[np.flatnonzero(np.abs(a - 1) > 0.1)[-1]] * 1e9 if np.any(np.abs(a - 1) > 0.1) else TAU0 * 1e9
    print(f"{label}: new state's weight off by over 0.1 until {t_new:.3f} ns after the control, "
          f"|H_new / H_old| {20 * np.log10(abs(h_new / h_old)):+.3f} dB")
    return np.stack([e, n])


def tour(n: int) -> list[int]:
    """An Eulerian circuit of the n (n - 1) ordered changes among states 0 ... n - 1, as
    benches/model_blocks.sh's tour: i j i for each i < j in turn, then back to 0."""
    out = []
    for i in range(n - 1):
        for j in range(i + 1, n):
            out += [i, j]
    return out + [0]


def switch_table(run: Path, t_lx_ns: float) -> None:
    out = [f"t_lx_ns {t_lx_ns:.6f}", f"grid {TAU0 * 1e9:.3f} {DTAU * 1e9:.3f} {NTAU}"]

    def block(kind: str, f: int, to: int, w: np.ndarray) -> None:
        out.append(f"{kind} {f} {to}")
        if w.shape[0] == 3:       # the attenuator: its feedthrough F as well
            out.extend(f"{e.real:.6e} {e.imag:.6e} {n.real:.6e} {n.imag:.6e} {g.real:.6e} {g.imag:.6e}"
                       for e, n, g in zip(w[0], w[1], w[2]))
        else:
            out.extend(f"{e.real:.6e} {e.imag:.6e} {n.real:.6e} {n.imag:.6e}" for e, n in zip(w[0], w[1]))

    copies = ["cos", "sin", "none"]
    names = [f"v(t{k}{c})" for c in copies for k in (0, 1)]
    t, col = read_waves(run / "paths_spdt.dat", names)
    h = np.stack([transfer(t, col, f"v(t{k}cos)", f"v(t{k}sin)", f"v(t{k}none)") for k in (0, 1)], axis=1)
    spdt = {(0, 1): weights(t, h, T_EDGE0, "spdt sel 0 -> 1"),
            (1, 0): weights(t, h, T_EDGE0 + PERIOD, "spdt sel 1 -> 0")}
    for f, to in ((0, 1), (1, 0)):
        block("spdt", f, to, spdt[(f, to)])

    copies = ["a0cos", "a0sin", "a1cos", "a1sin", "none"]
    names = [f"v(b{k}{c})" for c in copies for k in (0, 1)]
    t, col = read_waves(run / "paths_dpdt.dat", names)
    h = np.stack([transfer(t, col, f"v(b{j}a{i}cos)", f"v(b{j}a{i}sin)", f"v(b{j}none)")
                  for i in (0, 1) for j in (0, 1)], axis=1)
    dpdt = {}
    for k in range(12):
        f, to = DPDT_TOUR[k], DPDT_TOUR[k + 1]
        dpdt[(f, to)] = weights(t, h, T_EDGE0 + PERIOD * k, f"dpdt (la, lb) {f >> 1}{f & 1} -> {to >> 1}{to & 1}")
    if len(dpdt) != 12:
        fail("the DPDT's tour does not hold its 12 changes")
    for f in range(4):
        for to in range(4):
            if to != f:
                block("dpdt", f, to, dpdt[(f, to)])
    t, col = read_waves(run / "paths_atten.dat", ["v(qcos)", "v(qsin)", "v(qnone)"])
    h = transfer(t, col, "v(qcos)", "v(qsin)", "v(qnone)")
    trims = tour(8)
    atten = {}
    for k in range(len(trims) - 1):
        f, to = trims[k], trims[k + 1]
        te = T_EDGE0 + PERIOD * k
        g = feedthrough(t, col["v(qnone)"], te, f"atten trim {f} -> {to}")
        if abs(g[-1]) > 0.005:
            fail(f"atten trim {f} -> {to}: its feedthrough has not died by tau = 5 ns ({abs(g[-1]):.4f})")
        atten[(f, to)] = np.vstack([atten_weights(t, h, te, f"atten trim {f} -> {to}"), g])
    if len(atten) != 56:
        fail("the attenuator's tour does not hold its 56 changes")
    for f in range(8):
        for to in range(8):
            if to != f:
                block("atten", f, to, atten[(f, to)])
    (run / "blocks").mkdir(exist_ok=True)
    (run / "blocks" / "switch.tab").write_text("\n".join(out) + "\n")


def main() -> None:
    if len(sys.argv) == 4 and sys.argv[2] == "--paths":
        switch_table(Path(sys.argv[1]), float(sys.argv[3]))
        return
    if len(sys.argv) != 2:
        fail("usage: model_tables.py RUN_DIR [--paths T_LX_NS]")
    run = Path(sys.argv[1])
    out = run / "blocks"
    out.mkdir(exist_ok=True)
    for name, n in BLOCKS:
        f, s = read_block(run / f"{name}.dat", n)
        write_table(out / f"{name}.tab", f, s)


if __name__ == "__main__":
    main()
