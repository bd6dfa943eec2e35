"""Group delay and S-parameter figures of the FaithfulDelay 32-state delay line.

The sparams bench writes one two-port Touchstone file per delay code (code00.s2p ..
code31.s2p, ngspice `wrs2p`: `# Hz S RI R 50`) on a linear sweep of 132 points, 100 MHz
apart, from 4.95 to 18.05 GHz, so that group delay can be taken by central difference over
+-50 MHz at every midpoint from 5.0 to 18.0 GHz (the sweep is kept to what the figures need).
scikit-rf reads the files; each file is also checked here
row by row, because scikit-rf alone accepts a file cut short at a row boundary.

Definitions (the specification's rows, with the architecture's precision):
- group delay tau(f) = -d(arg S21)/d(omega), phase unwrapped, by central difference over
  +-50 MHz at the midpoints 5.0, 5.1, ... 18.0 GHz (at 10 GHz from the points at 9.95 and
  10.05 GHz). Not phase delay.
- relative delay = tau_31(10 GHz) - tau_0(10 GHz).
- residual: at each f, d_k = tau_k - tau_0, least-squares line through code 0
  d = s(f)*k, r_k = d_k - s(f)*k, RMS over the states; the figure is the worst f.
- insertion loss: largest -20log10|S21| of any state.
- match: largest 20log10|S11| (port 1) or 20log10|S22| (port 2) of any state.
- amplitude error: A_k = 20log10|S21_k|, RMS over the states of A_k - mean_k(A_k);
  the figure is the worst f.
Group-delay figures are taken at the midpoints from 5.0 to 18.0 GHz inclusive; loss, match
and amplitude at every sweep point, 4.95 to 18.05 GHz, which covers the band with 50 MHz to
spare at each edge (never less strict than 5 to 18 GHz). States are given
as a mapping from code to network; the code is the label, the order does not matter.
"""

from __future__ import annotations

from pathlib import Path
from typing import Mapping, NamedTuple

import numpy as np
import skrf

N_CODES = 32
LSB_PS = 3.125                  # specification: 3.125 ps steps to 96.9 ps
F_START_HZ = 4.95e9             # one step below the band, for the central difference at 5 GHz
F_STEP_HZ = 100e6               # neighbours 100 MHz apart: +-50 MHz about each midpoint
N_POINTS = 132                  # 4.95 .. 18.05 GHz
GRID_HZ = F_START_HZ + F_STEP_HZ * np.arange(N_POINTS)
BAND_HZ = (5e9, 18e9)
F_REL_HZ = 10e9
F_TOL_HZ = 1e3                  # grid points have 4 digits; Touchstone files carry 7
MAG_FLOOR = 1e-15               # |S| = 0 (ideal match) is reported as -300 dB, not -inf
N_COLUMNS = 9                   # frequency + 4 complex S-parameters of a two-port
FREQ_SCALE = {"HZ": 1.0, "KHZ": 1e3, "MHZ": 1e6, "GHZ": 1e9}


class TouchstoneError(ValueError):
    """A Touchstone file is missing, truncated or malformed; the message names the file."""


class Worst(NamedTuple):
    """A figure (ps or dB, as its function says) and the code and frequency where it is worst."""
    value: float
    code: int
    freq_hz: float


# ---------------------------------------------------------------- reading

def _option_scale(path: Path, lineno: int, line: str) -> float:
    """Check the option line of an S-parameter file referred to 50 ohm; return its Hz scale."""
    tokens = line[1:].upper().split()
    unit = next((t for t in tokens if t in FREQ_SCALE), "GHZ")     # Touchstone default: GHz
    if "S" not in tokens:
        raise TouchstoneError(f"{path}: line {lineno}: option line '{line}' is not S-parameters")
    if "R" in tokens:
        i = tokens.index("R")
        try:
            ref = float(tokens[i + 1])
        except (IndexError, ValueError):
            raise TouchstoneError(f"{path}: line {lineno}: option line '{line}' has no reference "
                                  "impedance after R") from None
        if ref != 50.0:
            raise TouchstoneError(f"{path}: line {lineno}: reference impedance {ref} ohm, not 50")
    return FREQ_SCALE[unit]


