#!/usr/bin/env python3
"""Generator of the datasheet's and the README's tables from one sign-off run.

    python3 benches/datasheet_tables.py --name "RUN NAME" [--run RUN_DIR] [--cells DIR ...]
                                        [--datasheet docs/datasheet.md] [--readme README.md]

RUN_DIR is what `signoff run signoff/faithfuldelay.toml` leaves (default
build/signoff/faithfuldelay): spec/values.csv (row, where, value, unit, netlist), spec/table.md
(signoff's status of every row) and one folder a bench and corner, spec/BENCH/CORNER, with the
bench's log (run.log, post.log or command.log: "name = number" lines). --cells names the drawn
cells' own runs (default build/signoff/fd_spdt_sw and build/signoff/fd_dpdt_sw), whose
report.json gives each cell's area. The rows, their limits and units come from the
configuration (signoff/faithfuldelay.toml and the locked limits it includes).

Each table is written between the lines
    <!-- generated: NAME (benches/datasheet_tables.py) -->
    <!-- end generated: NAME -->
of the datasheet or the README, replacing what was there, and names the run (--name) on its
first line; nothing outside those lines is touched. Tables:
  datasheet  spec       the specification's rows: limit, tt, worst corner (with its code and
                        frequency where the sparams post script names them), status, view
             corners    the main figures at each corner
             mismatch   the mismatch samples: least, greatest, mean, sample sigma
             project    every project row (block budgets, model, logic, stretch targets): tt,
                        worst, status
             model      the model's figures at each corner (benches model, switching)
             logic      fd_ctrl's flow and gate-level figures
             area       the drawn cells' size and area
             atten      the attenuator block's figures at each corner (benches atten_ac and atten_block)
             trim       untrimmed and trimmed figures side by side at each corner (benches
                        sparams and trim), and the tt trim table (the trim bench's at tt)
  README     results    the specification's rows, tt and worst, status
A figure that is a lower bound at a corner (LOWER_BOUND: the idle supply current at ff_hot) says
so: "at least" before it in a row's worst corner, and in the corner table's row name.
Every figure is marked with its view: extracted (the drawn switch cells extracted, placed back
in the chain), model (the real-number model), or the logic's (RTL, routed netlist).
Exits 1 with a message naming the file when an input is missing or cannot be parsed, or a
marker pair is missing; writes nothing then.
"""

from __future__ import annotations

import argparse
import csv
import json
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from datasheet_plots import ROOT, InputError, figures_of, read_text, rel  # noqa: E402

SCRIPT = "benches/datasheet_tables.py"
CONFIG = ROOT / "signoff/faithfuldelay.toml"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
LOGS = ("post.log", "run.log", "command.log")
# sparams figures whose worst code and frequency the post script prints (figure -> prefix)
WHERE = {"gd_residual_ps": "gd_residual", "il_max_db": "il_max", "s11_max_db": "s11_max",
         "s22_max_db": "s22_max", "amp_rms_db": "amp_rms"}
# figures that are lower bounds at some corners (figure -> corners): bench supply at ff_hot takes
# the standard cells' leakage from the slow 1.35 V, 125 C Liberty, since the kit has no fast
# Liberty at 125 C (benches/leakage.sh), so the fast process's leakage is left out there
LOWER_BOUND = {"supply.idd_ua": ("ff_hot",)}


# ---------------------------------------------------------------- the run

def load_config() -> dict:
    """The configuration with its includes: rows by name, in order, and the benches."""
    def read(path: Path) -> dict:
        try:
            return tomllib.loads(read_text(path))
        except tomllib.TOMLDecodeError as exc:
            raise InputError(f"{rel(path)}: {exc}") from exc
    main = read(CONFIG)
    rows, locked = [], set()
    if "include" in main:
        inc = read(ROOT / main["include"])
        rows += inc.get("spec", [])
        locked = {r["name"] for r in inc.get("spec", [])}
    rows += main.get("spec", [])
    return {"rows": rows, "locked": locked}


