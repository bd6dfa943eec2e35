#!/usr/bin/env bash
# Logic bench: compiles fd_ctrl and its self-checking bench with Icarus Verilog
# and runs it. Prints "failures = N" and "cases = M". Exits non-zero when the
# compile or the simulation fails or the figures are missing; exits 0 when the
# bench ran, whatever it found (the failure count is the figure).
# Run from the project root. Output goes to $SIGNOFF_DIR, else build/logic.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$out"

iverilog -g2012 -Wall -o "$out/fd_ctrl_tb.vvp" \
    "$root/rtl/fd_ctrl.sv" "$root/tb/fd_ctrl_tb.sv" 2>"$out/compile.log" || {
    cat "$out/compile.log" >&2
    echo "logic.sh: compile failed" >&2
    exit 1
}
if [ -s "$out/compile.log" ]; then cat "$out/compile.log" >&2; fi

rc=0
vvp -n "$out/fd_ctrl_tb.vvp" >"$out/sim.log" 2>&1 || rc=$?
cat "$out/sim.log"
if [ "$rc" -ne 0 ]; then
    echo "logic.sh: simulation failed (exit $rc)" >&2
    exit 1
fi

# Both figures must be there, once each, as integers.
f=$(grep -cE '^failures = [0-9]+$' "$out/sim.log" || true)
c=$(grep -cE '^cases = [0-9]+$' "$out/sim.log" || true)
if [ "$f" -ne 1 ] || [ "$c" -ne 1 ]; then
    echo "logic.sh: figure lines missing or repeated in the bench output" >&2
    exit 1
fi
if grep -qE '^cases = 0$' "$out/sim.log"; then
    echo "logic.sh: no case ran" >&2
    exit 1
fi
