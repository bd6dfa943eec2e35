#!/usr/bin/env python3
"""Bench switching's frames and figures (benches/switching.sh: one chain transient a corner).

Usage:
  python3 benches/switching.py list TABLE                      the fixed changes, "A TA B TB" lines
  python3 benches/switching.py deck TABLE MODEL_LOG OUT_INC OUT_LIST
                                                               the stimulus of the transient
  python3 benches/switching.py figures RUN_DIR TABLE           the figures, from the run's files

TABLE is the tt trim table (benches/trim_table_tt.txt, "code trim" lines; rf/trim.py reads it).
A state is (code, trim); reset gives (0, 0). The transient loads these states in turn, one
8-bit frame (T2 T1 T0 D4 ... D0, MSB first) every 190 ns, and every load is a measured change
from the state before it:
  trim 0       21 0 1 0 31 10 31 0 15 16 15 at trim 0: the ten changes of review DR1
               (0-21, 21-0, 0-1, 1-0, 0-31, 31-10, 10-31, 31-0, 15-16, 16-15) and 0-15 between them
  mode         (15, 0) to (0, tab 0): from trim 0 into the calibrated mode
  calibrated   the same eleven codes, each at its trim from TABLE (review R6-1)
  trim only    (15, tab 15) to (15, tab 15 ^ 7): every attenuator bit toggles, the code held
  model worst  the model's worst change of either mode (tb/fd_ttd_rnm_tb.sv +only=changes,
               model_worst_* in MODEL_LOG), with a load of its start state before it when the
               transient is not already there; left out when it is one of the changes above
Frame k starts at 20 + 190 k ns: SDI holds bit b over [20 b, 20 b + 20] ns of the frame, SCLK
rises 5 ns into each bit and falls 10 ns later, LE rises at 170 ns (LE k at 190 + 190 k ns) and
falls at 180 ns, 50 ps edges; RST_N falls at 2 ns and rises at 10 ns. The tone's envelope ramps
on over LE - 4 ... LE - 3.5 ns (the source's phase is 0 there: every LE is a whole number of
periods from it, as in the model's reading) and off over LE + 10.5 ... LE + 11 ns of every load.
The phase after LE + 8 ns was within 0.003 degrees of its value at LE + 15 ... 19 ns in the
slowest change of the former three-bench arrangement (21 to 0 at ss_cold, 2.48 ns), so the final
span moved from LE + 15 ... 19 ns to LE + 8 ... 10 ns and the tone runs 15 ns a change, not 25.
The expected state (code + 32 trim) is a level `want` that steps at each frame's start, so that
the deck's B-sources decode it with benches/fd_decode.spice, the decode of every deck.

S21 phase at 5 GHz (the reading of the switching rows, on the 1 ps grid of the deck's slices):
  - a sliding one-period DFT (200 samples) of v(rfb) against the same DFT of the source's EMF,
    each value at the end of its window, from 3 ns before LE to LE + 10 ns;
  - final phase: the mean of the unit phasors over LE + 8 ... LE + 10 ns; the phase before LE:
    the same over the windows ending up to 100 ps before LE;
  - settle time: from LE's rising edge at the pin (the first sample above vdd/2) to the last
    sample more than 3 degrees from final (0 if none); a change still off after LE + 8 ns fails
    the bench (its time could not be read).
Whole circuit: the phase of each of codes 0, 1, 16 and 31 at trim 0 (their loads in the trim-0
part) by one DFT over LE + 8 ... LE + 10 ns (10 periods) of v(rfb) against the EMF, steady
within 1 degree between the window's halves; each change against code 0 less the same change
from the .ac at 5 GHz, wrapped to +-180 degrees, is a gap (ps).
A missing file, change or figure, a grid that is not the expected one, a value that is not
finite or a log line that does not parse fails (exit 1).
"""

from __future__ import annotations

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from rf.trim import read_table  # noqa: E402

FRAME_NS = 190
FIRST_NS = 20             # the first frame's start
LE_IN_FRAME_NS = 170
DT = 1e-12                # the slices' grid (tran step, linearize)
N_WIN = 200               # one period of 5 GHz on that grid
F_TONE = 5e9
LIMIT_DEG = 3.0
SLICE_BEFORE, SLICE_AFTER = 3500, 10300   # samples of a slice before and after the nominal LE
FINAL_NS, END_NS = 8, 10                  # the final phase's span after LE
TRIM0_CODES = [21, 0, 1, 0, 31, 10, 31, 0, 15, 16, 15]
DR1 = [(0, 21), (21, 0), (0, 1), (1, 0), (0, 31), (31, 10), (10, 31), (31, 0), (15, 16), (16, 15)]
TONE_CODES = (0, 1, 16, 31)