class Run:
    def __init__(self, folder: Path):
        self.folder = folder
        self.spec = folder / "spec"
        self.values: dict[str, dict[str, float]] = {}
        text = read_text(self.spec / "values.csv")
        reader = csv.DictReader(text.splitlines())
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise InputError(f"{rel(self.spec / 'values.csv')}: unexpected columns {reader.fieldnames}")
        for line in reader:
            try:
                value = float(line["value"])
            except ValueError as exc:
                raise InputError(f"{rel(self.spec / 'values.csv')}: row {line['row']} at {line['where']}: "
                                 f"value {line['value']!r}") from exc
            self.values.setdefault(line["row"], {})[line["where"]] = value
        self.status = self._statuses()
        self._logs: dict[tuple[str, str], dict[str, float]] = {}

    def _statuses(self) -> dict[str, str]:
        """signoff's status of each row, by the row's 'about' text, from spec/table.md."""
        out = {}
        path = self.spec / "table.md"
        for line in read_text(path).splitlines()[2:]:
            cells = [c.strip() for c in re.split(r"(?<!\\)\|", line.strip())[1:-1]]
            if len(cells) != 8:
                raise InputError(f"{rel(path)}: a row without 8 columns: {line[:80]}")
            out[cells[0].replace("\\|", "|")] = cells[7]
        return out

    def figures(self, bench: str, corner: str) -> dict[str, float]:
        """Every 'name = number' line of the bench's logs at that corner."""
        key = (bench, corner)
        if key not in self._logs:
            folder = self.spec / bench / corner
            if not folder.is_dir():
                raise InputError(f"{rel(folder)}: no such run folder")
            found: dict[str, float] = {}
            for log in LOGS:
                if (folder / log).is_file():
                    found.update(figures_of(read_text(folder / log)))
            if not found:
                raise InputError(f"{rel(folder)}: no figure in {', '.join(LOGS)}")
            self._logs[key] = found
        return self._logs[key]

    def figure(self, bench: str, corner: str, name: str) -> float:
        found = self.figures(bench, corner)
        if name not in found:
            raise InputError(f"{rel(self.spec / bench / corner)}: no figure {name}")
        return found[name]

    def row(self, name: str) -> dict[str, float]:
        if name not in self.values:
            raise InputError(f"{rel(self.spec / 'values.csv')}: no row {name}")
        return self.values[name]


# ---------------------------------------------------------------- formatting

def num(x: float, digits: int = 4) -> str:
    """Four significant figures; small figures in e-notation (model round-off)."""
    if x == int(x) and abs(x) >= 1:
        return str(int(x))                      # counts (cases, cells, failures)
    if x == 0:
        return "0"
    if abs(x) < 1e-3:
        return f"{x:.1e}"
    return f"{x:.{max(digits - 1 - int(math.floor(math.log10(abs(x)))), 0)}f}"


def limit_text(row: dict) -> str:
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}{unit}")
    return " and ".join(parts) or "printed"


def worst_of(row: dict, values: dict[str, float]) -> tuple[str, float]:
    """The corner whose value lies nearest the row's bound (max rows: largest; min rows: least)."""
    corners = {w: v for w, v in values.items() if " sample " not in w}
    if not corners:
        raise InputError(f"row {row['name']}: no corner value")
    pick = max if "max" in row else min
    where = pick(corners, key=corners.get)
    return where, corners[where]


def status_of(run: Run, row: dict) -> str:
    about = row.get("about", row["name"])
    if about not in run.status:
        raise InputError(f"{rel(run.spec / 'table.md')}: no row '{about[:60]}'")
    return run.status[about]


def where_text(run: Run, row: dict, corner: str) -> str:
    bench, figure = row["figure"].split(".")
    if bench == "sparams" and figure in WHERE:
        f = run.figures("sparams", corner)
        p = WHERE[figure]
        if f"{p}_worst_code" in f and f"{p}_worst_ghz" in f:
            return f"{corner}, code {int(f[p + '_worst_code'])}, {f[p + '_worst_ghz']:.2f} GHz"
    return corner


def table(head: list[str], body: list[list[str]]) -> list[str]:
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    lines += ["| " + " | ".join(c.replace("|", "\\|") for c in cells) + " |" for cells in body]
    return lines


