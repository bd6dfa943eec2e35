#!/usr/bin/env python3
"""Generator of the datasheet's plots (docs/datasheet/*.png) from a sign-off run's output.

    python3 benches/datasheet_plots.py [--run SPEC_DIR] [--out OUT_DIR] [--corner tt]
                                       [--corners tt,ss_hot,ss_cold,ff_cold,ff_hot]
                                       [--take BENCH=SPEC_DIR ...]

SPEC_DIR is the tree that `signoff run signoff/faithfuldelay.toml` leaves (default
build/signoff/faithfuldelay/spec): one folder a bench and corner, SPEC_DIR/BENCH/CORNER, with
run.sp (first line "* run at PROCESS, V V, T C[, res ...]"), cells.spice (the cells the bench
ran) and what the deck wrote. `--take BENCH=DIR` reads that bench's folders from another such tree
(for instance one `signoff sim ... --out` run). PNG files cannot carry a comment line, so this
docstring names the script as their generator; each PNG's title names the corner and the
view of the switch cells (extracted or schematic, read from cells.spice), its footer the
folder it was made from, and its metadata this script.

Written to OUT_DIR (default docs/datasheet), 640x400 px each:
- group_delay.png  group delay -d(arg S21)/d(omega) against frequency, 32 states, --corner
                   (sparams/CORNER/code00.s2p .. code31.s2p through rf/ttd.py)
- residual.png     group-delay residual against frequency, RMS over the 32 states about the
                   best straight line through code 0 (rf/ttd.py residual_by_frequency, the
                   definition of delay_residual), each of --corners
- s21.png          |S21| of the 32 states, --corner
- match.png        S11 and S22 of the 32 states, --corner
- compression.png  gain against available input power at 10 GHz, code 15, each of --corners
                   (compression/CORNER/run.log: "level k: available input P dBm, gain G dB"
                   and "p1db_in_dbm = X")
- trim.png         |S21| of the 32 states against frequency, untrimmed (trim 0) and each at its
                   trim code, --corner (trim/CORNER/code00.s2p .. and trimmed_code00.s2p ..)
- switching.png    S21 phase at 5 GHz against time after LE for the worst code change, and its
                   offset from the final phase, --corner (switching/CORNER/switching_worst.txt
                   and the settle times of command.log)

Exits 1 with a message naming the file when an input is missing or cannot be parsed, and
writes no plot then.
"""

from __future__ import annotations

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image, PngImagePlugin  # noqa: E402  (matplotlib's own dependency)

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rf import ttd  # noqa: E402

SCRIPT = "benches/datasheet_plots.py"
DEFAULT_RUN = "build/signoff/faithfuldelay/spec"
DEFAULT_OUT = "docs/datasheet"
ALL_CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
SWITCH_CELLS = ("fd_spdt_sw", "fd_dpdt_sw", "fd_atten_sw")
SIZE_IN, DPI = (6.4, 4.0), 100                  # 640 x 400 px
PALETTE = 192                                   # colours kept: 32 antialiased curves fit, under 60 kB
MAG_XLIM_GHZ = (ttd.GRID_HZ[0] / 1e9, ttd.GRID_HZ[-1] / 1e9)   # loss and match: the whole sweep
LIMITS = {"residual_ps": 1.5, "loss_db": 18.0, "match_db": -10.0, "settle_deg": 3.0}
COMPRESSION_LEVELS = 14                         # benches/compression.sp: -10, 0, 2, 4, 5 ... 14 dBm
CORNER_COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue",
                  "ff_cold": "tab:cyan", "ff_hot": "tab:orange"}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RUN_AT = re.compile(rf"^\* run at (\w+), ({NUMBER}) V, ({NUMBER}) C(?:, .*)?$")
LEVEL = re.compile(rf"^level (\d+): available input ({NUMBER}) dBm, gain ({NUMBER}) dB\s*$", re.M)
FIGURE = re.compile(rf"^(\w+) = ({NUMBER})\s*$", re.M)
WORST_CHANGE = re.compile(r"^worst change (\d+)/(\d+) to (\d+)/(\d+): ", re.M)


class InputError(Exception):
    """An input of a plot is missing or cannot be parsed; the message names the file."""


# ---------------------------------------------------------------- reading a run folder

