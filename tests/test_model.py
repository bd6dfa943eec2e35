"""Tests of the real-number model, model/fd_ttd_rnm.sv, on ideal blocks (DR8, R5-3).

The model is fed tables of ideal blocks (switches that are lossless through-connections on
their on paths, sections that are ideal matched lines, an attenuator that is an ideal matched
line with 0.5 dB a trim code, by default of no length and no loss at trim 0) and run in Icarus
Verilog with its bench tb/fd_ttd_rnm_tb.sv, as benches/model.sh and benches/switching.sh run it:
- every section's two lanes an ideal 5 ps line: a 25 ps line in every code, and the model gives
  25 ps (group delay, so a phase taken modulo 2 pi or phase over omega would show);
- delay lanes of 5 ps + 2^i x 3.125 ps: code c gives 25 + 3.125 c ps;
- off the tables' grid (the blocks interpolated midway between table points) it gives the
  same group delays;
- the attenuator is cascaded at the held trim code after the output SPDT: with an attenuator of
  2 ps + 0.25 ps a trim code, code c at trim 0 gives 27 + 3.125 c ps, and each trimmed state
  the bench loads gives its own delay, |S21| = -0.5 T dB and the phase of its whole length;
- its settling time (R5-3), with switch.tab's weights given: with no phase step between codes
  and each block's old and new weights trading places at one instant, S21 never moves, so every
  change settles at 0 and all 992 tie; with binary lanes and weights that step (the DPDT's
  crossings later than its shunt-only changes and the SPDTs) or that leave a dark gap, each
  change's time and the ranking of the 992 (the worst change, its time and how many tie with
  it) are those of this file's own reading of the header's equations (settle below): each
  block's weights seen at RFB after the ideal chain's delay from the block (the attenuator's
  at trim 0 in it: with one of 4 ps, every block's delay to RFB grows by 4 ps, the SPDT out's
  is 4 ps), S21 the multilinear mix, read as the switching bench reads it (the period's mean
  less its image at 2w) on the 10 ps grid, the last 3-degree crossing;
- a table missing, short or out of order stops it; without switch.tab the switching part stops.
"""

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
F = 4.95e9 + 50e6 * np.arange(263)

def line(delay_s: float) -> np.ndarray:
    return np.exp(-2j * np.pi * F * delay_s)


def write_table(path: Path, s: np.ndarray) -> None:
    n = s.shape[1]
    rows = [f"{n} {F.size}"]
    for k in range(F.size):
        rows.append(f"{F[k]:.6e} " + " ".join(f"{z.real:.12e} {z.imag:.12e}" for z in s[k].reshape(-1)))
    path.write_text("\n".join(rows) + "\n")


TAU0, DTAU, NTAU = -0.3, 0.01, 150   # switch.tab's grid (ns): the bench's tau0 and step, a shorter span (1.19 ns)
T_LX = 1.075
DPDT_CHANGES = [(f, t) for f in range(4) for t in range(4) if t != f]
ATTEN_CHANGES = [(f, t) for f in range(8) for t in range(8) if t != f]


def steps(tau_e: float, tau_n: float) -> np.ndarray:
    """Weights that step: the old state's 1 -> 0 at tau_e, the new state's 0 -> 1 at tau_n."""
    tau = TAU0 + DTAU * np.arange(NTAU)
    return np.stack([np.where(tau < tau_e - 1e-9, 1.0, 0.0), np.where(tau < tau_n - 1e-9, 0.0, 1.0)]).astype(complex)


