"""Tests of rf/ttd.py, of the sparams post script on ideal lines, and of the datasheet's plots.

The specification's four cases each have their own test (ideal 25 ps line, sign flip on
swapping the states, worst state in either order, truncated file); then zero residual and
zero amplitude error on ideal sets, the worst code and frequency of each figure, the group
delay against scikit-rf's and the analytic one on a line of known dispersion, and the post,
state-table and datasheet-plot scripts run as subprocesses (the last on a made-up sign-off
tree). Touchstone files are written with scikit-rf at ngspice's precision (7 significant
digits) and read back through the module.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf
from scipy.special import erf

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rf import ttd  # noqa: E402

F = ttd.GRID_HZ
TOL_PS = 1e-3            # 7-digit files: group delay good to about 1e-4 ps


# ---------------------------------------------------------------- helpers

def line(delay_ps: float, loss_db: float = 0.0, s11=0.0, s22=0.0, extra_phase=0.0) -> skrf.Network:
    """A matched line of delay_ps on the bench's sweep; loss_db, s11, s22, extra_phase may be arrays over F."""
    s21 = 10 ** (-np.asarray(loss_db) / 20) * np.exp(-1j * (2 * np.pi * F * delay_ps * 1e-12 + extra_phase))
    s = np.zeros((F.size, 2, 2), dtype=complex)
    s[:, 1, 0] = s[:, 0, 1] = s21
    s[:, 0, 0] = s11
    s[:, 1, 1] = s22
    return skrf.Network(frequency=skrf.Frequency.from_f(F, unit="hz"), s=s, z0=50)


def write(net: skrf.Network, folder: Path, name: str) -> Path:
    """Write net as folder/name.s2p, `# Hz S RI R 50`, 7 significant digits as ngspice does."""
    net.write_touchstone(filename=name, dir=str(folder), form="ri", skrf_comment=False,
                         format_spec_A="{:.6e}", format_spec_B="{:.6e}", format_spec_freq="{:.6e}")
    return folder / f"{name}.s2p"


def write_run(folder: Path, delays_ps, **kw) -> dict[int, Path]:
    """code00.s2p .. code31.s2p in folder, code k a line of delays_ps[k]."""
    return {k: write(line(d, **kw), folder, f"code{k:02d}") for k, d in enumerate(delays_ps)}


def ideal_delays(offset_code=None, offset_ps=0.0):
    d = [k * ttd.LSB_PS for k in range(ttd.N_CODES)]
    if offset_code is not None:
        d[offset_code] += offset_ps
    return d


def delay_bump(f0_hz: float, height_ps: float, width_hz: float = 0.5e9):
    """Extra phase whose group delay is height_ps * exp(-((f - f0) / width)^2)."""
    return 2 * np.pi * height_ps * 1e-12 * width_hz * math.sqrt(math.pi) / 2 * erf((F - f0_hz) / width_hz)


def gaussian(f0_hz: float, height: float, width_hz: float = 0.5e9):
    return height * np.exp(-(((F - f0_hz) / width_hz) ** 2))


# ---------------------------------------------------------------- the specification's four cases

def test_ideal_25ps_line_returns_25ps(tmp_path):
    net = ttd.read_touchstone(write(line(25.0), tmp_path, "line25"))
    assert ttd.group_delay_at(net.f, net.s[:, 1, 0], 10e9) * 1e12 == pytest.approx(25.0, abs=TOL_PS)
    f, tau = ttd.band_group_delay(net.f, net.s[:, 1, 0])
    assert f.size == 131 and f[0] == pytest.approx(5e9) and f[-1] == pytest.approx(18e9)
    assert np.allclose(tau * 1e12, 25.0, atol=TOL_PS)
    thru = ttd.read_touchstone(write(line(0.0), tmp_path, "thru"))
    assert ttd.relative_delay_ps(thru, net) == pytest.approx(25.0, abs=TOL_PS)