# ---------------------------------------------------------------- the tables

def view_of(row: dict) -> str:
    bench = row["figure"].split(".")[0]
    if bench == "model" or row["name"].startswith("model_"):
        return "model against extracted"
    if bench == "logic":
        return "RTL"
    if bench in ("flow", "gate_level"):
        return "routed fd_ctrl"
    if bench == "coil":
        return "coil model"
    return "extracted"


def spec_rows(run: Run, cfg: dict, locked: bool) -> list[list[str]]:
    body = []
    for row in cfg["rows"]:
        if (row["name"] in cfg["locked"]) != locked or "samples" in row:
            continue
        values = run.row(row["name"])
        unit = f" {row['unit']}" if row.get("unit") else ""
        tt = f"{num(values['tt'])}{unit}" if "tt" in values else "(not at tt)"
        corner, worst = worst_of(row, values)
        only = row.get("corners")
        bound = "at least " if corner in LOWER_BOUND.get(row["figure"], ()) else ""
        worst_text = (f"{bound}{num(worst)}{unit} ({where_text(run, row, corner)})"
                      if not only or len(only) > 1 else f"{only[0]} only")
        kind = "stretch: " if row.get("stretch") else ""
        body.append([f"{kind}{row.get('about', row['name'])}" if locked else f"`{row['name']}`",
                     limit_text(row), tt, worst_text, status_of(run, row), view_of(row)])
    return body


def make_spec(run: Run, cfg: dict) -> list[str]:
    return table(["row", "limit", "typical (tt)", "worst corner", "status (signoff)", "view"],
                 spec_rows(run, cfg, locked=True))


def make_project(run: Run, cfg: dict) -> list[str]:
    return table(["row", "limit", "typical (tt)", "worst corner", "status (signoff)", "view"],
                 spec_rows(run, cfg, locked=False))


def make_readme(run: Run, cfg: dict) -> list[str]:
    body = [[cells[0], cells[1], cells[2], cells[3], cells[4]] for cells in spec_rows(run, cfg, locked=True)]
    return table(["row", "limit", "typical (tt)", "worst corner", "status (signoff)"], body)


def make_corners(run: Run) -> list[str]:
    def per(name, fmt=num):
        values = run.row(name)
        return [fmt(values[c]) if c in values else "" for c in CORNERS]

    def at(bench, figure, fmt=num):
        return [fmt(run.figure(bench, c, figure)) for c in CORNERS]

    def settle(c):
        f = run.figures("switching", c)
        changes = {k: v for k, v in f.items() if re.fullmatch(r"settle_\d+_\d+_\d+_\d+_ns", k)}
        if not changes:
            raise InputError(f"{rel(run.spec / 'switching' / c)}: no settle_A_TA_B_TB_ns figure")
        k = max(changes, key=changes.get)
        a, ta, b, tb = k.split("_")[1:5]
        return f"{num(changes[k])} ({a}/{ta} to {b}/{tb})"

    rel_delay = run.row("relative_delay")
    supply = []
    for c in CORNERS:
        f = run.figures("supply", c)
        supply.append(num(f["idd_ua"]) if "idd_ua" in f else "")
    body = [
        ["supply, temperature"] + ["1.2 V, 27 C", "1.08 V, 125 C", "1.08 V, -40 C", "1.32 V, -40 C", "1.32 V, 125 C"],
        ["relative delay at 10 GHz, code 31 against 0 (ps)"] + per("relative_delay"),
        ["LSB = relative delay / 31 (ps)"] + [num(rel_delay[c] / 31) for c in CORNERS],
        ["group-delay residual (ps)"] + per("delay_residual"),
        ["insertion loss, largest (dB)"] + per("insertion_loss"),
        ["S11, largest (dB)"] + per("input_match"),
        ["S22, largest (dB)"] + per("output_match"),
        ["RMS amplitude error (dB)"] + per("amplitude_error"),
        ["input P1dB, 10 GHz, code 15 (dBm)"] + per("input_p1db"),
        ["gain at 10 GHz, code 15, -10 dBm, transient (dB)"] + at("compression", "gss_db"),
        ["switching time (ns), worst change"] + [settle(c) for c in CORNERS],
        ["whole-circuit tone agreement (ps)"] + per("tone_delay_agreement"),
        ["slowest switch gate (ns)"] + per("gate_time_constant"),
        ["idle supply current (uA; " + ", ".join(LOWER_BOUND["supply.idd_ua"]) + " a lower bound)"] + supply,
    ]
    return table(["figure"] + list(CORNERS), body)