def switch_tab(path: Path, weights: dict) -> None:
    """switch.tab: weights[(kind, from, to)] = 2 x NTAU complex (e, n)."""
    out = [f"t_lx_ns {T_LX}", f"grid {TAU0} {DTAU} {NTAU}"]
    order = ([("spdt", 0, 1), ("spdt", 1, 0)] + [("dpdt", f, t) for f, t in DPDT_CHANGES]
             + [("atten", f, t) for f, t in ATTEN_CHANGES])
    for key in order:
        out.append(" ".join(str(k) for k in key))
        e, n = weights[key][:2]
        if key[0] == "atten":     # with its feedthrough F, none unless given
            g = weights[key][2] if len(weights[key]) > 2 else np.zeros(NTAU, complex)
            out.extend(f"{a.real:.9e} {a.imag:.9e} {b.real:.9e} {b.imag:.9e} {c.real:.9e} {c.imag:.9e}"
                       for a, b, c in zip(e, n, g))
        else:
            out.extend(f"{a.real:.9e} {a.imag:.9e} {b.real:.9e} {b.imag:.9e}" for a, b in zip(e, n))
    path.write_text("\n".join(out) + "\n")


def uniform(tau_e: float, tau_n: float, dpdt_x: tuple[float, float] | None = None,
            atten: tuple[float, float] = (0.5, 0.5)) -> dict:
    """Every change steps at (tau_e, tau_n); the DPDT's changes that toggle x at dpdt_x; the
    attenuator's trim changes at atten."""
    w = {("spdt", 0, 1): steps(tau_e, tau_n), ("spdt", 1, 0): steps(tau_e, tau_n)}
    for f, t in ATTEN_CHANGES:
        w[("atten", f, t)] = steps(*atten)
    for f, t in DPDT_CHANGES:
        x_moves = ((f >> 1) ^ (f & 1)) != ((t >> 1) ^ (t & 1))
        w[("dpdt", f, t)] = steps(*(dpdt_x if (x_moves and dpdt_x) else (tau_e, tau_n)))
    return w


def ideal_blocks(folder: Path, ref_ps, del_ps, weights: dict | None = None,
                 att_ps=(0.0, 0.0)) -> Path:
    """Ideal tables; the attenuator at trim T a matched line of att_ps[0] + T att_ps[1] ps with
    a loss of 0.5 T dB."""
    folder.mkdir(parents=True, exist_ok=True)
    for sel in (0, 1):                     # SPDT c t0 t1: c joined to t_sel
        s = np.zeros((F.size, 3, 3), complex)
        s[:, 0, 1 + sel] = s[:, 1 + sel, 0] = 1.0
        write_table(folder / f"spdt_s{sel}.tab", s)
    for la in (0, 1):                      # DPDT a0 a1 b0 b1: straight or crossed, x = la ^ lb
        for lb in (0, 1):
            s = np.zeros((F.size, 4, 4), complex)
            x = la ^ lb
            for a in (0, 1):
                b = a ^ x
                s[:, a, 2 + b] = s[:, 2 + b, a] = 1.0
            write_table(folder / f"dpdt_a{la}b{lb}.tab", s)
    for i in range(5):                     # section ra da rb db: two matched lines
        s = np.zeros((F.size, 4, 4), complex)
        s[:, 0, 2] = s[:, 2, 0] = line(ref_ps[i] * 1e-12)
        s[:, 1, 3] = s[:, 3, 1] = line(del_ps[i] * 1e-12)
        write_table(folder / f"section{i}.tab", s)
    for t in range(8):                     # attenuator p q: a matched line, 0.5 dB a trim code
        s = np.zeros((F.size, 2, 2), complex)
        s[:, 0, 1] = s[:, 1, 0] = 10 ** (-0.5 * t / 20) * line((att_ps[0] + t * att_ps[1]) * 1e-12)
        write_table(folder / f"atten_t{t}.tab", s)
    switch_tab(folder / "switch.tab", weights or uniform(0.5, 0.5))
    return folder


@pytest.fixture(scope="module")
def model_vvp(tmp_path_factory) -> Path:
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not on PATH")
    out = tmp_path_factory.mktemp("model") / "fd_ttd_rnm_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(out), str(ROOT / "rtl/fd_ctrl.sv"),
                    str(ROOT / "model/fd_ttd_rnm.sv"), str(ROOT / "tb/fd_ttd_rnm_tb.sv")],
                   check=True, capture_output=True, text=True)
    return out