def _data_rows(path: Path) -> np.ndarray:
    """Rows of a two-port Touchstone file, each checked for 9 finite numbers; frequency in Hz."""
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as exc:
        raise TouchstoneError(f"{path}: cannot be read: {exc}") from exc
    scale = None
    rows = []
    for lineno, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("!", 1)[0].strip()
        if not line:
            continue
        if line.startswith("#"):
            if scale is not None:
                raise TouchstoneError(f"{path}: line {lineno}: a second option line")
            scale = _option_scale(path, lineno, line)
            continue
        if scale is None:
            raise TouchstoneError(f"{path}: line {lineno}: data before the option line '# Hz S RI R 50'")
        fields = line.split()
        if len(fields) != N_COLUMNS:
            raise TouchstoneError(f"{path}: line {lineno}: {len(fields)} columns, expected {N_COLUMNS} "
                                  "(frequency and four complex S-parameters): truncated or malformed row")
        try:
            values = [float(x) for x in fields]
        except ValueError:
            raise TouchstoneError(f"{path}: line {lineno}: not a number in '{line}'") from None
        if not np.all(np.isfinite(values)):
            raise TouchstoneError(f"{path}: line {lineno}: a value is not finite")
        values[0] *= scale
        rows.append(values)
    if scale is None:
        raise TouchstoneError(f"{path}: no option line '# Hz S RI R 50': empty or not Touchstone")
    return np.array(rows).reshape(-1, N_COLUMNS)


def _check_grid(path: Path, freq_hz: np.ndarray) -> None:
    """The file's frequencies must be the bench's 132-point sweep, 4.95 to 18.05 GHz."""
    if freq_hz.size != N_POINTS:
        last = f", last at {freq_hz[-1] / 1e9:.4g} GHz" if freq_hz.size else ""
        raise TouchstoneError(f"{path}: {freq_hz.size} frequency points{last}, expected {N_POINTS} "
                              f"from {GRID_HZ[0] / 1e9:.2f} to {GRID_HZ[-1] / 1e9:.2f} GHz: truncated?")
    off = np.flatnonzero(np.abs(freq_hz - GRID_HZ) > F_TOL_HZ)
    if off.size:
        i = off[0]
        raise TouchstoneError(f"{path}: point {i + 1} is at {freq_hz[i]:.6e} Hz, expected "
                              f"{GRID_HZ[i]:.6e} Hz (linear sweep, {F_STEP_HZ / 1e6:.0f} MHz steps)")


def read_touchstone(path: str | Path) -> skrf.Network:
    """Read one two-port Touchstone file of the sweep, checked for row and column count."""
    path = Path(path)
    if not path.is_file():
        raise TouchstoneError(f"{path}: no such file")
    if path.suffix.lower() != ".s2p":
        raise TouchstoneError(f"{path}: not a two-port Touchstone file (.s2p)")
    rows = _data_rows(path)
    _check_grid(path, rows[:, 0])
    try:
        net = skrf.Network(str(path))
    except Exception as exc:                        # scikit-rf raises many kinds
        raise TouchstoneError(f"{path}: scikit-rf cannot read it: {exc}") from exc
    if net.s.shape != (N_POINTS, 2, 2) or not np.allclose(net.f, GRID_HZ, rtol=0, atol=F_TOL_HZ):
        raise TouchstoneError(f"{path}: scikit-rf read {net.s.shape}, not the {N_POINTS} checked points")
    return net


def load_states(files: Mapping[int, str | Path]) -> dict[int, skrf.Network]:
    """Read a set of states, {code: file}; every file is checked on its own."""
    return {int(code): read_touchstone(path) for code, path in files.items()}


def run_files(run_dir: str | Path) -> dict[int, Path]:
    """The bench's 32 file names, code00.s2p .. code31.s2p, in run_dir."""
    return {k: Path(run_dir) / f"code{k:02d}.s2p" for k in range(N_CODES)}


def load_run(run_dir: str | Path) -> dict[int, skrf.Network]:
    """Read all 32 states of one sparams run; a missing file is an error naming the first four missing."""
    if not Path(run_dir).is_dir():
        raise TouchstoneError(f"{run_dir}: no such run folder")
    files = run_files(run_dir)
    missing = [p.name for p in files.values() if not p.is_file()]
    if missing:
        shown = ", ".join(missing[:4]) + (", ..." if len(missing) > 4 else "")
        raise TouchstoneError(f"{run_dir}: {len(missing)} of {N_CODES} state files missing: {shown}")
    return load_states(files)


