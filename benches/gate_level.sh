#!/usr/bin/env bash
# Gate-level bench (command, no corners): fd_ctrl's own self-checking bench (tb/fd_ctrl_tb.sv,
# every case of the RTL bench, the two-channel daisy chain included) on the netlist that the
# OpenROAD flow's synthesis step makes from rtl/fd_ctrl.sv (flow/synth.sh, afresh each run),
# with the kit's stdcell Verilog models, in Icarus Verilog. The models' delays are zero and
# their specify blocks are not compiled (no -gspecify): this checks the netlist's function.
# It stands in for layout versus schematic of the logic, which the flow's `make lvs` does not
# give (benches/flow.sh).
# Prints "failures = N" and "cases = M". Exits non-zero when synthesis, the compile or the
# simulation fails or the figures are missing; exits 0 when the bench ran, whatever it found
# (the failure count is the figure).
# Run from the project root. Output goes to $SIGNOFF_DIR, else build/gate_level.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=$(realpath -m "${SIGNOFF_DIR:-$root/build/gate_level}")
models=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
for f in "$models/sg13g2_udp.v" "$models/sg13g2_stdcell.v"; do
    [ -r "$f" ] || { echo "gate_level.sh: kit model not found: $f" >&2; exit 1; }
done
mkdir -p "$out"

net=$(bash "$root/flow/synth.sh" "$out/synth" | tail -1)
[ -s "$net" ] || { echo "gate_level.sh: synthesis left no netlist" >&2; exit 1; }
echo "netlist: $net ($(grep -cE '^[[:space:]]*sg13g2_[a-z0-9_]+[[:space:]]' "$net") kit cells)"

# The netlist has no timescale of its own: give it the bench's.
printf '`timescale 1ns/1ps\n' >"$out/timescale.v"
iverilog -g2012 -Wall -s fd_ctrl_tb -o "$out/fd_ctrl_gl.vvp" \
    "$models/sg13g2_udp.v" "$models/sg13g2_stdcell.v" "$out/timescale.v" "$net" \
    "$root/tb/fd_ctrl_tb.sv" 2>"$out/compile.log" || {
    cat "$out/compile.log" >&2
    echo "gate_level.sh: compile failed" >&2
    exit 1
}
# The kit's models give "ifnone" edge paths that Icarus cannot hold; they only time a
# simulation with delays, which this one is not. Anything else is shown.
grep -v 'sorry: ifnone with an edge-sensitive path is not supported' "$out/compile.log" >&2 || true

rc=0
vvp -n "$out/fd_ctrl_gl.vvp" >"$out/sim.log" 2>&1 || rc=$?
cat "$out/sim.log"
if [ "$rc" -ne 0 ]; then
    echo "gate_level.sh: simulation failed (exit $rc)" >&2
    exit 1
fi

# Both figures must be there, once each, as integers.
f=$(grep -cE '^failures = [0-9]+$' "$out/sim.log" || true)
c=$(grep -cE '^cases = [0-9]+$' "$out/sim.log" || true)
if [ "$f" -ne 1 ] || [ "$c" -ne 1 ]; then
    echo "gate_level.sh: figure lines missing or repeated in the bench output" >&2
    exit 1
fi
if grep -qE '^cases = 0$' "$out/sim.log"; then
    echo "gate_level.sh: no case ran" >&2
    exit 1
fi