def run_model(vvp: Path, blocks: Path, only: str = "", extra: tuple = ()) -> tuple[subprocess.CompletedProcess, dict[str, float]]:
    res = subprocess.run(["vvp", "-n", str(vvp), f"+blocks={blocks}", f"+out={blocks}/states.txt",
                          f"+offgrid={blocks}/offgrid.txt"] + ([f"+only={only}"] if only else []) + list(extra),
                         capture_output=True, text=True, cwd=blocks.parent, timeout=None)
    figs = {m[0]: float(m[1]) for m in re.findall(r"^(model_[\w ]+?) = ([-+0-9.eE]+)$", res.stdout, re.M)}
    return res, figs


def test_ideal_25ps_line_gives_25ps_in_every_code(model_vvp, tmp_path):
    res, figs = run_model(model_vvp, ideal_blocks(tmp_path / "blocks", [5.0] * 5, [5.0] * 5))
    assert res.returncode == 0 and "model_done" in res.stdout, res.stdout + res.stderr
    for c in range(32):
        assert figs[f"model_gd_ps {c}"] == pytest.approx(25.0, abs=1e-3)
    table = np.loadtxt(tmp_path / "blocks/states.txt")
    assert table.shape == (32 * 131, 7)
    assert np.allclose(table[:, 2], 25.0, atol=1e-3)          # every frequency, every code
    assert np.allclose(table[:, 3], 0.0, atol=1e-6)           # lossless
    off = np.loadtxt(tmp_path / "blocks/offgrid.txt")
    assert off.shape == (32 * 259, 3)
    assert np.allclose(off[:, 1], np.tile(5.075 + 0.05 * np.arange(259), 32), atol=1e-6)
    assert np.allclose(off[:, 2], 25.0, atol=1e-3)            # off the grid too
    # every code has the same S21 and each block's weights trade places at one instant, yet
    # the blocks' changes reach RFB at their own delays (0 to 25 ps): for a few ps a change can
    # pass through a mix of blocks that leads no path to RFB, and the period's S21 and its image
    # then turn the phase; the worst change and its ties are this file's reading of the header
    assert_ranking(res.stdout, figs, uniform(0.5, 0.5), [5.0] * 5, [5.0] * 5)


SWITCHING_CHANGES = [(0, 21), (21, 0), (0, 1), (1, 0), (0, 31), (31, 10), (10, 31), (31, 0), (15, 16), (16, 15)]
BINARY = ([5.0] * 5, [5.0 + 3.125 * 2 ** i for i in range(5)])


def states(c: int) -> list[int]:
    """The six switch blocks' states in code c: sel of SPDT in, 2 la + lb of DPDT 0..3, sel out."""
    d = [(c >> i) & 1 for i in range(5)]
    return [d[0]] + [2 * d[i] + d[i + 1] for i in range(4)] + [d[4]]


def chain(st: list[int], ref_ps, del_ps, att_ps: float = 0.0, att: tuple = (0.0, 0.0)) -> tuple[complex, list[float]]:
    """The ideal chain with its six switch blocks in states st[0:6] and the attenuator after the
    SPDT out: at trim 0 a line of att_ps, or, where st has a seventh entry T, a line of
    att[0] + T att[1] ps with 0.5 T dB of loss (ideal_blocks' attenuator): S21 at 5 GHz (0 if no
    path reaches RFB) and, for each switch block, the delay (ns) from its output to RFB along the
    path, at trim 0 (the model takes the delays at trim 0), and 0 for the attenuator."""
    lane, delays = st[0], []
    for i in range(5):
        delays.append(del_ps[i] if lane else ref_ps[i])
        if i < 4:
            lane ^= (st[i + 1] >> 1) ^ (st[i + 1] & 1)        # the ideal DPDT crosses when x = la ^ lb
    if lane != st[5]:
        return 0j, []
    if len(st) > 6:
        t = st[6]
        att_ps, gain = att[0], 10 ** (-0.5 * t / 20)
        s_att = gain * np.exp(-2j * np.pi * 5e9 * (att[0] + t * att[1]) * 1e-12)
    else:
        s_att = np.exp(-2j * np.pi * 5e9 * att_ps * 1e-12)
    total = sum(delays) + att_ps
    down = [total - sum(delays[:b]) for b in range(5)] + [att_ps, 0.0]
    return np.exp(-2j * np.pi * 5e9 * sum(delays) * 1e-12) * s_att, [d * 1e-3 for d in down]