def rel(path: Path) -> str:
    """path relative to the repository if it lies inside it (for titles and messages)."""
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def read_text(path: Path) -> str:
    if not path.is_file():
        raise InputError(f"{rel(path)}: no such file")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as exc:
        raise InputError(f"{rel(path)}: cannot be read: {exc}") from exc


class Run:
    """One bench at one corner: SPEC_DIR/BENCH/CORNER, with its corner and view read back."""

    def __init__(self, spec_dir: Path, bench: str, corner: str):
        self.folder = spec_dir / bench / corner
        if not self.folder.is_dir():
            raise InputError(f"{rel(self.folder)}: no such run folder (bench {bench}, corner {corner})")
        first = read_text(self.folder / "run.sp").splitlines()[:1]
        m = RUN_AT.match(first[0]) if first else None
        if not m:
            raise InputError(f"{rel(self.folder / 'run.sp')}: first line is not '* run at PROCESS, V V, T C'")
        if m[1] != corner.split("_")[0]:                  # tt, ss_hot, ff_cold ...: process first
            raise InputError(f"{rel(self.folder / 'run.sp')}: run at process {m[1]}, but its folder "
                             f"names corner {corner}")
        self.corner, self.vdd, self.temp = corner, float(m[2]), float(m[3])
        self.view = self._view(read_text(self.folder / "cells.spice"))

    def _view(self, cells: str) -> str:
        """'extracted' if every switch cell came from the project's extraction, 'schematic' if none."""
        extracted = [c for c in SWITCH_CELLS if re.search(rf"^\* {c}, extracted by the project$", cells, re.M)]
        defined = [c for c in SWITCH_CELLS if re.search(rf"^\.subckt {c}\s", cells, re.M | re.I)]
        if len(defined) != len(SWITCH_CELLS):
            missing = sorted(set(SWITCH_CELLS) - set(defined))
            raise InputError(f"{rel(self.folder / 'cells.spice')}: no subcircuit {', '.join(missing)}")
        if len(extracted) == len(SWITCH_CELLS):
            return "extracted"
        if not extracted:
            return "schematic"
        raise InputError(f"{rel(self.folder / 'cells.spice')}: only {', '.join(extracted)} extracted")

    def label(self) -> str:
        """'tt (1.2 V, 27 C), extracted'"""
        return f"{self.corner} ({self.vdd:g} V, {self.temp:g} C), {self.view}"


class CommandRun(Run):
    """A command bench's folder (no run.sp): its header.spice names the corner ("* CORNER"), and
    the supply and temperature are those of `like`, a deck bench's run at the same corner."""

    def __init__(self, spec_dir: Path, bench: str, like: Run):
        self.folder = spec_dir / bench / like.corner
        if not self.folder.is_dir():
            raise InputError(f"{rel(self.folder)}: no such run folder (bench {bench}, corner {like.corner})")
        first = read_text(self.folder / "header.spice").splitlines()[:1]
        if first != [f"* {like.corner}"]:
            raise InputError(f"{rel(self.folder / 'header.spice')}: first line is not '* {like.corner}'")
        self.corner, self.vdd, self.temp = like.corner, like.vdd, like.temp
        self.view = self._view(read_text(self.folder / "cells.spice"))


def load_states(run: Run) -> dict:
    try:
        return ttd.load_run(run.folder)
    except ValueError as exc:                            # TouchstoneError is a ValueError
        raise InputError(str(exc)) from exc


def figures_of(text: str) -> dict[str, float]:
    return {m[1]: float(m[2]) for m in FIGURE.finditer(text)}


def compression_curve(run: Run) -> tuple[np.ndarray, np.ndarray, float]:
    """(available input dBm, gain dB) of each level, and p1db_in_dbm, from the bench's log."""
    path = run.folder / "run.log"
    text = read_text(path)
    levels = [(int(m[1]), float(m[2]), float(m[3])) for m in LEVEL.finditer(text)]
    if [k for k, _, _ in levels] != list(range(COMPRESSION_LEVELS)):
        raise InputError(f"{rel(path)}: expected levels 0 to {COMPRESSION_LEVELS - 1} "
                         f"('level k: available input P dBm, gain G dB'), found {len(levels)}")
    fig = figures_of(text)
    if "p1db_in_dbm" not in fig:
        raise InputError(f"{rel(path)}: no 'p1db_in_dbm = X' line")
    pin = np.array([p for _, p, _ in levels])
    gain = np.array([g for _, _, g in levels])
    if not (np.all(np.isfinite(pin)) and np.all(np.isfinite(gain)) and np.all(np.diff(pin) > 0)):
        raise InputError(f"{rel(path)}: the levels' input powers are not finite and rising")
    return pin, gain, fig["p1db_in_dbm"]