def fail(msg: str) -> None:
    print(f"switching.py: {msg}", file=sys.stderr)
    sys.exit(1)


def le_ns(k: int) -> int:
    return FIRST_NS + FRAME_NS * k + LE_IN_FRAME_NS


def name(s: tuple[int, int]) -> str:
    return f"{s[0]}/{s[1]}"


def key(a: tuple[int, int], b: tuple[int, int]) -> str:
    return f"{a[0]}_{a[1]}_{b[0]}_{b[1]}"


def fixed_loads(tab: dict[int, int]) -> list[tuple[tuple[int, int], str]]:
    """The loads before the model's worst change: (state, role of the change into it)."""
    loads = []
    prev = 0
    for c in TRIM0_CODES:
        loads.append(((c, 0), "DR1, trim 0" if (prev, c) in DR1 else "trim 0, to the start of 15-16"))
        prev = c
    loads.append(((0, tab[0]), "into the calibrated mode"))
    prev = 0
    for c in TRIM0_CODES:
        loads.append(((c, tab[c]), "DR1, calibrated" if (prev, c) in DR1 else "calibrated, to the start of 15-16"))
        prev = c
    loads.append(((15, tab[15] ^ 7), "trim only (every attenuator bit toggles)"))
    return loads


def changes_of(loads) -> list[tuple[tuple[int, int], tuple[int, int], str]]:
    out, prev = [], (0, 0)
    for s, role in loads:
        out.append((prev, s, role))
        prev = s
    return out


def model_worst(log: Path) -> tuple[tuple[int, int], tuple[int, int], dict]:
    figs = log_figures(log, ["model_worst_from", "model_worst_from_trim", "model_worst_to",
                             "model_worst_to_trim", "model_worst_mode", "model_worst_settle_ns"])
    a = (int(figs["model_worst_from"]), int(figs["model_worst_from_trim"]))
    b = (int(figs["model_worst_to"]), int(figs["model_worst_to_trim"]))
    return a, b, figs


def all_loads(tab: dict[int, int], worst) -> list[tuple[tuple[int, int], str]]:
    loads = fixed_loads(tab)
    a, b = worst
    if any((p, s) == (a, b) for p, s, _ in changes_of(loads)):
        return loads
    if loads[-1][0] != a:
        loads.append((a, "to the start of the model's worst change"))
    loads.append((b, "the model's worst change"))
    return loads


def log_figures(path: Path, names: list[str]) -> dict[str, float]:
    if not path.is_file():
        fail(f"{path} is missing")
    text = path.read_text()
    out = {}
    for n in names:
        m = re.findall(rf"^{re.escape(n)} = (\S+)\s*$", text, re.M)
        if len(m) != 1:
            fail(f"{path}: {len(m)} lines '{n} = X'")
        try:
            out[n] = float(m[0])
        except ValueError:
            fail(f"{path}: '{n} = {m[0]}' is not a number")
        if not math.isfinite(out[n]):
            fail(f"{path}: {n} is not finite")
    return out


def pwl(points: list[tuple[float, str]]) -> str:
    """A PWL's points (time in ns, value) on continuation lines."""
    words = [f"{t:.3f}n {v}" for t, v in points]
    return "\n".join("+ " + " ".join(words[i:i + 6]) for i in range(0, len(words), 6))