def settle(a: int, b: int, weights: dict, ref_ps, del_ps, att_ps: float = 0.0,
           ta: int | None = None, tb: int | None = None, att: tuple = (0.0, 0.0)) -> float:
    """The header's settling time of change a -> b (at trims ta -> tb where given: the
    attenuator a seventh block) on ideal blocks, computed here."""
    sa, sb = states(a), states(b)
    if ta is not None:
        sa, sb = sa + [ta], sb + [tb]
    cargs = (ref_ps, del_ps, att_ps, att)
    moving = [k for k in range(len(sa)) if sa[k] != sb[k]]
    if not moving:
        return 0.0
    s_new, down_new = chain(sb, *cargs)
    _, down_old = chain(sa, *cargs)
    kind = lambda k: "spdt" if k in (0, 5) else ("atten" if k == 6 else "dpdt")
    nwin, dmax = 20, max(max(down_old[k], down_new[k]) for k in moving)
    ntot = NTAU + nwin + int(dmax / DTAU + 1e-9) + 1
    k = np.arange(1, ntot + 1)                              # grid steps; t = T_LX + TAU0 + (k - 1) DTAU

    def at(tab: np.ndarray, delay: float, final: complex) -> np.ndarray:
        x = (k - 1) - delay / DTAU                          # the table's index at each step
        v = np.interp(x, np.arange(NTAU), tab.real) + 1j * np.interp(x, np.arange(NTAU), tab.imag)
        return np.where(x >= NTAU - 1, final, v)

    we = [at(weights[(kind(m), sa[m], sb[m])][0], down_old[m], 0j) for m in moving]
    wn = [at(weights[(kind(m), sa[m], sb[m])][1], down_new[m], 1 + 0j) for m in moving]
    s21 = np.zeros(k.size, complex)
    for bits in range(1 << len(moving)):                    # bit j: block moving[j] in its old state
        st, f = list(sb), np.ones(k.size, complex)
        for j, m in enumerate(moving):
            if bits >> j & 1:
                st[m], f = sa[m], f * we[j]
            else:
                f = f * wn[j]
        s21 += f * chain(st, *cargs)[0]
    s_old = chain(sa, *cargs)[0]
    s_all = np.concatenate([np.full(nwin, s_old), s21])    # steps 1 - nwin ... ntot
    rot = np.exp(-4j * np.pi * 5.0 * (4.0 + T_LX + TAU0 + DTAU * np.arange(10)))
    img = np.conj(s_all) * rot[(np.arange(1 - nwin, ntot + 1) - 1) % 10]
    c = np.concatenate([[0], np.cumsum(s_all - img)])
    z = c[nwin:] - c[:-nwin]                                # the period ending at steps 0 ... ntot
    if 6 in moving and len(weights[("atten", sa[6], sb[6])]) > 2:
        # the attenuator's feedthrough F (referred to its control's mid-swing), turned to this
        # edge and added to the period's DFT
        f = weights[("atten", sa[6], sb[6])][2] * np.exp(-2j * np.pi * 5.0 * (4.0 + T_LX))
        kk = np.arange(1, min(NTAU, z.size - 1) + 1)
        z[kk] += nwin * f[kk - 1]
    zr = (z * np.conj(s_new)).real
    dev = np.where(zr > 0, np.abs(np.degrees(np.angle(z * np.conj(s_new)))) - 3.0, 177.0)
    off = np.flatnonzero(dev > 0)
    if off.size == 0:
        return 0.0
    kl = off[-1]
    t_last = T_LX + TAU0 + (kl - 1) * DTAU
    dev_next = dev[kl + 1] if kl + 1 < dev.size else 0.0
    return t_last + DTAU * dev[kl] / (dev[kl] - dev_next)


