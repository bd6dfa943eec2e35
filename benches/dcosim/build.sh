#!/usr/bin/env bash
# Builds fd_ctrl for ngspice's d_cosim code model (Icarus Verilog, "ivlng")
# into OUTDIR, which must lie outside the source tree:
#   OUTDIR/fd_ctrl.vvp         the compiled RTL, loaded by d_cosim
#   OUTDIR/fd_ctrl_cosim.inc   .model fd_ctrl_cosim, with the absolute path
#                              of fd_ctrl.vvp
# A deck reads it with `.include $FD_COSIM_DIR/fd_ctrl_cosim.inc` and is run
# with FD_COSIM_DIR=OUTDIR in its environment (ngspice expands the variable).
# d_cosim port order (inputs, then outputs, vectors MSB first):
#   [sclk sdi le rst_n] [sdo l4 l3 l2 l1 l0 x3 x2 x1 x0 t2 t1 t0]
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: $0 OUTDIR" >&2
    exit 2
fi
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
out=$(realpath -m "$1")
case "$out/" in
    "$root"/*) echo "build.sh: OUTDIR $out is inside the source tree $root" >&2; exit 2 ;;
esac
case "$out" in
    *[\ \"\'\;]*) echo "build.sh: OUTDIR must not hold spaces, quotes or ';'" >&2; exit 2 ;;
esac

mkdir -p "$out"
iverilog -g2012 -Wall -o "$out/fd_ctrl.vvp" "$root/rtl/fd_ctrl.sv"

cat >"$out/fd_ctrl_cosim.inc" <<EOI
* fd_ctrl for d_cosim, written by benches/dcosim/build.sh
* ports: [sclk sdi le rst_n] [sdo l4 l3 l2 l1 l0 x3 x2 x1 x0 t2 t1 t0]
.model fd_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$out/fd_ctrl.vvp"]
EOI
echo "build.sh: wrote $out/fd_ctrl.vvp and $out/fd_ctrl_cosim.inc"