def deck(tab: dict[int, int], log: Path, out_inc: Path, out_list: Path) -> None:
    a, b, _ = model_worst(log)
    loads = all_loads(tab, (a, b))
    n = len(loads)
    # SCLK, SDI, LE, the tone's envelope and the expected state
    sclk, sdi, le, env, want = [(0.0, "0")], [(0.0, "0")], [(0.0, "0")], [(0.0, "0")], [(0.0, "0")]
    bit_prev = 0
    want_prev = 0
    for k, ((code, trim), _) in enumerate(loads):
        f0 = FIRST_NS + FRAME_NS * k
        word = (trim << 5) | code
        for i in range(8):
            bit = (word >> (7 - i)) & 1
            if bit != bit_prev:
                t = f0 + 20 * i
                sdi += [(t - 0.025, "{vdd}" if bit_prev else "0"), (t + 0.025, "{vdd}" if bit else "0")]
                bit_prev = bit
            t = f0 + 20 * i + 5
            sclk += [(t - 0.025, "0"), (t + 0.025, "{vdd}"), (t + 9.975, "{vdd}"), (t + 10.025, "0")]
        t = le_ns(k)
        le += [(t - 0.025, "0"), (t + 0.025, "{vdd}"), (t + 9.975, "{vdd}"), (t + 10.025, "0")]
        env += [(t - 4, "0"), (t - 3.5, "1"), (t + 10.5, "1"), (t + 11, "0")]
        want += [(f0, str(want_prev)), (f0 + 0.001, str(word))]
        want_prev = word
    lines = [
        f"* {n} loads (benches/switching.py): " + " ".join(name(s) for s, _ in loads),
        "Vrst rst_n 0 pwl(0 {vdd} 1.975n {vdd} 2.025n 0 9.975n 0 10.025n {vdd})",
        "Vsclk sclk 0 pwl(\n" + pwl(sclk) + ")",
        "Vsdi sdi 0 pwl(\n" + pwl(sdi) + ")",
        "Vle le_pin 0 pwl(\n" + pwl(le) + ")",
        "Venv env 0 pwl(\n" + pwl(env) + ")",
        "Vwant want 0 pwl(\n" + pwl(want) + ")",
    ]
    out_inc.write_text("\n".join(lines) + "\n")
    out_list.write_text("".join(f"{p[0]} {p[1]} {s[0]} {s[1]}\n" for p, s, _ in changes_of(loads)))


def read_slice(path: Path) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    if not path.is_file():
        fail(f"{path} is missing")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    want = ["time_s", "time_s", "vo", "vs", "vle"]
    if names != want:
        fail(f"{path}: header {names} is not {want}")
    try:
        rows = np.array([[float(w) for w in ln.split()] for ln in lines[1:] if ln.strip()])
    except ValueError as err:
        fail(f"{path}: unparsed line ({err})")
    if rows.ndim != 2 or rows.shape[1] != 5 or not np.all(np.isfinite(rows)):
        fail(f"{path}: {rows.shape} values, or one not finite")
    t = rows[:, 0]
    if rows.shape[0] != SLICE_BEFORE + SLICE_AFTER + 1 or np.max(np.abs(np.diff(t) - DT)) > 1e-15:
        fail(f"{path}: not the 1 ps grid of a slice ({rows.shape[0]} rows)")
    return t, {"vo": rows[:, 2], "vs": rows[:, 3], "vle": rows[:, 4]}


def phasor(v: np.ndarray, t: np.ndarray) -> complex:
    """A sin(wt + p) gives sum(v sin) ~ A cos(p), sum(v cos) ~ A sin(p): phasor sum(v sin) + j sum(v cos)."""
    w = 2 * math.pi * F_TONE
    return complex(np.sum(v * np.sin(w * t)), np.sum(v * np.cos(w * t)))


def settle(t: np.ndarray, w: dict[str, np.ndarray], vh: float):
    """(settle time from LE in s, phase step in degrees, still off after LE + 15 ns, t, phase, offset)."""
    above = np.flatnonzero(w["vle"] > vh)
    if above.size == 0:
        fail("LE does not rise in a slice")
    ile = int(above[0])
    ia, ib = ile - 3000, ile + END_NS * 1000
    a0 = ia - N_WIN
    if a0 < 0 or ib >= t.size:
        fail(f"a slice does not hold LE - 3.2 ns ... LE + {END_NS} ns")
    tt, o, s = t[a0:ib + 1], w["vo"][a0:ib + 1], w["vs"][a0:ib + 1]
    om = 2 * math.pi * F_TONE

    def window(v: np.ndarray) -> np.ndarray:
        rs = np.concatenate([[0.0], np.cumsum(v * np.sin(om * tt))])
        rc = np.concatenate([[0.0], np.cumsum(v * np.cos(om * tt))])
        return (rs[N_WIN + 1:] - rs[1:-N_WIN]) + 1j * (rc[N_WIN + 1:] - rc[1:-N_WIN])

    zr = window(o) / window(s)
    tz = tt[N_WIN:]
    kle = ile - ia
    kf1 = kle + FINAL_NS * 1000
    zf = np.mean(zr[kf1:] / np.abs(zr[kf1:]))
    zp = np.mean(zr[:kle - 100 + 1] / np.abs(zr[:kle - 100 + 1]))
    step = math.degrees(np.angle(zf / zp))
    dev = np.degrees(np.angle(zr[kle:] / zf))
    off = np.flatnonzero(np.abs(dev) > LIMIT_DEG)
    curve = ((tz - t[ile]) * 1e9, np.degrees(np.angle(zr)), np.degrees(np.angle(zr / zf)))
    if off.size == 0:
        return 0.0, step, False, curve
    last = int(off[-1])
    return float(tz[kle + last] - t[ile]), step, last + 1 > kf1 - kle, curve