def test_swapping_reference_and_delayed_flips_sign(tmp_path):
    ref = ttd.read_touchstone(write(line(10.0), tmp_path, "ref"))
    delayed = ttd.read_touchstone(write(line(35.0), tmp_path, "delayed"))
    forward = ttd.relative_delay_ps(ref, delayed)
    backward = ttd.relative_delay_ps(delayed, ref)
    assert forward == pytest.approx(25.0, abs=TOL_PS)
    assert backward == pytest.approx(-25.0, abs=TOL_PS)
    assert forward == -backward


@pytest.mark.parametrize("offset_ps", [+2.0, -2.0], ids=["longer", "shorter"])
@pytest.mark.parametrize("off_code", [13, 31])
def test_worst_state_found_in_either_order(tmp_path, off_code, offset_ps):
    """One state 2 ps off the ideal: the residual names it, whatever the order of the states."""
    files = write_run(tmp_path, ideal_delays(off_code, offset_ps))
    order = list(files)
    shuffled = list(np.random.default_rng(1).permutation(order))
    results = []
    for codes in (order, order[::-1], shuffled):
        states = ttd.load_states({k: files[k] for k in codes})
        assert list(states) == codes                     # given in that order, labels kept
        results.append(ttd.delay_residual(states))
    k = np.arange(ttd.N_CODES)                           # closed form of the fit through code 0
    r = -offset_ps * off_code * k / np.sum(k ** 2)
    r[off_code] += offset_ps
    for w in results:
        assert w.code == off_code
        assert w.value == pytest.approx(math.sqrt(np.mean(r ** 2)), abs=TOL_PS)
    assert results[0].value == results[1].value == results[2].value


def test_truncated_touchstone_fails(tmp_path):
    good = write(line(25.0), tmp_path, "good")
    rows = good.read_text().splitlines(keepends=True)
    mid_row = tmp_path / "mid_row.s2p"                   # cut inside a data row
    mid_row.write_text("".join(rows[:120]) + rows[120][:40] + "\n")
    at_row = tmp_path / "at_row.s2p"                     # cut between rows: scikit-rf alone accepts it
    at_row.write_text("".join(rows[:120]))
    assert skrf.Network(str(at_row)).f.size < ttd.N_POINTS
    with pytest.raises(ttd.TouchstoneError, match=r"mid_row\.s2p.*columns"):
        ttd.read_touchstone(mid_row)
    with pytest.raises(ttd.TouchstoneError, match=r"at_row\.s2p.*frequency points"):
        ttd.read_touchstone(at_row)


# ---------------------------------------------------------------- ideal sets

def test_residual_zero_for_ideal_lines(tmp_path):
    write_run(tmp_path, ideal_delays())
    states = ttd.load_run(tmp_path)
    assert ttd.delay_residual(states).value == pytest.approx(0.0, abs=TOL_PS)
    assert ttd.relative_delay_ps(states[0], states[31]) == pytest.approx(96.875, abs=TOL_PS)


def test_amplitude_error_zero_for_equal_loss(tmp_path):
    loss = 6.0 + 4.0 * (F - F[0]) / (F[-1] - F[0])       # 6-10 dB, the same in every state
    write_run(tmp_path, ideal_delays(), loss_db=loss)
    states = ttd.load_run(tmp_path)
    assert ttd.amplitude_error(states).value == pytest.approx(0.0, abs=1e-4)
    il = ttd.insertion_loss(states)
    assert il.value == pytest.approx(10.0, abs=1e-4)      # at the last point, 18.05 GHz
    assert il.freq_hz == pytest.approx(F[-1])


# ---------------------------------------------------------------- where each figure is worst

def test_residual_worst_frequency_and_code():
    states = {k: line(k * ttd.LSB_PS) for k in range(ttd.N_CODES)}
    states[7] = line(7 * ttd.LSB_PS, extra_phase=delay_bump(12.3e9, 1.5))
    w = ttd.delay_residual(states)
    assert (w.code, w.freq_hz) == (7, pytest.approx(12.3e9))   # a midpoint


