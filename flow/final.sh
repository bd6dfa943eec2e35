#!/usr/bin/env bash
# fd_ctrl's routed netlist: the OpenROAD flow from the RTL to its final stage (flow/run.sh
# WORK finish, flow/config.mk), into WORK, emptied first so that every run reads
# rtl/fd_ctrl.sv afresh. Shared by benches/gate_level.sh and benches/leakage.sh, so both take
# the netlist of the routed block: synthesis' cells plus what placement, clock-tree synthesis
# and timing repair added (clock buffers, input and output buffers, hold-repair delay cells).
# Usage: flow/final.sh WORK
# Leaves in WORK:
#   fd_ctrl_final.v    a copy of the flow's 6_final.v (written by the flow's final report with
#                      its physical-only cells removed)
#   physical_only.txt  "MASTER COUNT" for each master placed in the final DEF but absent from
#                      the netlist
# and prints the netlist's path on its last line.
# What the netlist drops: the final DEF also holds the filler cells (sg13g2_fill_1,
# sg13g2_fill_2; flow/config.mk's FILL_CELLS, no decap cells), which have no pins but the
# supplies, no function in the kit's Verilog models and zero leakage in its Liberty
# (benches/leakage.sh checks that). The platform places no tap or end-cap cells. Any other
# master that the DEF holds and the netlist lacks (a decap, a tap, a diode), or a count that
# differs, stops this script: it would be a cell that the gate-level run and the leakage
# could not see.
# Exits non-zero when the flow fails, the netlist is missing or holds anything but kit cells,
# or the netlist and the DEF disagree as above.
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: $0 WORK" >&2
    exit 2
fi
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$(realpath -m "$1")
rm -rf "$work"
bash "$root/flow/run.sh" "$work" finish
res=$work/results/ihp-sg13g2/fd_ctrl/base
net=$res/6_final.v
def=$res/6_final.def
for f in "$net" "$def"; do
    [ -s "$f" ] || { echo "final.sh: the flow left no $f" >&2; exit 1; }
done
if ! grep -qE '^module fd_ctrl[[:space:]]*\(' "$net"; then
    echo "final.sh: no module fd_ctrl in $net" >&2
    exit 1
fi

# Instances of the netlist, one "MASTER" a line; every one must be a kit cell (sg13g2_*),
# none a Yosys internal cell or a submodule.
awk '/^[[:space:]]*(\\?[$A-Za-z_][^[:space:]]*)[[:space:]]+[^[:space:]]+[[:space:]]*\(/ {
         if ($1 != "module") print $1 }' "$net" | sort >"$work/netlist_masters.txt"
bad=$(grep -v '^sg13g2_' "$work/netlist_masters.txt" | sort -u || true)
if [ -n "$bad" ]; then
    echo "final.sh: instances other than kit cells in $net: $bad" >&2
    exit 1
fi
[ -s "$work/netlist_masters.txt" ] || { echo "final.sh: no instance in $net" >&2; exit 1; }

# Components of the final DEF, one "MASTER" a line.
awk '/^COMPONENTS /       { inside = 1; next }
     /^END COMPONENTS/    { inside = 0 }
     inside && $1 == "-"  { print $3 }' "$def" | sort >"$work/def_masters.txt"
[ -s "$work/def_masters.txt" ] || { echo "final.sh: no component in $def" >&2; exit 1; }

# Each master's count in both; the netlist may lack only filler cells, and only all of them.
join -a 1 -a 2 -e 0 -o 0,1.2,2.2 \
    <(uniq -c "$work/def_masters.txt" | awk '{ print $2, $1 }') \
    <(uniq -c "$work/netlist_masters.txt" | awk '{ print $2, $1 }') >"$work/counts.txt"
: >"$work/physical_only.txt"
while read -r master in_def in_net; do
    if [ "$in_def" = "$in_net" ]; then
        continue
    fi
    if [ "$in_net" = 0 ] && [[ "$master" =~ ^sg13g2_fill_[0-9]+$ ]]; then
        echo "$master $in_def" >>"$work/physical_only.txt"
        continue
    fi
    echo "final.sh: $master: $in_def in the final DEF, $in_net in the netlist" >&2
    exit 1
done <"$work/counts.txt"

cp "$net" "$work/fd_ctrl_final.v"
echo "$work/fd_ctrl_final.v"
