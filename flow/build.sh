#!/usr/bin/env bash
# fd_ctrl built once: the OpenROAD flow from the RTL to its routed, filled layout, its GDS and
# the flow's KLayout DRC (flow/run.sh OUT/orfs finish drc, flow/config.mk), into OUT (default
# build/flow), emptied first so that the build reads rtl/fd_ctrl.sv afresh. `make flow_build`
# runs it beside `make layout` in `make test`; the benches flow, gate_level and supply read
# what it leaves (flow/built.sh) and never run the flow themselves.
# Usage: flow/build.sh [OUT]
# Leaves in OUT:
#   orfs/              the flow's logs/, objects/, reports/, results/ and flow.log
#   fd_ctrl_final.v    a copy of the flow's 6_final.v (written by the flow's final report with
#                      its physical-only cells removed): the routed block's netlist
#   physical_only.txt  "MASTER COUNT" for each master placed in the final DEF but absent from
#                      the netlist
#   sources.sha256     the sources the build read (the RTL, the flow's configuration, SDC and
#                      scripts), checked by flow/built.sh before a bench reads the build
# What the netlist drops: the final DEF also holds the filler cells (sg13g2_fill_1,
# sg13g2_fill_2; flow/config.mk's FILL_CELLS, no decap cells), which have no pins but the
# supplies, no function in the kit's Verilog models and zero leakage in its Liberty
# (benches/leakage.sh checks that). The platform places no tap or end-cap cells. Any other
# master that the DEF holds and the netlist lacks (a decap, a tap, a diode), or a count that
# differs, stops this script: it would be a cell that the gate-level run and the leakage
# could not see.
# Exits non-zero when the flow fails, the netlist is missing or holds anything but kit cells,
# or the netlist and the DEF disagree as above. Run from anywhere; two threads.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=$(realpath -m "${1:-$root/build/flow}")
work=$out/orfs
rm -rf "$out"
mkdir -p "$out"
bash "$root/flow/run.sh" "$work" finish drc
res=$work/results/ihp-sg13g2/fd_ctrl/base
net=$res/6_final.v
def=$res/6_final.def
for f in "$net" "$def" "$res/6_final.odb" "$res/6_final.gds"; do
    [ -s "$f" ] || { echo "build.sh: the flow left no $f" >&2; exit 1; }
done
if ! grep -qE '^module fd_ctrl[[:space:]]*\(' "$net"; then
    echo "build.sh: no module fd_ctrl in $net" >&2
    exit 1
fi

# Instances of the netlist, one "MASTER" a line; every one must be a kit cell (sg13g2_*),
# none a Yosys internal cell or a submodule.
awk '/^[[:space:]]*(\\?[$A-Za-z_][^[:space:]]*)[[:space:]]+[^[:space:]]+[[:space:]]*\(/ {
         if ($1 != "module") print $1 }' "$net" | sort >"$out/netlist_masters.txt"
bad=$(grep -v '^sg13g2_' "$out/netlist_masters.txt" | sort -u || true)
if [ -n "$bad" ]; then
    echo "build.sh: instances other than kit cells in $net: $bad" >&2
    exit 1
fi
[ -s "$out/netlist_masters.txt" ] || { echo "build.sh: no instance in $net" >&2; exit 1; }

# Components of the final DEF, one "MASTER" a line.
awk '/^COMPONENTS /       { inside = 1; next }
     /^END COMPONENTS/    { inside = 0 }
     inside && $1 == "-"  { print $3 }' "$def" | sort >"$out/def_masters.txt"
[ -s "$out/def_masters.txt" ] || { echo "build.sh: no component in $def" >&2; exit 1; }

# Each master's count in both; the netlist may lack only filler cells, and only all of them.
join -a 1 -a 2 -e 0 -o 0,1.2,2.2 \
    <(uniq -c "$out/def_masters.txt" | awk '{ print $2, $1 }') \
    <(uniq -c "$out/netlist_masters.txt" | awk '{ print $2, $1 }') >"$out/counts.txt"
: >"$out/physical_only.txt"
while read -r master in_def in_net; do
    if [ "$in_def" = "$in_net" ]; then
        continue
    fi
    if [ "$in_net" = 0 ] && [[ "$master" =~ ^sg13g2_fill_[0-9]+$ ]]; then
        echo "$master $in_def" >>"$out/physical_only.txt"
        continue
    fi
    echo "build.sh: $master: $in_def in the final DEF, $in_net in the netlist" >&2
    exit 1
done <"$out/counts.txt"

cp "$net" "$out/fd_ctrl_final.v"
# The sources, as flow/built.sh checks them.
. "$root/benches/build_stamp.sh"
build_stamp "$out" rtl/fd_ctrl.sv flow/config.mk flow/fd_ctrl.sdc flow/make_tracks.tcl \
    flow/fastroute.tcl flow/run.sh flow/build.sh
echo "build.sh: fd_ctrl built in $out ($(wc -l <"$out/netlist_masters.txt") cells in $out/fd_ctrl_final.v)"