def test_loss_match_and_amplitude_worst_state():
    states = {k: line(k * ttd.LSB_PS, loss_db=3.0) for k in range(ttd.N_CODES)}
    states[5] = line(5 * ttd.LSB_PS, loss_db=3.0 + gaussian(8.45e9, 2.0))
    states[9] = line(9 * ttd.LSB_PS, loss_db=3.0, s11=gaussian(14.05e9, 0.3))
    states[22] = line(22 * ttd.LSB_PS, loss_db=3.0, s22=gaussian(6.55e9, 0.2))
    il = ttd.insertion_loss(states)
    assert (il.code, il.freq_hz, il.value) == (5, pytest.approx(8.45e9), pytest.approx(5.0))
    s11 = ttd.port_match(states, 1)
    assert (s11.code, s11.freq_hz, s11.value) == (9, pytest.approx(14.05e9), pytest.approx(20 * math.log10(0.3)))
    s22 = ttd.port_match(states, 2)
    assert (s22.code, s22.freq_hz, s22.value) == (22, pytest.approx(6.55e9), pytest.approx(20 * math.log10(0.2)))
    amp = ttd.amplitude_error(states)
    assert (amp.code, amp.freq_hz) == (5, pytest.approx(8.45e9))
    dev = np.full(ttd.N_CODES, -2.0 / ttd.N_CODES)       # 2 dB extra in one state about the mean
    dev[5] += 2.0
    assert amp.value == pytest.approx(math.sqrt(np.mean(dev ** 2)))


def dispersive_line_s21(f_hz):
    """S21 of a matched lossless line of known dispersion: group delay
    tau(f) = 40 ps + 3 ps exp(-((f - 11 GHz) / 2 GHz)^2), the phase being the integral of
    2 pi tau over f (the erf term is the bump's)."""
    return np.exp(-1j * (2 * np.pi * f_hz * 40e-12
                         + 2 * np.pi * 3e-12 * 2e9 * math.sqrt(math.pi) / 2 * erf((f_hz - 11e9) / 2e9)))


def dispersive_line_tau(f_hz):
    return 40e-12 + 3e-12 * np.exp(-(((f_hz - 11e9) / 2e9) ** 2))


def test_group_delay_agrees_with_scikit_rf():
    """rf/ttd.py's group delay against scikit-rf's Network.group_delay and the analytic one.

    Points both define: the module gives tau at the midpoints between points 100 MHz apart,
    from those two points; scikit-rf (np.gradient) gives it at every point from its two
    neighbours. On a grid of half the bench's step (50 MHz), scikit-rf's value at every other
    point is the same +-50 MHz central difference, at the module's midpoints 5.0 ... 18.0 GHz,
    so the two are compared there (scikit-rf's values at the other points, and its one-sided
    ends, have no counterpart in the module).
    Tolerances: module against scikit-rf within 1e-6 ps, since both take the same difference
    of the same unwrapped phases and only rounding (about 1e-11 ps) separates them; each
    against the analytic tau within 1e-3 ps, since a +-50 MHz central difference returns the
    mean of tau over those 100 MHz, which differs from tau(f) by about (50 MHz)^2 / 6 * tau''(f),
    at most 0.63e-3 ps for this bump. The same 1e-3 ps holds for the bench's own file: the
    line on the 132-point sweep, written at ngspice's 7 digits and read back.
    """
    f50 = ttd.F_START_HZ + ttd.F_STEP_HZ / 2 * np.arange(2 * ttd.N_POINTS - 1)
    s21 = dispersive_line_s21(f50)
    s = np.zeros((f50.size, 2, 2), dtype=complex)
    s[:, 1, 0] = s[:, 0, 1] = s21
    fine = skrf.Network(frequency=skrf.Frequency.from_f(f50, unit="hz"), s=s, z0=50)
    f, tau = ttd.group_delay(f50[::2], s21[::2])
    reference = np.real(fine.s21.group_delay[1::2, 0, 0])
    assert np.allclose(f, f50[1::2], rtol=0, atol=ttd.F_TOL_HZ)
    assert f.size == ttd.N_POINTS - 1
    assert np.max(np.abs(tau - reference)) * 1e12 < 1e-6
    assert np.max(np.abs(tau - dispersive_line_tau(f))) * 1e12 < 1e-3
    assert np.max(np.abs(reference - dispersive_line_tau(f))) * 1e12 < 1e-3
    # the dispersion is there to be found: the bump moves tau by 3 ps across the band
    assert np.ptp(tau) * 1e12 > 2.9


