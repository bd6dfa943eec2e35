#!/usr/bin/env python3
"""The model bench's figures: the model's group delay at 10 GHz against the whole chain's.

Usage: python3 benches/model_compare.py RUN_DIR

Reads, in RUN_DIR:
  chain_code00.dat ... chain_code31.dat   S_2_1 of fd_core at 9.95, 10.0, 10.05 GHz (model_chain.sp)
  model_sim.log                           the model's run (tb/fd_ttd_rnm_tb.sv): model_gd_ps C,
                                          its settling figures and model_done
  model_spdt.log, model_dpdt.log, model_gate.log, model_chain.log
                                          each deck's body_dev_mv (largest |body voltage|, mV)
Group delay of the chain: -(arg S21(10.05 GHz) - arg S21(9.95 GHz)) / (2 pi 100 MHz), the phase
difference taken as arg(S21(10.05) / S21(9.95)) (DR8; the same as the model's).
Prints each code's pair on a line without " = ", then
  gd_error_ps        largest |model - chain| over the 32 codes
  gd_error_code      the code where it is
  chain_rel_delay_ps, model_rel_delay_ps   code 31 against code 0
  model_worst_settle_ns, model_worst_from, model_worst_to, model_worst_step_deg, tau_g_ns
  and the model's settling time of each change that the switching bench runs
  body_dev_mv        largest |body voltage| at the operating points of every block deck and
                     of the chain in all 32 codes (R3-3), with body_dev_deck
A missing file, code or figure fails (exit 1).
"""

import math
import re
import sys
from pathlib import Path

import numpy as np


def fail(msg: str) -> None:
    print(f"model_compare.py: {msg}", file=sys.stderr)
    sys.exit(1)


def chain_gd_ps(path: Path) -> float:
    if not path.is_file():
        fail(f"{path} is missing")
    lines = path.read_text().split("\n")
    if lines[0].split() != ["frequency", "S_2_1", "S_2_1"]:
        fail(f"{path}: unexpected header")
    try:
        rows = np.array([[float(w) for w in ln.split()] for ln in lines[1:] if ln.strip()])
    except ValueError as err:
        fail(f"{path}: unparsed line ({err})")
    # ngspice's "sp lin 3" gives 9.95, 10.0 and 10.05 GHz; the middle point is not used
    if rows.shape != (3, 3) or abs(rows[0, 0] - 9.95e9) > 1e3 or abs(rows[2, 0] - 10.05e9) > 1e3:
        fail(f"{path}: expected S21 at 9.95, 10.0 and 10.05 GHz, got {rows.shape} values")
    lo, hi = rows[0, 1] + 1j * rows[0, 2], rows[2, 1] + 1j * rows[2, 2]
    return -np.angle(hi / lo) / (2 * math.pi * (rows[2, 0] - rows[0, 0])) * 1e12


BODY_DECKS = ["model_spdt", "model_dpdt", "model_gate", "model_chain"]


def body_dev_mv(run: Path) -> tuple[float, str]:
    """The largest body_dev_mv over the decks that hold switch cells, and that deck."""
    worst = (-1.0, "")
    for deck in BODY_DECKS:
        log = run / f"{deck}.log"
        if not log.is_file():
            fail(f"{log} is missing")
        vals = re.findall(r"^body_dev_mv = ([-+0-9.eE]+)\s*$", log.read_text(), re.M)
        if len(vals) != 1:
            fail(f"{log}: body_dev_mv missing or repeated")
        worst = max(worst, (float(vals[0]), deck))
    return worst


def main() -> None:
    if len(sys.argv) != 2:
        fail("usage: model_compare.py RUN_DIR")
    run = Path(sys.argv[1])
    log = run / "model_sim.log"
    if not log.is_file():
        fail(f"{log} is missing")
    text = log.read_text()
    if not re.search(r"^model_done$", text, re.M):
        fail(f"{log}: the model's run did not finish")
    model = {int(c): float(v) for c, v in re.findall(r"^model_gd_ps (\d+) = ([-+0-9.eE]+)$", text, re.M)}
    if sorted(model) != list(range(32)):
        fail(f"{log}: model group delays for {len(model)} codes, not 32")
    figs = dict(re.findall(r"^(model_\w+|tau_g_ns) = ([-+0-9.eE]+)$", text, re.M))
    need = ["model_tau_g_ns", "model_changes", "model_worst_from", "model_worst_to",
            "model_worst_step_deg", "model_worst_settle_ns"]
    missing = [n for n in need if n not in figs]
    if missing:
        fail(f"{log}: {', '.join(missing)} missing")
    if int(float(figs["model_changes"])) != 992:
        fail(f"{log}: the model ranked {figs['model_changes']} changes, not 992")

    chain = {c: chain_gd_ps(run / f"chain_code{c:02d}.dat") for c in range(32)}
    err = {c: model[c] - chain[c] for c in range(32)}
    worst = max(err, key=lambda c: abs(err[c]))
    for c in range(32):
        print(f"code {c:2d}: model {model[c]:9.4f} ps, chain {chain[c]:9.4f} ps, model - chain {err[c]:+.6f} ps")
    print(f"gd_error_ps = {abs(err[worst]):.6f}")
    print(f"gd_error_code = {worst}")
    print(f"chain_rel_delay_ps = {chain[31] - chain[0]:.4f}")
    print(f"model_rel_delay_ps = {model[31] - model[0]:.4f}")
    for name in ["model_worst_settle_ns", "model_worst_from", "model_worst_to", "model_worst_step_deg"]:
        print(f"{name} = {figs[name]}")
    print(f"tau_g_ns = {figs['model_tau_g_ns']}")
    for name, value in sorted(figs.items()):
        if name.startswith("model_settle_"):
            print(f"{name} = {value}")
    dev, deck = body_dev_mv(run)
    print(f"body_dev_mv = {dev:.6g}")
    print(f"body_dev_deck: {deck}")


if __name__ == "__main__":
    main()