# ---------------------------------------------------------------- group delay

def group_delay(freq_hz, s21) -> tuple[np.ndarray, np.ndarray]:
    """tau(f) = -d(arg S21)/d(omega), unwrapped phase, central difference over +-50 MHz.

    Returns (f, tau in s) at the midpoints between neighbouring points, which must be
    100 MHz apart, so that tau(f) comes from the points at f - 50 MHz and f + 50 MHz.
    """
    f = np.asarray(freq_hz, dtype=float)
    phase = np.unwrap(np.angle(np.asarray(s21)), axis=-1)
    if f.size < 2 or phase.shape[-1] != f.size:
        raise ValueError(f"group delay needs S21 at 2 or more points, one per frequency ({f.size} given)")
    if np.any(np.abs(np.diff(f) - F_STEP_HZ) > F_TOL_HZ):
        raise ValueError(f"group delay needs points {F_STEP_HZ / 1e6:.0f} MHz apart")
    tau = -(phase[..., 1:] - phase[..., :-1]) / (2 * np.pi * (f[1:] - f[:-1]))
    return (f[1:] + f[:-1]) / 2, tau


def group_delay_at(freq_hz, s21, f_hz: float = F_REL_HZ) -> float:
    """Group delay in s at f_hz, from the points at f_hz - 50 MHz and f_hz + 50 MHz."""
    f, tau = group_delay(freq_hz, s21)
    i = np.flatnonzero(np.abs(f - f_hz) <= F_TOL_HZ)
    if i.size != 1:
        raise ValueError(f"no sweep points at {f_hz / 1e9:g} GHz and 50 MHz either side")
    return float(tau[..., i[0]])


def relative_delay_ps(reference: skrf.Network, delayed: skrf.Network, f_hz: float = F_REL_HZ) -> float:
    """tau_delayed(f) - tau_reference(f) in ps (code 31 against code 0 at 10 GHz for the row)."""
    t_ref = group_delay_at(reference.f, reference.s[:, 1, 0], f_hz)
    t_del = group_delay_at(delayed.f, delayed.s[:, 1, 0], f_hz)
    return (t_del - t_ref) * 1e12


# ---------------------------------------------------------------- state sets

def _stack(states: Mapping[int, skrf.Network]) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """(codes ascending, f in Hz, S as [code, f, 2, 2]); all states must share one sweep."""
    if not states:
        raise ValueError("no states given")
    codes = np.array(sorted(int(k) for k in states))
    nets = [states[k] for k in codes]
    f = nets[0].f
    for k, net in zip(codes, nets):
        if net.s.shape[1:] != (2, 2):
            raise ValueError(f"code {k}: not a two-port")
        if net.f.shape != f.shape or np.any(np.abs(net.f - f) > F_TOL_HZ):
            raise ValueError(f"code {k}: frequency points differ from code {codes[0]}'s")
    return codes, f, np.stack([net.s for net in nets])


def band_mask(freq_hz) -> np.ndarray:
    """The sweep points for loss, match and amplitude: all of them, which must reach 50 MHz
    or more beyond each band edge (4.95 and 18.05 GHz), so the band is covered."""
    f = np.asarray(freq_hz, dtype=float)
    if f.size == 0 or f.min() > BAND_HZ[0] - F_STEP_HZ / 2 + F_TOL_HZ or f.max() < BAND_HZ[1] + F_STEP_HZ / 2 - F_TOL_HZ:
        raise ValueError("the sweep does not cover the band, 50 MHz beyond 5.0 and 18.0 GHz")
    return np.ones(f.shape, dtype=bool)


def band_group_delay(freq_hz, s21) -> tuple[np.ndarray, np.ndarray]:
    """Group delay in s at the midpoints from 5.0 to 18.0 GHz (s21 may hold one row per state)."""
    f, tau = group_delay(freq_hz, s21)
    mask = (f >= BAND_HZ[0] - F_TOL_HZ) & (f <= BAND_HZ[1] + F_TOL_HZ)
    if not (np.any(np.abs(f - BAND_HZ[0]) <= F_TOL_HZ) and np.any(np.abs(f - BAND_HZ[1]) <= F_TOL_HZ)):
        raise ValueError("the sweep needs points 50 MHz either side of 5.0 and 18.0 GHz")
    return f[mask], tau[..., mask]


