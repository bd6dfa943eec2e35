#!/usr/bin/env bash
# Leakage of fd_ctrl's routed netlist on the IHP SG13G2 standard cells at one corner: the
# netlist of fd_ctrl's one build (flow/build.sh, `make flow_build`, read through flow/built.sh,
# which stops when the build is missing or stale; the gate-level bench's netlist: every logic,
# clock, buffer and hold-repair cell of the routed block), OpenSTA reads the corner's Liberty
# and the netlist and reports power; the leakage column of its Total line is the figure.
# Usage: benches/leakage.sh WORKDIR CORNER
# The Liberty of each corner (the kit's sg13g2_stdcell lib folder); the kit characterises
# the stdcells at these points only, so two corners take a neighbour:
#   tt       typ  1.20 V   25 C   the corner's own point (25 C against 27 C)
#   ss_hot   slow 1.08 V  125 C   the corner's own point
#   ff_cold  fast 1.32 V  -40 C   the corner's own point
#   ss_cold  typ  1.20 V   25 C   there is no slow -40 C Liberty; typ is as leaky or more in
#                                 process, supply and temperature, so its figure bounds the
#                                 corner's from above
#   ff_hot   slow 1.35 V  125 C   there is no fast 125 C Liberty (fast is at -40 C only); the
#                                 nearest in supply and temperature, but slow process: the
#                                 figure misses the fast process's extra leakage, which is
#                                 not cornered (it understates the corner)
# The current is the leakage power over the Liberty's own supply (its nom_voltage), the
# voltage at which the kit characterised it.
# The filler cells that the final DEF holds and the netlist drops (flow/build.sh's
# physical_only.txt) must have zero leakage in the corner's Liberty; a filler with leakage,
# or with no Liberty entry, stops the bench.
# Prints "liberty: FILE", "logic_leakage_nw = <number>", "logic_leakage_na = <number>" and
# "logic_cells = <count>"; exits non-zero on any failure, unknown corner or report it
# cannot parse.
set -euo pipefail

if [ $# -ne 2 ]; then
    echo "usage: $0 WORKDIR CORNER" >&2
    exit 2
fi
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$(realpath -m "$1")
corner=$2
libdir=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
case $corner in
    tt | ss_cold) lib=$libdir/sg13g2_stdcell_typ_1p20V_25C.lib ;;
    ss_hot)       lib=$libdir/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    ff_cold)      lib=$libdir/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    ff_hot)       lib=$libdir/sg13g2_stdcell_slow_1p35V_125C.lib ;;
    *) echo "leakage.sh: no Liberty chosen for corner '$corner'" >&2; exit 1 ;;
esac
mkdir -p "$work"
if [ ! -r "$lib" ]; then
    echo "leakage.sh: Liberty not found: $lib" >&2
    exit 1
fi
lib_v=$(awk '$1 == "nom_voltage" { gsub(/;/, "", $3); print $3; exit }' "$lib")
if ! [[ "$lib_v" =~ ^[0-9]+(\.[0-9]+)?$ ]]; then
    echo "leakage.sh: no nom_voltage in $lib" >&2
    exit 1
fi
echo "liberty: $(basename "$lib") (corner $corner)"

# The one build's routed netlist.
. "$root/flow/built.sh"
net=$flow_net

# The cells the netlist drops: zero leakage in this Liberty, or the bench stops.
while read -r master count; do
    leak=$(awk -v cell="$master" '
        found && $1 == "cell" { exit }
        $1 == "cell" && $2 == "(" cell ")" { found = 1; next }
        found && $1 == "cell_leakage_power" { gsub(/;/, "", $3); print $3; exit }' "$lib")
    if [ -z "$leak" ]; then
        echo "leakage.sh: $master ($count dropped from the netlist) has no leakage in $lib" >&2
        exit 1
    fi
    if ! awk -v x="$leak" 'BEGIN { exit !(x + 0 == 0) }'; then
        echo "leakage.sh: $master ($count dropped from the netlist) leaks $leak in $lib" >&2
        exit 1
    fi
    echo "dropped from the netlist: $count $master (no function, zero leakage in this Liberty)"
done <"$flow_physical"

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
awk -v w="$leak_w" -v v="$lib_v" 'BEGIN {
    printf "logic_leakage_nw = %.4f\n", w * 1e9
    printf "logic_leakage_na = %.4f\n", w * 1e9 / v
}'
echo "logic_cells = $cells"
