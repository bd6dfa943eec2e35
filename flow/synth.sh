#!/usr/bin/env bash
# Synthesis of fd_ctrl from the RTL by the flow's own step (ORFS `synth` target with
# flow/config.mk), into WORK, emptied first so that every run reads rtl/fd_ctrl.sv afresh.
# Usage: flow/synth.sh WORK. Leaves the netlist in WORK/fd_ctrl_synth.v (a copy of the
# flow's 1_2_yosys.v) and prints its path. Shared by benches/gate_level.sh and
# benches/leakage.sh, so both take the same netlist. Exits non-zero when synthesis fails
# or the netlist holds anything but the kit's stdcells.
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: $0 WORK" >&2
    exit 2
fi
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$(realpath -m "$1")
rm -rf "$work"
bash "$root/flow/run.sh" "$work" synth
net=$work/results/ihp-sg13g2/fd_ctrl/base/1_2_yosys.v
if [ ! -s "$net" ]; then
    echo "synth.sh: the flow left no netlist $net" >&2
    exit 1
fi
if ! grep -qE '^module fd_ctrl\(' "$net"; then
    echo "synth.sh: no module fd_ctrl in $net" >&2
    exit 1
fi
# Every instance must be a kit cell (sg13g2_*), none a Yosys internal one or a submodule.
bad=$(awk '/^[[:space:]]*(\\?[$A-Za-z_][^[:space:]]*)[[:space:]]+[^[:space:]]+[[:space:]]*\(/ {
              if ($1 !~ /^sg13g2_/ && $1 != "module") print $1 }' "$net" | sort -u)
if [ -n "$bad" ]; then
    echo "synth.sh: instances other than kit cells in $net: $bad" >&2
    exit 1
fi
cp "$net" "$work/fd_ctrl_synth.v"
echo "$work/fd_ctrl_synth.v"
