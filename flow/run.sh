#!/usr/bin/env bash
# Runs fd_ctrl through the OpenROAD flow scripts ($FLOW_HOME, platform ihp-sg13g2) with
# flow/config.mk. Usage: flow/run.sh WORK [TARGET...]   (default targets: finish drc)
# Everything the flow writes lands under WORK (logs/, objects/, reports/, results/ and the
# make log flow.log): make runs in WORK with WORK_HOME=WORK, never in $FLOW_HOME. Two threads.
# Exits non-zero when the flow fails.
set -euo pipefail

if [ $# -lt 1 ]; then
    echo "usage: $0 WORK [TARGET...]" >&2
    exit 2
fi
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$(realpath -m "$1")
shift
targets=("$@")
[ ${#targets[@]} -gt 0 ] || targets=(finish drc)
: "${FLOW_HOME:?FLOW_HOME is not set}"
if [ ! -r "$FLOW_HOME/Makefile" ]; then
    echo "run.sh: no OpenROAD flow Makefile under $FLOW_HOME" >&2
    exit 1
fi

mkdir -p "$work"
cd "$work"
# The flow's make runs alone, one target after another, whoever calls it: a caller's make -j
# (make test) hands its MAKEFLAGS down through signoff, and the flow's Makefile then ran its
# targets side by side and stopped at "No rule to make target .../2_1_floorplan.sdc"
# (docs/failures.md 26).
unset MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES
rc=0
make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=2 "${targets[@]}" >"$work/flow.log" 2>&1 || rc=$?
if [ "$rc" -ne 0 ]; then
    tail -30 "$work/flow.log" >&2
    echo "run.sh: the flow failed (make exit $rc), see $work/flow.log" >&2
    exit 1
fi