def switching_worst(run: Run) -> dict:
    """The worst change's phase against time (switching_worst.txt) and its figures (command.log,
    the output of the command bench switching).

    The log names the change ("worst change A/TA to B/TB: ...", code/trim); its
    settle_A_TA_B_TB_ns must be the
    bench's settle_ns, and the settle time read back from the file (the last sample after LE
    more than 3 degrees from final, as the deck takes it) must agree with it within 2 ps.
    """
    log = run.folder / "command.log"
    text = read_text(log)
    fig = figures_of(text)
    m = WORST_CHANGE.search(text)
    if not m:
        raise InputError(f"{rel(log)}: no line 'worst change A/TA to B/TB: ...' (a bench older than the "
                         "one that writes switching_worst.txt?)")
    a, ta, b, tb = int(m[1]), int(m[2]), int(m[3]), int(m[4])
    name = f"settle_{a}_{ta}_{b}_{tb}_ns"
    for key in (name, f"step_{a}_{ta}_{b}_{tb}_deg", "settle_ns"):
        if key not in fig:
            raise InputError(f"{rel(log)}: no '{key} = X' line")
    if abs(fig[name] - fig["settle_ns"]) > 1e-9:
        raise InputError(f"{rel(log)}: the change named worst ({a} to {b}, {fig[name]} ns) is not "
                         f"settle_ns ({fig['settle_ns']} ns)")
    path = run.folder / "switching_worst.txt"
    lines = read_text(path).splitlines()
    names = lines[0].split() if lines else []
    wanted = ("t_after_le_ns", "s21_phase_deg", "from_final_deg")
    if any(w not in names for w in wanted):
        raise InputError(f"{rel(path)}: header '{' '.join(names)}' lacks {', '.join(wanted)}")
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise InputError(f"{rel(path)}: a value is not a number") from None
    if data.ndim != 2 or data.shape[0] < 100 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise InputError(f"{rel(path)}: expected 100 or more rows of {len(names)} finite numbers")
    t, phase, dev = (data[:, names.index(w)] for w in wanted)
    if not np.all(np.diff(t) > 0) or t[0] >= 0 or t[-1] <= fig["settle_ns"]:
        raise InputError(f"{rel(path)}: time after LE is not rising from before LE to past the settle time")
    after = t >= 0
    off = after & (np.abs(dev) > LIMITS["settle_deg"])
    settle = float(t[np.flatnonzero(off)[-1]]) if off.any() else 0.0
    if abs(settle - fig["settle_ns"]) > 2e-3:
        raise InputError(f"{rel(path)}: settles at {settle:.3f} ns, but {rel(log)} says "
                         f"{fig['settle_ns']:.3f} ns")
    return {"a": f"{a}/{ta}", "b": f"{b}/{tb}", "t": t, "phase": np.degrees(np.unwrap(np.radians(phase))), "dev": dev,
            "settle": fig["settle_ns"], "step": fig[f"step_{a}_{ta}_{b}_{tb}_deg"]}


# ---------------------------------------------------------------- plotting

def new_figure(nrows: int = 1, ncols: int = 1, **kw):
    fig, axes = plt.subplots(nrows, ncols, figsize=SIZE_IN, dpi=DPI, **kw)
    return fig, axes


def write_png(fig, path: Path, title: str) -> None:
    """The figure as a palette PNG (PALETTE colours, no dithering), title and this script in its text."""
    fig.canvas.draw()
    rgb = Image.fromarray(np.asarray(fig.canvas.buffer_rgba())[..., :3])
    image = rgb.quantize(colors=PALETTE, method=Image.Quantize.MEDIANCUT, dither=Image.Dither.NONE)
    info = PngImagePlugin.PngInfo()
    info.add_text("Title", title.replace("\n", ", "))
    info.add_text("Software", SCRIPT)
    image.save(path, format="PNG", optimize=True, pnginfo=info)
    plt.close(fig)


