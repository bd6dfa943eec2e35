#!/usr/bin/env bash
# Leakage of fd_ctrl on the IHP SG13G2 standard cells at the typical Liberty
# (1.20 V, 25 C): the OpenROAD flow's synthesis step maps the RTL (flow/synth.sh,
# the same netlist as the gate-level bench), OpenSTA reads the Liberty and the
# netlist and reports power; the leakage column of its Total line is the figure.
# Usage: benches/leakage.sh WORKDIR
# Prints "logic_leakage_nw = <number>" and "logic_cells = <count>"; exits
# non-zero on any failure or report it cannot parse.
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: $0 WORKDIR" >&2
    exit 2
fi
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$(realpath -m "$1")
mkdir -p "$work"
lib=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
if [ ! -r "$lib" ]; then
    echo "leakage.sh: Liberty not found: $lib" >&2
    exit 1
fi
# Synthesis by the flow (afresh from the RTL), into WORKDIR/synth.
net=$(bash "$root/flow/synth.sh" "$work/synth" | tail -1)
if [ ! -s "$net" ]; then
    echo "leakage.sh: synthesis left no netlist" >&2
    exit 1
fi

cat >"$work/leakage.tcl" <<EOT
read_liberty $lib
read_verilog $net
link_design fd_ctrl
puts "sta_cells [llength [get_cells *]]"
report_power -digits 6
EOT
sta -no_init -no_splash -exit "$work/leakage.tcl" >"$work/sta.log" 2>&1 ||
    { cat "$work/sta.log" >&2; echo "leakage.sh: sta failed" >&2; exit 1; }
if grep -qiE '^(error|warning)' "$work/sta.log"; then
    cat "$work/sta.log" >&2
    echo "leakage.sh: sta reported errors or warnings" >&2
    exit 1
fi

# Total line: Internal Switching Leakage Total (W) and share.
leak_w=$(awk '$1 == "Total" && NF >= 5 { print $4 }' "$work/sta.log")
cells=$(awk '$1 == "sta_cells" { print $2 }' "$work/sta.log")
num='^[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$'
if ! [[ "$leak_w" =~ $num ]] || ! [[ "$cells" =~ ^[0-9]+$ ]] || [ "$cells" -eq 0 ]; then
    cat "$work/sta.log" >&2
    echo "leakage.sh: could not parse the leakage or the cell count" >&2
    exit 1
fi
awk -v w="$leak_w" 'BEGIN { printf "logic_leakage_nw = %.4f\n", w * 1e9 }'
echo "logic_cells = $cells"
