#!/usr/bin/env bash
# The real-number model built once with Verilator (--binary, its own bench tb/fd_ttd_rnm_tb.sv
# with fd_ctrl), into OUT (default build/model_vl), emptied first. `make model_build` runs it
# beside `make layout` in `make test`; bench model_switching runs this binary for the model's
# 992 code changes, checked against the sources first (benches/build_stamp.sh: a stale or
# missing build stops the bench). Bench model, whose planted faults patch the model in a copy,
# compiles the model itself with Icarus Verilog in each run, so a patch is always seen there.
# The same sources run in both simulators (the 992 changes gave the same figures, every
# printed digit, in Icarus 13 and Verilator 5.046 on the tables of a tt block run,
# 2026-12-23); Verilator runs them in about 1 s against about 3.6 min in Icarus, and compiles
# in about 3 CPU-minutes, once.
# Usage: model/build.sh [OUT]; prints the binary's path last. Exits non-zero when Verilator
# fails or leaves no binary. Uses at most the cores that nproc gives, four at most.
set -euo pipefail
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=$(realpath -m "${1:-$root/build/model_vl}")
command -v verilator >/dev/null || { echo "model/build.sh: verilator is not on PATH" >&2; exit 1; }
jobs=$(nproc)
[ "$jobs" -le 4 ] || jobs=4
rm -rf "$out"
mkdir -p "$out"
verilator --binary --timing -Wno-fatal -Wno-lint -Wno-style --top-module fd_ttd_rnm_tb \
    -j "$jobs" --Mdir "$out/obj_dir" -o fd_ttd_rnm_tb \
    "$root/rtl/fd_ctrl.sv" "$root/model/fd_ttd_rnm.sv" "$root/tb/fd_ttd_rnm_tb.sv" \
    >"$out/build.log" 2>&1 || { tail -20 "$out/build.log" >&2; echo "model/build.sh: verilator failed, see $out/build.log" >&2; exit 1; }
[ -x "$out/obj_dir/fd_ttd_rnm_tb" ] || { echo "model/build.sh: verilator left no binary" >&2; exit 1; }
. "$root/benches/build_stamp.sh"
build_stamp "$out" rtl/fd_ctrl.sv model/fd_ttd_rnm.sv tb/fd_ttd_rnm_tb.sv model/build.sh
echo "$out/obj_dir/fd_ttd_rnm_tb"