def test_binary_lanes_give_code_steps(model_vvp, tmp_path):
    # the 32 states alone (+only=states, as bench model runs them): no switching figure
    res, figs = run_model(model_vvp, ideal_blocks(tmp_path / "blocks", *BINARY), only="states")
    assert res.returncode == 0 and "model_done" in res.stdout, res.stdout + res.stderr
    for c in range(32):
        assert figs[f"model_gd_ps {c}"] == pytest.approx(25.0 + 3.125 * c, abs=1e-3)
    off = np.loadtxt(tmp_path / "blocks/offgrid.txt")
    assert np.allclose(off[:, 2], 25.0 + 3.125 * off[:, 0], atol=1e-3)
    assert "model_changes" not in figs and "model rank" not in res.stdout


# the trimmed states that the bench loads (tb/fd_ttd_rnm_tb.sv, benches/model_trim.sh's trim_pairs)
TRIM_PAIRS = [(0, 1), (31, 2), (21, 3), (10, 4), (15, 5), (16, 6), (0, 7), (31, 7)]


def test_attenuator_is_cascaded_at_the_held_trim(model_vvp, tmp_path):
    # binary lanes and an attenuator of 2 ps + 0.25 ps a trim code, 0.5 dB a trim code: the
    # 32 codes at trim 0 (the states table and off the grid) carry its 2 ps, and each trimmed
    # state gives its own delay, loss and phase at 10 GHz
    att = (2.0, 0.25)
    res, figs = run_model(model_vvp, ideal_blocks(tmp_path / "blocks", *BINARY, att_ps=att), only="states")
    assert res.returncode == 0 and "model_done" in res.stdout, res.stdout + res.stderr
    for c in range(32):
        assert figs[f"model_gd_ps {c}"] == pytest.approx(27.0 + 3.125 * c, abs=1e-3)
    table = np.loadtxt(tmp_path / "blocks/states.txt")
    assert np.allclose(table[:, 2], 27.0 + 3.125 * table[:, 0], atol=1e-3)
    assert np.allclose(table[:, 3], 0.0, atol=1e-6)          # no loss at trim 0
    off = np.loadtxt(tmp_path / "blocks/offgrid.txt")
    assert np.allclose(off[:, 2], 27.0 + 3.125 * off[:, 0], atol=1e-3)
    pairs = [(int(c), int(t)) for c, t in re.findall(r"^model_trim_gd_ps (\d+) (\d+) = ", res.stdout, re.M)]
    assert pairs == TRIM_PAIRS
    for c, t in TRIM_PAIRS:
        total_ps = 25.0 + 3.125 * c + att[0] + att[1] * t
        assert figs[f"model_trim_gd_ps {c} {t}"] == pytest.approx(total_ps, abs=1e-3), (c, t)
        assert figs[f"model_trim_s21_db {c} {t}"] == pytest.approx(-0.5 * t, abs=1e-5), (c, t)
        want_deg = (-360.0 * 10e9 * total_ps * 1e-12 + 180.0) % 360.0 - 180.0
        got = figs[f"model_trim_s21_deg {c} {t}"]
        assert (got - want_deg + 180.0) % 360.0 - 180.0 == pytest.approx(0.0, abs=1e-3), (c, t)


def rank(weights: dict, ref_ps, del_ps) -> list[tuple[float, int, int]]:
    return sorted(((settle(a, b, weights, ref_ps, del_ps), a, b) for a in range(32) for b in range(32)
                   if a != b), key=lambda r: (-r[0], r[1], r[2]))


