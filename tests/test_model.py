"""Tests of the real-number model, model/fd_ttd_rnm.sv, on ideal blocks (DR8).

The model is fed tables of ideal blocks (switches that are lossless through-connections on
their on paths, sections that are ideal matched lines) and run in Icarus Verilog with its
bench tb/fd_ttd_rnm_tb.sv, as benches/model.sh runs it:
- every section's two lanes an ideal 5 ps line: a 25 ps line in every code, and the model gives
  25 ps (group delay, so a phase taken modulo 2 pi or phase over omega would show);
- delay lanes of 5 ps + 2^i x 3.125 ps: code c gives 25 + 3.125 c ps;
- off the tables' grid (the blocks interpolated midway between table points) it gives the
  same group delays;
- its settling time (R4-2) on ideal switches whose gate classes have known dead times and time
  constants: with a vanishing subthreshold slope every moving block leaves its old state at its
  class's t_off = t_lx + d_fall + tau_fall ln(vdd / V_T) as a step, so S21 read over one 200 ps
  period is (1 - w) S21_old + w S21_new, w the share of the period after the step, and the phase
  is within 3 degrees once w >= w3 = (sin D - tan 3 cos D) / (sin D - tan 3 cos D + tan 3) for a
  step D of equal magnitudes: t = t_off + w3 200 ps; the slowest class of the moving blocks sets
  t_off; and when the new devices conduct later (t_on) than that, t_on sets it;
- a table missing, short or out of order stops it.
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


CLASSES = ("spdt", "straight", "crossed", "shunt")
GATE = dict(vdd_v=1.2, vt_v=0.6, nphit_v=1e-7, t_lx_ns=1.0)
EDGES = {"rise": (-0.5, 1.0), "fall": (0.5, 1.0)}       # (dead time, time constant), ns


def gate_tab(path: Path, gate: dict = GATE, edges: dict | None = None) -> None:
    """gate.tab in the model's order; edges[(class, edge)] overrides EDGES for one class."""
    lines = [f"{k} {gate[k]}" for k in ("vdd_v", "vt_v", "nphit_v", "t_lx_ns")]
    for c in CLASSES:
        for e in ("rise", "fall"):
            d, tau = (edges or {}).get((c, e), EDGES[e])
            lines += [f"{c}_{e}_dead_ns {d}", f"{c}_{e}_tau_ns {tau}"]
    path.write_text("\n".join(lines) + "\n")


def t_off(dead: float, tau: float, gate: dict = GATE) -> float:
    return gate["t_lx_ns"] + dead + tau * math.log(gate["vdd_v"] / gate["vt_v"])


def t_on(dead: float, tau: float, gate: dict = GATE) -> float:
    # the new devices are on at half their overdrive: v = V_T + (vdd - V_T) / 2
    return gate["t_lx_ns"] + dead + tau * math.log(gate["vdd_v"] / (0.5 * (gate["vdd_v"] - gate["vt_v"])))


def w3(step_rad: float) -> float:
    """Share of the 200 ps period after the step at which the mean is within 3 degrees."""
    d, t3 = abs(step_rad), math.tan(math.radians(3))
    if d <= math.radians(3):
        return 0.0
    num = math.sin(d) - t3 * math.cos(d)
    return num / (num + t3)


def ideal_blocks(folder: Path, ref_ps, del_ps, edges: dict | None = None) -> Path:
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
    gate_tab(folder / "gate.tab", edges=edges)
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