def test_group_delay_of_dispersive_line_file(tmp_path):
    """The same line on the bench's sweep, through a Touchstone file: within 1e-3 ps of the analytic tau."""
    s = np.zeros((F.size, 2, 2), dtype=complex)
    s[:, 1, 0] = s[:, 0, 1] = dispersive_line_s21(F)
    net = ttd.read_touchstone(write(skrf.Network(frequency=skrf.Frequency.from_f(F, unit="hz"), s=s, z0=50),
                                    tmp_path, "dispersive"))
    f, tau = ttd.band_group_delay(net.f, net.s[:, 1, 0])
    assert np.max(np.abs(tau - dispersive_line_tau(f))) * 1e12 < 1e-3
    assert ttd.group_delay_at(net.f, net.s[:, 1, 0], 11e9) * 1e12 == pytest.approx(43.0, abs=1e-3)


def test_wrong_sweep_and_missing_file_fail(tmp_path):
    short = skrf.Network(frequency=skrf.Frequency.from_f(F + 10e6, unit="hz"), s=line(5.0).s, z0=50)
    with pytest.raises(ttd.TouchstoneError, match=r"shifted\.s2p.*point 1"):
        ttd.read_touchstone(write(short, tmp_path, "shifted"))
    write_run(tmp_path, ideal_delays())
    (tmp_path / "code17.s2p").unlink()
    with pytest.raises(ttd.TouchstoneError, match=r"code17\.s2p"):
        ttd.load_run(tmp_path)


# ---------------------------------------------------------------- the bench scripts

def run_script(args, **env):
    return subprocess.run([sys.executable, *args], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, **env})


def figures(stdout: str) -> dict[str, float]:
    return {m[1]: float(m[2]) for m in re.finditer(r"^(\w+) = (\S+)$", stdout, re.M)}


def write_bodies(folder, low_mv=0.0, high_mv=0.0, code_high=None):
    """The deck's bodies_codeNN.txt files (ngspice wrdata: index, lowest, index, highest in mV)."""
    for code in range(32):
        high = high_mv if code_high in (None, code) else 0.0
        (folder / f"bodies_code{code:02d}.txt").write_text(f" 1.0 {low_mv:.6e} 1.0 {high:.6e}\n")


def test_post_script_on_ideal_lines(tmp_path):
    write_run(tmp_path, ideal_delays())
    write_bodies(tmp_path)
    run = run_script(["benches/sparams_post.py"], SIGNOFF_DIR=str(tmp_path))
    assert run.returncode == 0, run.stderr
    fig = figures(run.stdout)
    assert fig["rel_delay_ps"] == pytest.approx(96.875, abs=0.01)
    assert fig["gd_residual_ps"] == pytest.approx(0.0, abs=0.01)
    assert fig["il_max_db"] == pytest.approx(0.0, abs=0.001)
    assert fig["amp_rms_db"] == pytest.approx(0.0, abs=0.001)
    for name in ("gd_residual", "il_max", "s11_max", "s22_max", "amp_rms"):
        assert 0 <= fig[f"{name}_worst_code"] <= 31
        assert 4.95 <= fig[f"{name}_worst_ghz"] <= 18.05    # magnitudes: the sweep covers the band
    assert 5.0 <= fig["gd_residual_worst_ghz"] <= 18.0          # group delay: band midpoints