def make_atten(run: Run) -> list[str]:
    def at(figure, fmt=num, bench="atten_ac"):
        return [fmt(run.figure(bench, c, figure)) for c in CORNERS]

    body = [
        ["worst return loss at p, every code (dB)"] + at("atten_rl_p_db"),
        ["worst return loss at q, code 0 (dB)"] + at("atten_rl_q0_db"),
        ["worst return loss at q, every code (dB)"] + at("atten_rl_q_db"),
        ["loss at 18 GHz, code 0 (dB)"] + at("atten_il18_db"),
        ["step at 10 GHz, code 1 / 2 / 4 (dB)"] + [
            " / ".join(num(run.figure("atten_ac", c, f"atten_step_t{k}_db")) for k in (1, 2, 4))
            for c in CORNERS],
        ["step at 10 GHz, code 7 (dB)"] + at("atten_step_t7_db"),
        ["worst step error at 10 GHz, codes 1-7 (%)"] + at("atten_step_err_pct"),
        ["step rise against 5 GHz over the band, codes 1-7, least / most (dB)"] + [
            f"{run.figure('atten_ac', c, 'atten_rise_min_db'):.4f} / "
            f"{run.figure('atten_ac', c, 'atten_rise_max_db'):.4f}" for c in CORNERS],
        ["group-delay spread over the codes (ps)"] + at("atten_gd_spread_ps"),
        ["input P1dB at 10 GHz, lowest of codes 0, 4 and 7 (dBm; 16 is the staircase's last level, a lower bound)"]
        + at("atten_p1db_dbm", bench="atten_block"),
        ["slowest gate (ns)"] + at("atten_gate_tau_ns", bench="atten_block"),
    ]
    return table(["attenuator block alone, extracted"] + list(CORNERS), body)


def make_trim(run: Run) -> list[str]:
    def pair(untrimmed_row, trim_figure):
        rowv = run.row(untrimmed_row)
        return [f"{num(rowv[c])} / {num(run.figure('trim', c, trim_figure))}" for c in CORNERS]

    body = [
        ["RMS amplitude error (dB), untrimmed / trimmed"] + pair("amplitude_error", "trimmed_amplitude_error_db"),
        ["RMS amplitude error with the tt table (dB)"] + [
            num(run.figure("trim", c, "tt_table_amplitude_error_db")) for c in CORNERS],
        ["relative delay at 10 GHz, code 31 against 0 (ps), untrimmed / trimmed"] + pair(
            "relative_delay", "trimmed_rel_delay_ps"),
        ["group-delay residual (ps), untrimmed / trimmed"] + pair("delay_residual", "trimmed_residual_ps"),
        ["insertion loss, largest (dB), untrimmed / trimmed"] + pair("insertion_loss", "trimmed_loss_db"),
        ["S11, largest (dB), untrimmed / trimmed"] + pair("input_match", "trimmed_s11_db"),
        ["S22, largest (dB), untrimmed / trimmed"] + pair("output_match", "trimmed_s22_db"),
        ["codes whose trim differs from the tt table"] + [
            num(run.figure("trim", c, "tt_table_differences")) for c in CORNERS],
    ]
    lines = table(["figure (extracted)"] + list(CORNERS), body)
    path = run.spec / "trim" / "tt" / "trim_table.txt"
    codes = {}
    for line in read_text(path).splitlines():
        if line.strip() and not line.startswith("#"):
            k, t = line.split()
            codes[int(k)] = int(t)
    if sorted(codes) != list(range(32)):
        raise InputError(f"{rel(path)}: not a table of the 32 codes")
    lines += ["", "Trim table at tt (the trim bench's, extracted): delay code and its trim code.", ""]
    lines += table(["delay code"] + [str(k) for k in range(8)],
                   [[f"{8 * r}-{8 * r + 7}"] + [str(codes[8 * r + k]) for k in range(8)] for r in range(4)])
    return lines