def _db(x) -> np.ndarray:
    return 20 * np.log10(np.maximum(np.abs(x), MAG_FLOOR))


def _worst_of(values: np.ndarray, codes: np.ndarray, f: np.ndarray) -> Worst:
    """Largest entry of a [code, f] array, with its code and frequency."""
    c, j = np.unravel_index(np.argmax(values), values.shape)
    return Worst(float(values[c, j]), int(codes[c]), float(f[j]))


def residual_by_frequency(states: Mapping[int, skrf.Network]) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """(codes ascending, band points f in Hz, r_k(f) in s as [code, f]): delay_residual's
    residual at every band point, before the RMS and the worst f are taken."""
    codes, f, s = _stack(states)
    if codes[0] != 0 or codes.size < 2:
        raise ValueError("the residual needs code 0 (the reference) and at least one other code")
    fb, tau = band_group_delay(f, s[:, :, 1, 0])
    d = tau - tau[0]
    k = codes[:, None].astype(float)
    slope = (k * d).sum(axis=0) / (k ** 2).sum()
    return codes, fb, d - slope * k


def delay_residual(states: Mapping[int, skrf.Network]) -> Worst:
    """Group-delay residual about the best straight line through code 0, in ps.

    At each band point f: d_k = tau_k - tau_0, s(f) = sum(k d_k) / sum(k^2) (least
    squares through the origin), r_k = d_k - s(f) k, RMS of r_k over the states given
    (code 0 included). The figure is the worst f; the code is the one with the largest
    |r_k| there.
    """
    codes, fb, r = residual_by_frequency(states)
    rms = np.sqrt(np.mean(r ** 2, axis=0))
    j = int(np.argmax(rms))
    c = int(np.argmax(np.abs(r[:, j])))
    return Worst(float(rms[j]) * 1e12, int(codes[c]), float(fb[j]))


def insertion_loss(states: Mapping[int, skrf.Network]) -> Worst:
    """Largest -20log10|S21| in dB of any state at any band point."""
    codes, f, s = _stack(states)
    mask = band_mask(f)
    return _worst_of(-_db(s[:, mask, 1, 0]), codes, f[mask])


def port_match(states: Mapping[int, skrf.Network], port: int) -> Worst:
    """Largest 20log10|Sii| in dB (port 1: S11, port 2: S22) of any state at any band point."""
    if port not in (1, 2):
        raise ValueError(f"port {port}: a two-port has ports 1 and 2")
    codes, f, s = _stack(states)
    mask = band_mask(f)
    return _worst_of(_db(s[:, mask, port - 1, port - 1]), codes, f[mask])


def amplitude_error(states: Mapping[int, skrf.Network]) -> Worst:
    """RMS amplitude error about the mean of the states, in dB.

    At each band point f: A_k = 20log10|S21_k|, RMS over the states of A_k - mean_k(A_k).
    The figure is the worst f; the code is the one with the largest deviation there.
    """
    codes, f, s = _stack(states)
    mask = band_mask(f)
    a = _db(s[:, mask, 1, 0])
    dev = a - a.mean(axis=0)
    rms = np.sqrt(np.mean(dev ** 2, axis=0))
    j = int(np.argmax(rms))
    c = int(np.argmax(np.abs(dev[:, j])))
    return Worst(float(rms[j]), int(codes[c]), float(f[mask][j]))


def s21_db_at(net: skrf.Network, f_hz: float) -> float:
    """20log10|S21| in dB at f_hz: a sweep point, or a midpoint between two (mean of their dB)."""
    at = np.flatnonzero(np.abs(net.f - f_hz) <= F_TOL_HZ)
    if at.size == 1:
        return float(_db(net.s[at[0], 1, 0]))
    mid = np.flatnonzero(np.abs((net.f[1:] + net.f[:-1]) / 2 - f_hz) <= F_TOL_HZ)
    if mid.size != 1:
        raise ValueError(f"no sweep point or midpoint at {f_hz / 1e9:g} GHz")
    return float(np.mean(_db(net.s[mid[0]:mid[0] + 2, 1, 0])))