def test_post_script_fails_on_missing_file(tmp_path):
    write_run(tmp_path, ideal_delays())
    (tmp_path / "code31.s2p").unlink()
    run = run_script(["benches/sparams_post.py"], SIGNOFF_DIR=str(tmp_path))
    assert run.returncode != 0
    assert "code31.s2p" in run.stderr
    assert "rel_delay_ps" not in run.stdout


def test_post_script_body_voltages(tmp_path):
    """R3-3: the largest |body voltage| over the codes, and the code where it is."""
    write_run(tmp_path, ideal_delays())
    write_bodies(tmp_path, low_mv=-0.001, high_mv=-7900.0, code_high=21)
    fig = figures(run_script(["benches/sparams_post.py"], SIGNOFF_DIR=str(tmp_path)).stdout)
    assert fig["body_dev_mv"] == pytest.approx(7900.0)
    assert fig["body_dev_worst_code"] == 21
    assert fig["body_min_mv"] == pytest.approx(-0.001)


def test_post_script_fails_on_missing_body_file(tmp_path):
    write_run(tmp_path, ideal_delays())
    write_bodies(tmp_path)
    (tmp_path / "bodies_code07.txt").unlink()
    run = run_script(["benches/sparams_post.py"], SIGNOFF_DIR=str(tmp_path))
    assert run.returncode != 0 and "bodies_code07.txt" in run.stderr
    assert "rel_delay_ps" not in run.stdout


def test_post_script_fails_without_run_folder():
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    run = subprocess.run([sys.executable, "benches/sparams_post.py"], cwd=ROOT, capture_output=True,
                         text=True, env=env)
    assert run.returncode != 0 and "SIGNOFF_DIR" in run.stderr


def test_state_table_writes_table_and_plot(tmp_path):
    run_dir, out_dir = tmp_path / "run", tmp_path / "out"
    run_dir.mkdir()
    write_run(run_dir, ideal_delays(), loss_db=1.0)
    run = run_script(["benches/state_table.py", str(run_dir), str(out_dir), "tt"])
    assert run.returncode == 0, run.stderr
    text = (out_dir / "state_table.md").read_text()
    assert text.startswith("Made by benches/state_table.py")
    rows = [r for r in text.splitlines() if re.match(r"\| \d+ \|", r)]
    assert len(rows) == ttd.N_CODES
    last = [c.strip() for c in rows[-1].strip("|").split("|")]
    assert last[0] == "31" and float(last[2]) == pytest.approx(96.875, abs=0.01)
    assert float(last[4]) == pytest.approx(0.0, abs=0.01) and float(last[6]) == pytest.approx(-1.0, abs=0.01)
    png = (out_dir / "group_delay.png").read_bytes()
    assert png.startswith(b"\x89PNG") and b"benches/state_table.py" in png


# ---------------------------------------------------------------- the datasheet's plots

CELLS_EXTRACTED = ("* The cells of bench {bench}\n"
                   "* fd_spdt_sw, extracted by the project\n* fd_spdt_sw\n"
                   ".subckt fd_spdt_sw c t0 t1 sel vdd vss\n.ends fd_spdt_sw\n"
                   "* fd_dpdt_sw, extracted by the project\n* fd_dpdt_sw\n"
                   ".subckt fd_dpdt_sw a0 a1 b0 b1 x la lb vdd vss\n.ends fd_dpdt_sw\n"
                   "* fd_atten_sw, extracted by the project\n* fd_atten_sw\n"
                   ".subckt fd_atten_sw p pm qm q t0 t1 t2 vdd vss\n.ends fd_atten_sw\n")