def make_mismatch(run: Run, cfg: dict) -> list[str]:
    body = []
    for row in cfg["rows"]:
        if "samples" not in row:
            continue
        values = [v for w, v in run.row(row["name"]).items() if " sample " in w]
        if len(values) != row["samples"]:
            raise InputError(f"{rel(run.spec / 'values.csv')}: row {row['name']} has {len(values)} samples, "
                             f"the configuration {row['samples']}")
        body.append([f"{row['name'].removesuffix('_mismatch').replace('_', ' ')} ({row.get('unit', '')})",
                     num(min(values)), num(max(values)), num(statistics.mean(values)),
                     num(statistics.stdev(values), 2), limit_text(row), status_of(run, row)])
    return table(["figure", "least", "greatest", "mean", "sigma", "limit", "status (signoff)"], body)


def make_model(run: Run) -> list[str]:
    def cell(bench, corner, *names, fmt=num):
        f = run.figures(bench, corner)
        missing = [n for n in names if n not in f]
        if missing:
            raise InputError(f"{rel(run.spec / bench / corner)}: no figure {', '.join(missing)}")
        return fmt(*[f[n] for n in names])

    rows = [
        ("largest group-delay difference at 10 GHz against the chain (ps), code", "model",
         ("gd_error_ps", "gd_error_code"), lambda e, c: f"{num(e)}, {int(c)}"),
        ("the same off the tables' grid (ps), code, frequency", "model",
         ("gd_offgrid_error_ps", "gd_offgrid_code", "gd_offgrid_ghz"),
         lambda e, c, g: f"{num(e)}, {int(c)}, {g:.3f} GHz"),
        ("largest body voltage of the model bench's operating points (mV)", "model",
         ("body_dev_mv",), num),
        ("settling time, largest model-transistor difference (ns), change (code/trim)", "switching",
         ("model_switching_error_ns", "model_switching_error_from", "model_switching_error_from_trim",
          "model_switching_error_to", "model_switching_error_to_trim"),
         lambda e, a, ta, b, tb: f"{num(e)}, {int(a)}/{int(ta)} to {int(b)}/{int(tb)}"),
        ("model's worst change of the 1,984 (992 at trim 0, 992 calibrated)", "switching",
         ("model_worst_from", "model_worst_from_trim", "model_worst_to", "model_worst_to_trim"),
         lambda a, ta, b, tb: f"{int(a)}/{int(ta)} to {int(b)}/{int(tb)}"),
        ("its settling time, model / transistors (ns)", "switching",
         ("model_worst_settle_ns", "chain_worst_settle_ns"), lambda m, c: f"{num(m)} / {num(c)}"),
    ]
    body = [[label] + [cell(bench, c, *names, fmt=fmt) for c in CORNERS] for label, bench, names, fmt in rows]
    return table(["model figure"] + list(CORNERS), body)


def make_logic(run: Run) -> list[str]:
    f = run.figures("flow", "tt")
    g = run.figures("gate_level", "tt")
    lg = run.figures("logic", "tt")
    names = [("setup slack, slow stdcell corner (ns)", f, "setup_slack_slow_ns"),
             ("hold slack, slow (ns)", f, "hold_slack_slow_ns"),
             ("setup slack, fast stdcell corner (ns)", f, "setup_slack_fast_ns"),
             ("hold slack, fast (ns)", f, "hold_slack_fast_ns"),
             ("check_setup warnings", f, "sdc_warnings"),
             ("slew, capacitance, fanout violations", f, "electrical_violations"),
             ("DRC violations (flow's KLayout deck, density and coverage aside)", f, "drc_violations"),
             ("density and fill-coverage items (chip-level rules)", f, "density_violations"),
             ("router violations", f, "route_drc_violations"),
             ("antenna nets", f, "antenna_violations"),
             ("cells", f, "cells"),
             ("RTL bench: failures, cases", lg, ("failures", "cases")),
             ("gate-level bench (routed netlist, slow and fast delays): failures, cases", g, ("failures", "cases"))]
    body = []
    for label, src, key in names:
        if isinstance(key, tuple):
            if any(k not in src for k in key):
                raise InputError(f"{label}: figures {key} missing")
            body.append([label, f"{int(src[key[0]])} in {int(src[key[1]])}"])
        else:
            if key not in src:
                raise InputError(f"{label}: figure {key} missing")
            v = src[key]
            body.append([label, num(v) if key.endswith("_ns") else str(int(v))])
    return table(["figure", "value"], body)