def save(fig, path: Path, title: str, sources: list[Path]) -> None:
    """Title (two lines: what, then corner and view), footer naming this script and its inputs."""
    footer = f"{SCRIPT}, from " + ", ".join(rel(s) for s in sources)
    fig.text(0.995, 0.005, footer, ha="right", va="bottom", fontsize=6, color="0.4")
    fig.suptitle(title, fontsize=9.5)
    fig.tight_layout(rect=(0, 0.025, 1, 1))
    write_png(fig, path, title)


def code_colours(ax, fig):
    cmap = plt.get_cmap("viridis")
    bar = fig.colorbar(plt.cm.ScalarMappable(cmap=cmap, norm=plt.Normalize(0, ttd.N_CODES - 1)), ax=ax,
                       pad=0.01, fraction=0.05)
    bar.set_label("code", fontsize=8)
    bar.ax.tick_params(labelsize=7)
    return lambda k: cmap(k / (ttd.N_CODES - 1))


def style(ax, xlabel: str, ylabel: str) -> None:
    ax.set_xlabel(xlabel, fontsize=8)
    ax.set_ylabel(ylabel, fontsize=8)
    ax.tick_params(labelsize=7)
    ax.grid(True, linewidth=0.5, alpha=0.5)


def plot_group_delay(run: Run, states, out: Path) -> Path:
    fig, ax = new_figure()
    colour = code_colours(ax, fig)
    for k in sorted(states):
        f, tau = ttd.band_group_delay(states[k].f, states[k].s[:, 1, 0])
        ax.plot(f / 1e9, tau * 1e12, color=colour(k), linewidth=0.8)
    ax.set_xlim(ttd.BAND_HZ[0] / 1e9, ttd.BAND_HZ[1] / 1e9)
    style(ax, "frequency (GHz)", "group delay (ps)")
    path = out / "group_delay.png"
    save(fig, path, f"Group delay of the 32 states\n{run.label()}", [run.folder])
    return path


def plot_residual(runs: list[Run], states_of: dict, out: Path) -> Path:
    fig, ax = new_figure()
    for run in runs:
        _, f, r = ttd.residual_by_frequency(states_of[run.corner])
        rms = np.sqrt(np.mean(r ** 2, axis=0)) * 1e12
        j = int(np.argmax(rms))
        ax.plot(f / 1e9, rms, color=CORNER_COLOURS.get(run.corner), linewidth=1,
                label=f"{run.corner} ({run.vdd:g} V, {run.temp:g} C): worst {rms[j]:.3f} ps at {f[j] / 1e9:.1f} GHz")
    ax.axhline(LIMITS["residual_ps"], color="tab:red", linestyle="--", linewidth=1, label="limit 1.5 ps")
    ax.set_xlim(ttd.BAND_HZ[0] / 1e9, ttd.BAND_HZ[1] / 1e9)
    ax.set_ylim(0, 1.1 * max(LIMITS["residual_ps"], ax.get_ylim()[1]))
    style(ax, "frequency (GHz)", "residual, RMS over 32 states (ps)")
    ax.legend(fontsize=6.5, loc="upper left")
    views = sorted({run.view for run in runs})
    path = out / "residual.png"
    save(fig, path, "Group-delay residual about the best line through code 0, fitted at each frequency\n"
         f"{', '.join(run.corner for run in runs)}, {' and '.join(views)}", [runs[0].folder.parent])
    return path


def plot_s21(run: Run, states, out: Path) -> Path:
    fig, ax = new_figure()
    colour = code_colours(ax, fig)
    for k in sorted(states):
        net = states[k]
        ax.plot(net.f / 1e9, 20 * np.log10(np.abs(net.s[:, 1, 0])), color=colour(k), linewidth=0.8)
    worst = ttd.insertion_loss(states)
    ax.axhline(-LIMITS["loss_db"], color="tab:red", linestyle="--", linewidth=1, label="limit -18 dB")
    ax.set_xlim(*MAG_XLIM_GHZ)
    style(ax, "frequency (GHz)", "S21 (dB)")
    ax.legend(fontsize=7, loc="lower left", title=f"worst {-worst.value:.2f} dB, code {worst.code}, "
              f"{worst.freq_hz / 1e9:.2f} GHz", title_fontsize=7)
    path = out / "s21.png"
    save(fig, path, f"S21 of the 32 states\n{run.label()}", [run.folder])
    return path