CELLS_SCHEMATIC = ("* The cells of bench {bench}\n* fd_spdt_sw: schematic\n"
                   ".subckt fd_spdt_sw c t0 t1 sel vdd vss\n.ends fd_spdt_sw\n"
                   ".subckt fd_dpdt_sw a0 a1 b0 b1 x la lb vdd vss\n.ends fd_dpdt_sw\n"
                   ".subckt fd_atten_sw p pm qm q t0 t1 t2 vdd vss\n.ends fd_atten_sw\n")
RUN_AT = {"tt": "* run at tt, 1.2 V, 27 C\n",
          "ff_hot": "* run at ff, 1.32 V, 125 C, res bcs, cap bcs, hbt bcs\n"}


def run_folder(spec: Path, bench: str, corner: str, cells: str = CELLS_EXTRACTED) -> Path:
    """spec/bench/corner with the run.sp head and cells.spice that signoff writes."""
    folder = spec / bench / corner
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(RUN_AT[corner] + ".include cells.spice\n")
    (folder / "cells.spice").write_text(cells.format(bench=bench))
    return folder


def synthetic_spec(spec: Path, corners=("tt", "ff_hot"), cells: str = CELLS_EXTRACTED) -> None:
    """A made-up sign-off tree: ideal lines for sparams, made-up logs for compression and switching."""
    for corner in corners:
        folder = run_folder(spec, "sparams", corner, cells)
        write_run(folder, ideal_delays(), loss_db=8.0 + 4.0 * (F - F[0]) / (F[-1] - F[0]),
                  s11=gaussian(12e9, 0.2) + 0.05, s22=0.1)
        levels = [-10, 0, 2, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14]
        gain = [-6.6 - 0.02 * math.exp((p - 8) / 1.5) for p in levels]
        log = "".join(f"level {k}: available input {p} dBm, gain {g:.6g} dB\n"
                      for k, (p, g) in enumerate(zip(levels, gain)))
        run_folder(spec, "compression", corner, cells).joinpath("run.log").write_text(
            "Circuit: compression\n" + log + f"gss_db = {gain[0]:.6g}\np1db_in_dbm = 12.1\n")
    folder = spec / "trim" / "tt"                                     # a command bench: header.spice
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text("* tt\n")
    (folder / "cells.spice").write_text(cells.format(bench="trim"))
    for k in range(32):
        write(line(3.125 * k, loss_db=8.0 + 0.1 * k), folder, f"code{k:02d}")
        write(line(3.125 * k, loss_db=8.0 + 0.1 * k + 0.5 * round(0.2 * (31 - k))), folder,
              f"trimmed_code{k:02d}")
    t = np.round(np.arange(-3.0, 19.0 + 1e-9, 0.01), 6)             # ns after LE
    final = -120.5
    phase = np.where(t < 0.2, 10.0, 10.0 + (final - 10.0) * (1 - np.exp(-(t - 0.2) / 0.6)))
    dev = phase - final
    off = (t >= 0) & (np.abs(dev) > 3)
    settle = t[np.flatnonzero(off)[-1]]
    folder = spec / "switching" / "tt"                                # a command bench too
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text("* tt\n")
    (folder / "cells.spice").write_text(cells.format(bench="switching"))
    rows = "".join(f" {a:.8e} {a:.8e} {b:.8e} {c:.8e}\n" for a, b, c in zip(t, phase, dev))
    (folder / "switching_worst.txt").write_text(" t_after_le_ns t_after_le_ns s21_phase_deg from_final_deg\n"
                                                 + rows)
    (folder / "command.log").write_text(
        "settle_0_0_21_0_ns = 1.5\nstep_0_0_21_0_deg = -120.661\n"
        f"settle_10_4_31_0_ns = {settle:g}\nstep_10_4_31_0_deg = {final - 10.0:g}\n"
        f"settle_ns = {settle:g}\n"
        "worst change 10/4 to 31/0: S21 phase against time after LE in switching_worst.txt\n")


