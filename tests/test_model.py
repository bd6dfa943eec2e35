"""Tests of the real-number model, model/fd_ttd_rnm.sv, on ideal blocks (DR8).

The model is fed tables of ideal blocks (switches that are lossless through-connections on
their on paths, sections that are ideal matched lines) and run in Icarus Verilog with its
bench tb/fd_ttd_rnm_tb.sv, as benches/model.sh runs it:
- every section's two lanes an ideal 5 ps line: a 25 ps line in every code, and the model gives
  25 ps (group delay, so a phase taken modulo 2 pi or phase over omega would show);
- delay lanes of 5 ps + 2^i x 3.125 ps: code c gives 25 + 3.125 c ps;
- its settling time follows t = tau_g ln(2 sin(|dphi| / 2) / sin 3 deg) on those lines;
- a table missing, or short, stops it.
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


def ideal_blocks(folder: Path, ref_ps, del_ps, tau_g_ns: float = 1.0) -> Path:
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
    (folder / "gate.tab").write_text(f"tau_g_ns {tau_g_ns}\n")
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
    res = subprocess.run(["vvp", "-n", str(vvp), f"+blocks={blocks}", f"+out={blocks}/states.txt"],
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
    assert figs["model_worst_settle_ns"] == 0.0               # no step at all


def test_binary_lanes_give_code_steps_and_settling(model_vvp, tmp_path):
    ref = [5.0] * 5
    dly = [5.0 + 3.125 * 2 ** i for i in range(5)]
    res, figs = run_model(model_vvp, ideal_blocks(tmp_path / "blocks", ref, dly, tau_g_ns=1.0))
    assert res.returncode == 0 and "model_done" in res.stdout, res.stdout + res.stderr
    for c in range(32):
        assert figs[f"model_gd_ps {c}"] == pytest.approx(25.0 + 3.125 * c, abs=1e-3)

    def settle(a, b):
        dphi = 2 * math.pi * 5e9 * 3.125e-12 * (b - a)
        ratio = 2 * abs(math.sin(dphi / 2)) / math.sin(math.radians(3))
        return max(0.0, math.log(ratio))

    assert figs["model_settle_0_1_ns"] == pytest.approx(settle(0, 1), abs=1e-4)
    assert figs["model_settle_0_21_ns"] == pytest.approx(settle(0, 21), abs=1e-4)
    assert figs["model_changes"] == 992
    # worst: the step nearest 180 degrees at 5 GHz, 180 / 5.625 = 32 codes: 0 <-> 31 (174.4 deg)
    worst = max((settle(a, b), a, b) for a in range(32) for b in range(32) if a != b)
    assert figs["model_worst_settle_ns"] == pytest.approx(worst[0], abs=1e-4)
    assert {figs["model_worst_from"], figs["model_worst_to"]} == {0, 31}


def test_missing_or_short_table_stops_the_model(model_vvp, tmp_path):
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