def assert_ranking(stdout: str, figs: dict, weights: dict, ref_ps, del_ps, att_ps: float = 0.0) -> None:
    """The model's worst change, its ties and its ten slowest, against this file's ranking."""
    times = {(a, b): settle(a, b, weights, ref_ps, del_ps, att_ps) for a in range(32) for b in range(32) if a != b}
    worst = max(times.values())
    assert figs["model_worst_settle_ns"] == pytest.approx(worst, abs=1e-3)
    assert times[(int(figs["model_worst_from"]), int(figs["model_worst_to"]))] == pytest.approx(worst, abs=1e-6)
    assert figs["model_worst_ties"] == sum(1 for t in times.values() if t > worst - 1e-6)
    lines = re.findall(r"^model rank (\d+), trim 0: (\d+)/0 to (\d+)/0, ([-+0-9.eE]+) ns", stdout, re.M)
    assert [int(r) for r, _, _, _ in lines] == list(range(1, 11))
    top = sorted(times.values(), reverse=True)[:10]
    for (_, a, b, t), want in zip(lines, top):
        assert float(t) == pytest.approx(want, abs=1e-3)               # the ten slowest times
        assert times[(int(a), int(b))] == pytest.approx(float(t), abs=1e-3)   # and their changes


@pytest.mark.parametrize("case", ["crossings_late", "dark_gap"])
def test_switching_ranks_the_992_changes_by_the_3_degree_test(model_vvp, tmp_path, case):
    # crossings_late: every change trades its weights at 0.4 ns, but a DPDT whose x toggles at
    # 0.9 ns, so a change that toggles a crossing waits for it; dark_gap: the old state's weight
    # falls at 0.3 ns and the new one's rises at 0.6 ns (the DPDT's crossings 0.5 and 1.0 ns),
    # S21 is 0 in between, and the attenuator is a line of 4 ps at trim 0 (1 ps more a trim
    # code, which the changes, all at trim 0, must not see)
    weights = uniform(0.4, 0.4, (0.9, 0.9)) if case == "crossings_late" else uniform(0.3, 0.6, (0.5, 1.0))
    att = (4.0, 1.0) if case == "dark_gap" else (0.0, 0.0)
    blocks = ideal_blocks(tmp_path / "blocks", *BINARY, weights=weights, att_ps=att)
    (tmp_path / "list.txt").write_text("".join(f"{a} 0 {b} 0\n" for a, b in SWITCHING_CHANGES))
    res, figs = run_model(model_vvp, blocks, only="changes", extra=(f"+list={tmp_path / 'list.txt'}",))
    assert res.returncode == 0 and "model_done" in res.stdout, res.stdout + res.stderr
    assert figs["model_changes"] == 992 and figs["model_modes"] == 1 and figs["model_worst_mode"] == 0
    assert figs["model_listed"] == len(SWITCHING_CHANGES)
    for a, b in SWITCHING_CHANGES:
        assert figs[f"model_settle_{a}_0_{b}_0_ns"] == pytest.approx(settle(a, b, weights, *BINARY, att[0]), abs=1e-3), (a, b)
    assert_ranking(res.stdout, figs, weights, *BINARY, att[0])