def plot_trim(run: Run, untrimmed, trimmed, out: Path) -> Path:
    fig, axes = new_figure(1, 2, sharey=True)
    colour = code_colours(axes[1], fig)
    for ax, states, name in ((axes[0], untrimmed, "trim 0"), (axes[1], trimmed, "trimmed")):
        for k in sorted(states):
            net = states[k]
            ax.plot(net.f / 1e9, 20 * np.log10(np.abs(net.s[:, 1, 0])), color=colour(k), linewidth=0.8)
        err = ttd.amplitude_error(states)
        ax.set_xlim(*MAG_XLIM_GHZ)
        style(ax, "frequency (GHz)", "S21 (dB)" if ax is axes[0] else "")
        ax.set_title(f"{name}: RMS error {err.value:.2f} dB at {err.freq_hz / 1e9:.2f} GHz", fontsize=8)
    path = out / "trim.png"
    save(fig, path, f"S21 of the 32 states, untrimmed and trimmed\n{run.label()}", [run.folder])
    return path


def plot_match(run: Run, states, out: Path) -> Path:
    fig, axes = new_figure(1, 2, sharey=True)
    cmap = plt.get_cmap("viridis")
    for ax, port, name in ((axes[0], 1, "S11"), (axes[1], 2, "S22")):
        for k in sorted(states):
            net = states[k]
            db = 20 * np.log10(np.maximum(np.abs(net.s[:, port - 1, port - 1]), ttd.MAG_FLOOR))
            ax.plot(net.f / 1e9, db, color=cmap(k / (ttd.N_CODES - 1)), linewidth=0.8)
        worst = ttd.port_match(states, port)
        ax.axhline(LIMITS["match_db"], color="tab:red", linestyle="--", linewidth=1)
        ax.set_xlim(*MAG_XLIM_GHZ)
        ax.set_title(f"{name}: worst {worst.value:.2f} dB, code {worst.code}, {worst.freq_hz / 1e9:.2f} GHz",
                     fontsize=8)
        style(ax, "frequency (GHz)", f"{name} (dB)" if port == 1 else "")
    fig.subplots_adjust(left=0.1, right=0.87, bottom=0.15, top=0.82, wspace=0.08)
    bar = fig.colorbar(plt.cm.ScalarMappable(cmap=cmap, norm=plt.Normalize(0, ttd.N_CODES - 1)),
                       cax=fig.add_axes((0.89, 0.15, 0.02, 0.67)))
    bar.set_label("code", fontsize=8)
    bar.ax.tick_params(labelsize=7)
    path = out / "match.png"
    fig.text(0.01, 0.005, "dashed: limit -10 dB", fontsize=6, color="tab:red", va="bottom")
    footer = f"{SCRIPT}, from {rel(run.folder)}"
    fig.text(0.995, 0.005, footer, ha="right", va="bottom", fontsize=6, color="0.4")
    title = f"S11 and S22 of the 32 states\n{run.label()}"
    fig.suptitle(title, fontsize=9.5)
    write_png(fig, path, title)
    return path


def plot_compression(runs: list[Run], curves: dict, out: Path) -> Path:
    fig, ax = new_figure()
    for run in runs:
        pin, gain, p1db = curves[run.corner]
        ax.plot(pin, gain - gain[0], marker="o", markersize=2.5, linewidth=1,
                color=CORNER_COLOURS.get(run.corner),
                label=f"{run.corner} ({run.vdd:g} V, {run.temp:g} C): P1dB {p1db:+.2f} dBm, "
                      f"gain {gain[0]:.2f} dB at -10 dBm")
    ax.axhline(-1, color="0.3", linestyle=":", linewidth=1)
    ax.axvline(5, color="tab:red", linestyle="--", linewidth=1, label="limit: P1dB at least +5 dBm")
    style(ax, "available input power at 10 GHz (dBm)", "gain less its value at -10 dBm (dB)")
    ax.legend(fontsize=6.5, loc="lower left")
    views = sorted({run.view for run in runs})
    path = out / "compression.png"
    save(fig, path, "Compression at 10 GHz, code 15, transient\n"
         f"{', '.join(run.corner for run in runs)}, {' and '.join(views)}", [runs[0].folder.parent])
    return path