def run_model(vvp: Path, blocks: Path) -> tuple[subprocess.CompletedProcess, dict[str, float]]:
    res = subprocess.run(["vvp", "-n", str(vvp), f"+blocks={blocks}", f"+out={blocks}/states.txt",
                          f"+offgrid={blocks}/offgrid.txt"],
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
    # no phase step at all: a change has settled once the new devices conduct
    assert figs["model_worst_settle_ns"] == pytest.approx(t_on(*EDGES["rise"]), abs=1e-4)


SWITCHING_CHANGES = [(0, 21), (21, 0), (0, 1), (1, 0), (0, 31), (31, 10), (10, 31), (31, 0), (15, 16), (16, 15)]
BINARY = ([5.0] * 5, [5.0 + 3.125 * 2 ** i for i in range(5)])


def step_rad(a: int, b: int) -> float:
    """The ideal lanes' phase step at 5 GHz from code a to code b, wrapped to (-pi, pi]."""
    d = -2 * math.pi * 5e9 * 3.125e-12 * (b - a)
    return math.atan2(math.sin(d), math.cos(d))


def test_binary_lanes_give_code_steps_and_settling(model_vvp, tmp_path):
    res, figs = run_model(model_vvp, ideal_blocks(tmp_path / "blocks", *BINARY))
    assert res.returncode == 0 and "model_done" in res.stdout, res.stdout + res.stderr
    for c in range(32):
        assert figs[f"model_gd_ps {c}"] == pytest.approx(25.0 + 3.125 * c, abs=1e-3)
    off = np.loadtxt(tmp_path / "blocks/offgrid.txt")
    assert np.allclose(off[:, 2], 25.0 + 3.125 * off[:, 0], atol=1e-3)

    # every class alike: each change leaves its old state at one t_off; 10 ps grid
    t0 = t_off(*EDGES["fall"])
    for a, b in SWITCHING_CHANGES:
        want = t0 + 0.2 * w3(step_rad(a, b))
        assert figs[f"model_settle_{a}_{b}_ns"] == pytest.approx(want, abs=0.011), (a, b)
    assert figs["model_changes"] == 992
    # worst: the step whose mean over the period comes within 3 degrees last, sin D - tan 3 cos D
    # largest, D = 93 degrees: 16 or 17 codes apart (90.0 or 95.6 degrees, 10 ps apart on the grid)
    worst = max((w3(step_rad(a, b)), a, b) for a in range(32) for b in range(32) if a != b)
    assert figs["model_worst_settle_ns"] == pytest.approx(t0 + 0.2 * worst[0], abs=0.011)
    assert abs(figs["model_worst_to"] - figs["model_worst_from"]) in (16, 17)
    assert abs(abs(figs["model_worst_step_deg"]) - 93.0) <= 3.0 + 1e-3
    assert figs["model_t_off_crossed_ns"] == pytest.approx(t0, abs=1e-4)


def ideal_path(sel_in: int, xs: list[int], sel_out: int) -> int | None:
    """The code whose lanes an ideal chain's signal follows, or None if no path reaches RFB:
    SPDT in puts it on lane sel_in, each DPDT i crosses it when x_i = 1, SPDT out takes lane sel_out."""
    lane, code = sel_in, sel_in
    for i, x in enumerate(xs):
        lane ^= x
        code |= lane << (i + 1)
    return code if lane == sel_out else None


def test_slowest_class_of_the_moving_blocks_sets_the_settling(model_vvp, tmp_path):
    # crossed gates 0.3 ns later: a change that toggles a crossing waits for them; one that swaps
    # lanes but keeps the crossings (0 <-> 31, 15 <-> 16) does not. In between, the DPDTs whose X
    # moves are still in their old state and the rest in their new one: the ideal chain then
    # follows another code's lanes, or passes nothing (S21 = 0, never settled); from that state
    # the step to the new one sets the share w3 of the period.
    edges = {("crossed", "fall"): (0.8, 1.0)}
    res, figs = run_model(model_vvp, ideal_blocks(tmp_path / "blocks", *BINARY, edges=edges))
    assert res.returncode == 0 and "model_done" in res.stdout, res.stdout + res.stderr
    fast, slow = t_off(*EDGES["fall"]), t_off(0.8, 1.0)
    for a, b in SWITCHING_CHANGES:
        xa = [((a >> i) ^ (a >> (i + 1))) & 1 for i in range(4)]
        xb = [((b >> i) ^ (b >> (i + 1))) & 1 for i in range(4)]
        if xa == xb:
            want = fast + 0.2 * w3(step_rad(a, b))
        else:
            mid = ideal_path(b & 1, xa, (b >> 4) & 1)
            want = slow + (0.0 if mid is None else 0.2 * w3(step_rad(mid, b)))
        assert figs[f"model_settle_{a}_{b}_ns"] == pytest.approx(want, abs=0.011), (a, b)


def test_late_turn_on_sets_the_settling(model_vvp, tmp_path):
    # the new devices conduct only at t_on, after the old ones stop: t_on sets every change
    edges = {(c, "rise"): (3.0, 1.0) for c in CLASSES}
    res, figs = run_model(model_vvp, ideal_blocks(tmp_path / "blocks", *BINARY, edges=edges))
    assert res.returncode == 0 and "model_done" in res.stdout, res.stdout + res.stderr
    for a, b in SWITCHING_CHANGES:
        assert figs[f"model_settle_{a}_{b}_ns"] == pytest.approx(t_on(3.0, 1.0), abs=1e-4), (a, b)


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
    text = (blocks / "gate.tab").read_text().split("\n")
    text[5], text[6] = text[6], text[5]                     # two keys swapped
    (blocks / "gate.tab").write_text("\n".join(text))
    res, _ = run_model(model_vvp, blocks)
    assert res.returncode != 0 or "model_done" not in res.stdout
    assert "gate.tab" in res.stdout + res.stderr