def make_area(cells: list[Path]) -> list[str]:
    """Each drawn cell's area and the status of its own run's drawn checks (signoff's words)."""
    body = []
    for folder in cells:
        path = folder / "report.json"
        try:
            report = json.loads(read_text(path))
        except json.JSONDecodeError as exc:
            raise InputError(f"{rel(path)}: {exc}") from exc
        name = report.get("name", folder.name)
        figures = report.get("figures", {})
        keys = [k for k in figures if k.endswith("area_um2")]
        checks = report.get("checks", {})
        missing = [c for c in ("drc", "lvs", "pex", "spec") if c not in checks]
        if not keys or missing:
            raise InputError(f"{rel(path)}: no area_um2 figure or no check {', '.join(missing)}")
        wiring = [k for k in figures if k.endswith("wiring_fF")]
        body.append([name, f"{float(figures[keys[0]]):,.1f} um2",
                     f"{float(figures[wiring[0]]):.1f} fF" if wiring else "",
                     checks["drc"]["status"], checks["lvs"]["status"], checks["pex"]["status"],
                     checks["spec"]["status"], report.get("verdict", "")])
    return table(["cell", "area", "wiring capacitance", "DRC", "LVS", "extraction", "block row",
                  "verdict of its own run"], body)


# ---------------------------------------------------------------- writing

def splice(path: Path, blocks: dict[str, list[str]], header: str) -> str:
    text = read_text(path)
    for name, lines in blocks.items():
        begin = f"<!-- generated: {name} ({SCRIPT}) -->"
        end = f"<!-- end generated: {name} -->"
        pattern = re.compile(re.escape(begin) + r"\n.*?" + re.escape(end), re.S)
        if len(pattern.findall(text)) != 1:
            raise InputError(f"{rel(path)}: not exactly one marker pair for '{name}'")
        body = "\n".join([begin, header, ""] + lines + [end])
        text = pattern.sub(lambda _m: body, text)
    return text


def main(argv: list[str]) -> int:
    p = argparse.ArgumentParser(prog=SCRIPT, description="The datasheet's and README's tables from one run.")
    p.add_argument("--name", required=True, help="the run's name, written above each table")
    p.add_argument("--run", default="build/signoff/faithfuldelay")
    p.add_argument("--cells", nargs="*", default=["build/signoff/fd_spdt_sw", "build/signoff/fd_dpdt_sw",
                                                          "build/signoff/fd_atten_sw"])
    p.add_argument("--datasheet", default="docs/datasheet.md")
    p.add_argument("--readme", default="README.md")
    a = p.parse_args(argv)
    try:
        run = Run(ROOT / a.run)
        cfg = load_config()
        header = (f"*Generated by `{SCRIPT}` from {a.name} (`{a.run}`); "
                  f"do not edit by hand.*")
        sheet = splice(ROOT / a.datasheet, {
            "spec": make_spec(run, cfg), "corners": make_corners(run), "mismatch": make_mismatch(run, cfg),
            "project": make_project(run, cfg), "model": make_model(run), "logic": make_logic(run),
            "area": make_area([ROOT / c for c in a.cells]), "atten": make_atten(run),
            "trim": make_trim(run)}, header)
        readme = splice(ROOT / a.readme, {"results": make_readme(run, cfg)}, header)
    except InputError as exc:
        print(f"{SCRIPT}: {exc}", file=sys.stderr)
        return 1
    (ROOT / a.datasheet).write_text(sheet)
    (ROOT / a.readme).write_text(readme)
    print(f"{SCRIPT}: tables written to {a.datasheet} and {a.readme} from {a.run}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