def tone_phase(t: np.ndarray, w: dict[str, np.ndarray], k: int) -> tuple[float, float, float]:
    """(phase in degrees, |S21| in dB, drift between the halves) over LE + 8 ... LE + 10 ns."""
    i1 = SLICE_BEFORE + FINAL_NS * 1000
    i2 = SLICE_BEFORE + END_NS * 1000
    im = (i1 + i2) // 2
    tt, o, s = t[i1:i2], w["vo"][i1:i2], w["vs"][i1:i2]
    if abs(tt[0] - (le_ns(k) + FINAL_NS) * 1e-9) > 0.5e-12:
        fail(f"load {k}: the whole-circuit window does not start at LE + {FINAL_NS} ns")
    z = phasor(o, tt) / phasor(s, tt)
    za = phasor(o[:im - i1], tt[:im - i1]) / phasor(s[:im - i1], tt[:im - i1])
    zb = phasor(o[im - i1:], tt[im - i1:]) / phasor(s[im - i1:], tt[im - i1:])
    return math.degrees(np.angle(z)), 20 * math.log10(2 * abs(z)), math.degrees(np.angle(zb / za))


def wrap(d: float) -> float:
    return (d + 180) % 360 - 180


def figures(run: Path, tab: dict[int, int]) -> None:
    a, b, mfig = model_worst(run / "model_rank.log")
    loads = all_loads(tab, (a, b))
    changes = changes_of(loads)
    listed = (run / "changes.txt").read_text().split("\n") if (run / "changes.txt").is_file() else []
    if [ln for ln in listed if ln.strip()] != [f"{p[0]} {p[1]} {s[0]} {s[1]}" for p, s, _ in changes]:
        fail("changes.txt is not the changes of this bench's loads (was the deck made from another model run?)")
    model = log_figures(run / "model_list.log", [f"model_settle_{key(p, s)}_ns" for p, s, _ in changes])
    tran_log = (run / "switching_tran.log").read_text()
    if len(re.findall(r"^load \d+: state \d+/\d+ read back$", tran_log, re.M)) != len(loads):
        fail("switching_tran.log: not every load was read back")
    vh = log_figures(run / "switching_tran.log", ["vdd_read"])["vdd_read"] / 2

    chain, worst, curve_w = {}, None, None
    phases = {}
    for k, (p, s, role) in enumerate(changes):
        t, w = read_slice(run / f"slice_{k:02d}.dat")
        ts, step, late, curve = settle(t, w, vh)
        if not (math.isfinite(ts) and math.isfinite(step)):
            fail(f"change {name(p)} to {name(s)}: no finite figure")
        ms = model[f"model_settle_{key(p, s)}_ns"]
        chain[k] = ts * 1e9
        print(f"change {k:2d}, {name(p)} to {name(s)} ({role}): chain {ts * 1e9:.4f} ns, "
              f"model {ms:.4f} ns, model - chain {ms - ts * 1e9:+.4f} ns, step {step:+.3f} deg")
        print(f"settle_{key(p, s)}_ns = {ts * 1e9:.4f}")
        print(f"step_{key(p, s)}_deg = {step:.3f}")
        print(f"model_settle_{key(p, s)}_ns = {ms:.4f}")
        if late:
            fail(f"change {name(p)} to {name(s)} is still more than 3 degrees off after LE + {FINAL_NS} ns: "
                 "this bench cannot time it")
        if worst is None or ts * 1e9 > chain[worst]:
            worst, curve_w = k, curve
        if s[1] == 0 and role.startswith(("DR1, trim 0", "trim 0")) and s[0] in TONE_CODES and s[0] not in phases:
            phases[s[0]] = tone_phase(t, w, k)
    p, s, _ = changes[worst]
    print(f"settle_ns = {chain[worst]:.4f}")
    print(f"worst change {name(p)} to {name(s)}: S21 phase against time after LE in switching_worst.txt")
    t_ns, ph, dev = curve_w
    keep = (t_ns >= -3.0) & (t_ns <= END_NS)
    with open(run / "switching_worst.txt", "w") as fh:
        fh.write(" t_after_le_ns s21_phase_deg from_final_deg\n")
        for row in zip(t_ns[keep], ph[keep], dev[keep]):
            fh.write(" ".join(f"{x:.8e}" for x in row) + "\n")
    for mode, cond in (("trim0", lambda c: c[1][1] == 0 and c[0][1] == 0),
                       ("calibrated", lambda c: c[2].startswith(("DR1, calibrated", "calibrated")))):
        ks = [k for k, c in enumerate(changes) if cond(c)]
        kw = max(ks, key=lambda k: chain[k])
        print(f"settle_{mode}_ns = {chain[kw]:.4f}")
        print(f"slowest change of mode {mode}: {name(changes[kw][0])} to {name(changes[kw][1])}")

    # whole circuit
    for c in TONE_CODES:
        if c not in phases:
            fail(f"no load of code {c} at trim 0 for the whole-circuit row")
    ac = log_figures(run / "switching_ac.log", [f"ac_phase_{c}" for c in TONE_CODES])
    k_ps = 1e12 / (360 * F_TONE)          # ps per degree at 5 GHz: delay = -phase/omega
    for c in TONE_CODES:
        ph_deg, gain, drift = phases[c]
        print(f"tran_phase_{c}: {ph_deg:.4f} deg, S21 {gain:.3f} dB, drift between the window's halves {drift:.4f} deg")
        if not abs(drift) < 1:
            fail(f"code {c}: the output was not steady (within 1 degree) in its window")
    worst_gap = 0.0
    for c in TONE_CODES[1:]:
        dt = wrap(phases[c][0] - phases[0][0])
        da = wrap(ac[f"ac_phase_{c}"] - ac["ac_phase_0"])

        def branch(ps: float) -> float:
            return ps + 200 * round((c * 3.125 - ps) / 200)
        gap = -wrap(dt - da) * k_ps
        print(f"tran_change_{c}_ps = {branch(-dt * k_ps):.4f}")
        print(f"ac_change_{c}_ps = {branch(-da * k_ps):.4f}")
        print(f"gap_{c}_ps = {gap:.4f}")
        worst_gap = max(worst_gap, abs(gap))
    print(f"phase_delay_error_ps = {worst_gap:.4f}")

    # the model
    err = max(range(len(changes)), key=lambda k: abs(model[f"model_settle_{key(changes[k][0], changes[k][1])}_ns"] - chain[k]))
    p, s, _ = changes[err]
    print(f"model_switching_error_ns = {abs(model[f'model_settle_{key(p, s)}_ns'] - chain[err]):.4f}")
    print(f"model_switching_error_change: {name(p)} to {name(s)}")
    for nm, v in (("from", p[0]), ("from_trim", p[1]), ("to", s[0]), ("to_trim", s[1])):
        print(f"model_switching_error_{nm} = {v}")
    kw = [k for k, c in enumerate(changes) if (c[0], c[1]) == (a, b)]
    if not kw:
        fail("the model's worst change is not among the loads")
    print(f"model_worst: {name(a)} to {name(b)}, mode {'calibrated' if mfig['model_worst_mode'] else 'trim 0'}")
    for nm, v in (("from", a[0]), ("from_trim", a[1]), ("to", b[0]), ("to_trim", b[1])):
        print(f"model_worst_{nm} = {v}")
    print(f"model_worst_settle_ns = {mfig['model_worst_settle_ns']:.4f}")
    print(f"chain_worst_settle_ns = {chain[kw[0]]:.4f}")
    print(f"model_worst_mode = {int(mfig['model_worst_mode'])}")

    # bodies: the block and paths decks' operating points and each start state in the transient
    decks = ["model_spdt", "model_dpdt", "model_atten", "model_paths_spdt", "model_paths_dpdt",
             "model_paths_atten", "switching_tran"]
    dev, where = 0.0, ""
    for d in decks:
        v = log_figures(run / f"{d}.log", ["body_dev_mv"])["body_dev_mv"]
        if v >= dev:
            dev, where = v, d
    print(f"body_dev_mv = {dev:.6g}")
    print(f"body_dev_deck: {where}")


def main() -> None:
    args = sys.argv[1:]
    if len(args) == 2 and args[0] == "list":
        for p, s, _ in changes_of(fixed_loads(read_table(args[1]))):
            print(f"{p[0]} {p[1]} {s[0]} {s[1]}")
    elif len(args) == 5 and args[0] == "deck":
        deck(read_table(args[1]), Path(args[2]), Path(args[3]), Path(args[4]))
    elif len(args) == 3 and args[0] == "figures":
        figures(Path(args[1]), read_table(args[2]))
    else:
        fail("usage: switching.py list TABLE | deck TABLE MODEL_LOG OUT_INC OUT_LIST | figures RUN_DIR TABLE")


if __name__ == "__main__":
    main()