PLOTS = ("group_delay", "residual", "s21", "match", "compression", "switching", "trim")


def png_facts(path: Path) -> tuple[int, int, str]:
    """(width, height, text of the tEXt chunks) of a PNG file."""
    data = path.read_bytes()
    assert data.startswith(b"\x89PNG\r\n\x1a\n")
    width, height = int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big")
    texts, i = [], 8
    while i < len(data):
        n, kind = int.from_bytes(data[i:i + 4], "big"), data[i + 4:i + 8]
        if kind == b"tEXt":
            texts.append(data[i + 8:i + 8 + n].replace(b"\0", b": ").decode("latin-1"))
        i += 12 + n
    return width, height, "\n".join(texts)


def plots(spec: Path, out: Path, *extra):
    return run_script(["benches/datasheet_plots.py", "--run", str(spec), "--out", str(out),
                       "--corners", "tt,ff_hot", *extra])


def test_datasheet_plots_on_synthetic_run(tmp_path):
    synthetic_spec(tmp_path / "spec")
    run = plots(tmp_path / "spec", tmp_path / "out")
    assert run.returncode == 0, run.stderr
    for name in PLOTS:
        path = tmp_path / "out" / f"{name}.png"
        width, height, text = png_facts(path)
        assert (width, height) == (640, 400)
        assert path.stat().st_size < 60 * 1024
        assert "Software: benches/datasheet_plots.py" in text
        assert "extracted" in text                                   # the title says the view
    for name in ("group_delay", "s21", "match", "switching"):       # one corner: named with its supply
        assert "tt (1.2 V, 27 C), extracted" in png_facts(tmp_path / "out" / f"{name}.png")[2]
    assert "worst change 10/4 to 31/0" in png_facts(tmp_path / "out" / "switching.png")[2]


def test_datasheet_plots_say_schematic_for_schematic_cells(tmp_path):
    synthetic_spec(tmp_path / "spec", cells=CELLS_SCHEMATIC)
    run = plots(tmp_path / "spec", tmp_path / "out")
    assert run.returncode == 0, run.stderr
    for name in PLOTS:
        text = png_facts(tmp_path / "out" / f"{name}.png")[2]
        assert "schematic" in text and "extracted" not in text


@pytest.mark.parametrize("broken, message", [
    ("sparams/ff_hot/code07.s2p", r"code07\.s2p"),
    ("compression/ff_hot/run.log", r"compression/ff_hot/run\.log: no such file"),
    ("compression/tt/run.log:level 6", r"compression/tt/run\.log: expected levels 0 to 13"),
    ("switching/tt/switching_worst.txt", r"switching_worst\.txt: no such file"),
    ("switching/tt/command.log:worst change", r"switching/tt/command\.log: no line 'worst change"),
    ("switching/tt/cells.spice", r"switching/tt/cells\.spice: no such file"),
])
def test_datasheet_plots_fail_on_missing_input(tmp_path, broken, message):
    """A missing file, or a log line that is not there, fails the run with the file's name, and no plot is written."""
    synthetic_spec(tmp_path / "spec")
    path, _, line = broken.partition(":")
    target = tmp_path / "spec" / path
    if line:                                                          # drop the lines that start so
        target.write_text("".join(x for x in target.read_text().splitlines(keepends=True)
                                  if not x.startswith(line)))
    else:
        target.unlink()
    run = plots(tmp_path / "spec", tmp_path / "out")
    assert run.returncode == 1
    assert re.search(message, run.stderr), run.stderr
    assert not (tmp_path / "out").exists()                            # nothing written


def test_datasheet_plots_fail_without_run_folder(tmp_path):
    run = plots(tmp_path / "nothing", tmp_path / "out")
    assert run.returncode == 1 and "no such run folder" in run.stderr
