#!/usr/bin/env bash
# layout/lvs.sh CELL...: layout against schematic for each drawn switch cell with the kit's
# KLayout LVS deck (run_lvs.py, deep mode, one thread), on a copy of the deck under build/ with
# layout/kit_lvs_isolbox_tie.patch applied: the deck as installed leaves every isolbox's deep
# n-well terminal unconnected. This is the project's own stand-in while signoff's LVS cannot
# read a cell that holds an isolbox (signoff/pending, the cells' lvs rows).
#
#   in:  build/gds/CELL.gds (layout/switch_cells.py), ip/CELL.spice + ip/fd_gate_bias.spice
#   out: build/lvs/CELL/ (the deck's run), build/lvs/CELL.cir (the schematic as the deck reads it)
# Exits non-zero unless the deck says the netlists match, for every cell.
set -euo pipefail
cd "$(dirname "$0")/.."
kit=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.tech/klayout/tech/lvs
[ -f "$kit/run_lvs.py" ] || { echo "lvs.sh: the kit's run_lvs.py is not under $kit" >&2; exit 1; }
[ $# -gt 0 ] || { echo "usage: bash layout/lvs.sh CELL..." >&2; exit 2; }

deck=build/lvs-deck
rm -rf "$deck" && mkdir -p build/lvs && cp -r "$kit" "$deck"
patch -s -p1 -d "$deck" < layout/kit_lvs_isolbox_tie.patch

status=0
for cell in "$@"; do
    gds=build/gds/$cell.gds
    [ -f "$gds" ] || { echo "lvs.sh: $gds not found (make layout draws it)" >&2; exit 1; }
    # The deck's reader takes every X line as a subcircuit call: give kit devices their SPICE
    # letters (M, R, D, C) and drop the inline comments.
    cat "ip/fd_gate_bias.spice" "ip/$cell.spice" | sed -E \
        -e 's/;.*$//' \
        -e 's/^X(\S+)(\s.*\s(sg13_lv_nmos|sg13_lv_pmos)\s)/M\1\2/' \
        -e 's/^X(\S+)(\s.*\s(rppd|rhigh)\s)/R\1\2/' \
        -e 's/^X(\S+)(\s.*\sisolbox\s)/D\1\2/' \
        -e 's/^X(\S+)(\s.*\scap_cmim\s)/C\1\2/' > "build/lvs/$cell.cir"
    run=build/lvs/$cell
    rm -rf "$run"
    python3 "$deck/run_lvs.py" --layout="$gds" --netlist="build/lvs/$cell.cir" --topcell="$cell" \
        --run_mode=deep --run_dir="$run" > "$run.log" 2>&1 || true
    if grep -q "Congratulations! Netlists match" "$run.log"; then
        echo "$cell: LVS (kit deck, isolbox tie): netlists match"
    else
        echo "$cell: LVS (kit deck, isolbox tie): NO MATCH; see $run.log" >&2
        grep -E "ERROR|mismatch|don't match" "$run.log" | head -n 10 >&2 || true
        status=1
    fi
done
exit $status