def plot_switching(run: Run, w: dict, out: Path) -> Path:
    fig, (top, bottom) = new_figure(2, 1, sharex=True)
    top.plot(w["t"], w["phase"], color="tab:blue", linewidth=1)
    style(top, "", "S21 phase, unwrapped (deg)")
    bottom.plot(w["t"], w["dev"], color="tab:blue", linewidth=1)
    for y in (-LIMITS["settle_deg"], LIMITS["settle_deg"]):
        bottom.axhline(y, color="tab:red", linestyle="--", linewidth=0.8)
    bottom.axvline(w["settle"], color="0.3", linestyle=":", linewidth=1)
    bottom.set_ylim(-4 * LIMITS["settle_deg"], 4 * LIMITS["settle_deg"])
    for ax in (top, bottom):
        ax.axvline(0, color="0.3", linewidth=0.8)
    bottom.text(w["settle"], 2.2 * LIMITS["settle_deg"], f"  within 3 deg from {w['settle']:.3f} ns",
                fontsize=7)
    style(bottom, "time after LE rises (ns); each point ends a one-period (200 ps) window",
          "from final (deg)")
    for ax in (top, bottom):
        ax.axvline(10, color="tab:red", linestyle="--", linewidth=0.8)
    bottom.set_xlim(-1, 10.5)                         # from just before LE to the 10 ns limit
    path = out / "switching.png"
    save(fig, path, f"S21 phase at 5 GHz after LE, worst change {w['a']} to {w['b']} "
         f"(step {w['step']:+.1f} deg)\n{run.label()}", [run.folder])
    return path


# ---------------------------------------------------------------- main

def parse(argv: list[str]) -> argparse.Namespace:
    p = argparse.ArgumentParser(prog=SCRIPT, description="The datasheet's plots from a sign-off run's output.")
    p.add_argument("--run", default=DEFAULT_RUN, help=f"the run's spec folder (default {DEFAULT_RUN})")
    p.add_argument("--out", default=DEFAULT_OUT, help=f"where the PNG files go (default {DEFAULT_OUT})")
    p.add_argument("--corner", default="tt", help="corner of the 32-state and switching plots (default tt)")
    p.add_argument("--corners", default=",".join(ALL_CORNERS),
                   help="corners of the residual and compression plots, with commas (default all five)")
    p.add_argument("--take", action="append", default=[], metavar="BENCH=SPEC_DIR",
                   help="read this bench's folders from another spec folder")
    return p.parse_args(argv)


def main(argv: list[str]) -> int:
    args = parse(argv)
    corners = [c for c in args.corners.split(",") if c]
    spec = {"sparams": Path(args.run), "compression": Path(args.run), "switching": Path(args.run),
            "trim": Path(args.run)}
    for item in args.take:
        bench, sep, folder = item.partition("=")
        if not sep or bench not in spec or not folder:
            print(f"{SCRIPT}: --take {item}: expected BENCH=SPEC_DIR, BENCH one of {', '.join(spec)}",
                  file=sys.stderr)
            return 2
        spec[bench] = Path(folder)
    if not corners:
        print(f"{SCRIPT}: --corners names no corner", file=sys.stderr)
        return 2
    out = Path(args.out)
    try:
        # Every input is read and checked before any plot is written.
        sp_runs = {c: Run(spec["sparams"], "sparams", c) for c in dict.fromkeys([args.corner, *corners])}
        states_of = {c: load_states(run) for c, run in sp_runs.items()}
        comp_runs = [Run(spec["compression"], "compression", c) for c in corners]
        curves = {run.corner: compression_curve(run) for run in comp_runs}
        sw_run = CommandRun(spec["switching"], "switching", sp_runs[args.corner])
        worst = switching_worst(sw_run)
        trim_run = CommandRun(spec["trim"], "trim", sp_runs[args.corner])
        try:
            untrimmed = ttd.load_run(trim_run.folder)
            trimmed = ttd.load_states({k: trim_run.folder / f"trimmed_code{k:02d}.s2p"
                                       for k in range(ttd.N_CODES)})
        except ValueError as exc:
            raise InputError(str(exc)) from exc
    except InputError as exc:
        print(f"{SCRIPT}: {exc}", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)
    main_run, states = sp_runs[args.corner], states_of[args.corner]
    written = [
        plot_group_delay(main_run, states, out),
        plot_residual([sp_runs[c] for c in corners], states_of, out),
        plot_s21(main_run, states, out),
        plot_match(main_run, states, out),
        plot_compression(comp_runs, curves, out),
        plot_switching(sw_run, worst, out),
        plot_trim(trim_run, untrimmed, trimmed, out),
    ]
    for path in written:
        print(f"{SCRIPT}: wrote {path} ({math.ceil(path.stat().st_size / 1024)} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