def test_calibrated_mode_and_trim_only_changes(model_vvp, tmp_path):
    # the attenuator a line of 4 ps + 1 ps a trim code, 0.5 dB a trim code, its trim changes
    # trading weights at 0.7 ns: with a trim table, the model ranks both modes (1,984 changes),
    # and a listed change that moves the attenuator, alone or with the delay blocks, has the
    # settling time of the header's mix with the attenuator as a seventh block at RFB
    weights = uniform(0.3, 0.6, (0.5, 1.0), atten=(0.7, 0.7))
    # the attenuator's trim changes carry a feedthrough: 0.2 of S21's unit, turning over 0.2 ns
    # after the control (enough for more than 3 degrees on a state of |S21| 0.6 and under)
    tau = TAU0 + DTAU * np.arange(NTAU)
    g = np.where((tau > 0.05) & (tau < 0.25), 0.2 * np.exp(2j * np.pi * tau / 0.2), 0)
    for key in list(weights):
        if key[0] == "atten":
            weights[key] = np.vstack([weights[key], g])
    att = (4.0, 1.0)
    blocks = ideal_blocks(tmp_path / "blocks", *BINARY, weights=weights, att_ps=att)
    tab = {c: 7 - c // 5 if c < 35 else 0 for c in range(32)}
    (tmp_path / "trims.txt").write_text("# code trim\n" + "".join(f"{c} {tab[c]}\n" for c in range(32)))
    listed = [(0, tab[0], 21, tab[21]), (15, 3, 15, 4), (15, 0, 15, 7), (10, 4, 31, 0), (31, 0, 10, 0)]
    (tmp_path / "list.txt").write_text("".join(" ".join(map(str, x)) + "\n" for x in listed))
    res, figs = run_model(model_vvp, blocks, only="changes",
                          extra=(f"+trims={tmp_path / 'trims.txt'}", f"+list={tmp_path / 'list.txt'}"))
    assert res.returncode == 0 and "model_done" in res.stdout, res.stdout + res.stderr
    assert figs["model_changes"] == 1984 and figs["model_modes"] == 2
    for a, ta, b, tb in listed:
        want = settle(a, b, weights, *BINARY, att[0], ta, tb, att)
        assert figs[f"model_settle_{a}_{ta}_{b}_{tb}_ns"] == pytest.approx(want, abs=1e-3), (a, ta, b, tb)
    # the worst of either mode is the largest of the 1,984 times of this file's reading
    times = {}
    for md in (0, 1):
        for a in range(32):
            for b in range(32):
                if a != b:
                    ta, tb = (tab[a], tab[b]) if md else (0, 0)
                    times[(md, a, b)] = settle(a, b, weights, *BINARY, att[0], ta, tb, att)
    worst = max(times.values())
    assert figs["model_worst_settle_ns"] == pytest.approx(worst, abs=1e-3)
    md, a, b = int(figs["model_worst_mode"]), int(figs["model_worst_from"]), int(figs["model_worst_to"])
    assert times[(md, a, b)] == pytest.approx(worst, abs=1e-6)
    assert (figs["model_worst_from_trim"], figs["model_worst_to_trim"]) == ((tab[a], tab[b]) if md else (0, 0))


def test_missing_short_or_disordered_table_stops_the_model(model_vvp, tmp_path):
    blocks = ideal_blocks(tmp_path / "a", [5.0] * 5, [5.0] * 5)
    (blocks / "section3.tab").unlink()
    res, _ = run_model(model_vvp, blocks)
    assert res.returncode != 0 or "model_done" not in res.stdout
    assert "section3.tab" in res.stdout + res.stderr

    blocks = ideal_blocks(tmp_path / "b", [5.0] * 5, [5.0] * 5)
    text = (blocks / "dpdt_a1b0.tab").read_text().split("\n")
    (blocks / "dpdt_a1b0.tab").write_text("\n".join(text[:100]) + "\n")
    res, _ = run_model(model_vvp, blocks)
    assert res.returncode != 0 or "model_done" not in res.stdout
    assert "dpdt_a1b0.tab" in res.stdout + res.stderr

    blocks = ideal_blocks(tmp_path / "c", [5.0] * 5, [5.0] * 5)
    text = (blocks / "switch.tab").read_text().split("\n")
    i, j = text.index("spdt 0 1"), text.index("spdt 1 0")
    text[i], text[j] = text[j], text[i]                     # two changes swapped
    (blocks / "switch.tab").write_text("\n".join(text))
    res, _ = run_model(model_vvp, blocks)
    assert res.returncode != 0 or "model_done" not in res.stdout
    assert "switch.tab" in res.stdout + res.stderr

    blocks = ideal_blocks(tmp_path / "e", [5.0] * 5, [5.0] * 5)
    (blocks / "atten_t5.tab").unlink()                      # one trim code's attenuator
    res, _ = run_model(model_vvp, blocks)
    assert res.returncode != 0 or "model_done" not in res.stdout
    assert "atten_t5.tab" in res.stdout + res.stderr

    blocks = ideal_blocks(tmp_path / "d", [5.0] * 5, [5.0] * 5)
    (blocks / "switch.tab").unlink()                        # the 32 states run; the changes stop
    res, _ = run_model(model_vvp, blocks)
    assert res.returncode != 0 or "model_done" not in res.stdout
    assert "no settling time" in res.stdout + res.stderr
