#!/usr/bin/env bash
# Model switching bench (command): the real-number model model/fd_ttd_rnm.sv's settling time
# against the transistors, the whole chain switching (review findings R4-2, R5-2, R5-3).
#   (a) Block runs at the corner (benches/model_blocks.sh, shared with bench model; benches share
#       no results, so this bench runs them in its own folder): the SPDT, DPDT, five section and
#       attenuator blocks' S (model_blocks), and each switch block through every change of its
#       state with a 5 GHz tone in quadrature (model_paths), turned into the model's tables
#       (blocks/, with switch.tab) by benches/model_tables.py.
#   (b) The model (tb/fd_ttd_rnm_tb.sv, +only=changes), its Verilator build from model/build.sh
#       (make model_build; checked against the sources, a stale build stops the bench): all 992
#       code changes, each loaded through fd_ctrl's serial interface after its start code, ranked by the
#       model's settling time (the bench's 3-degree test on the model's S21 at 5 GHz, model
#       header); it names the worst and its ten slowest.
#   (c) The whole chain switching (model_switch_A_B.sp, one deck a change): the ten changes of
#       bench `switching` (0-21, 21-0, 0-1, 1-0, 0-31, 31-10, 10-31, 31-0, 15-16, 16-15; that
#       bench reaches 15 by a set-up load, here each change starts from the operating point of
#       its start code), and the model's worst change of (b) as an eleventh deck when it is not
#       one of the ten. The attenuator is held at trim 0 throughout (the model takes it as a
#       static block at trim 0). A 5 GHz tone of 0.2 V EMF from 50 ohm (ramped on over 0.5 ns)
#       drives RFA, 50 ohm loads RFB; LE is at 5 ns; L and X are sources that step at
#       LE + 1.05 ns with 50 ps edges, as the switching bench's logic moves them: adc_bridge
#       50 ps, d_cosim's output delay (delay=1n, set in benches/switching.sp; fd_ctrl itself is
#       zero-delay RTL there) and dac_bridge's 50 ps edge. benches/model_switching.py reads S21
#       phase at 5 GHz as that bench does (sliding one-period DFT of v(rfb) against the source's
#       EMF on a 1 ps grid, final phase the mean over LE + 15 ... 19 ns, settle time from LE to
#       the last sample more than 3 degrees from final); the waveforms are removed once read.
#       Only the choice of the eleventh change comes from (b): no table or figure of the model
#       enters these decks.
# Prints (benches/model_switching.py) each change's transistor and model settling times
# (chain_settle_A_B_ns, model_settle_A_B_ns) and phase step; model_switching_error_ns, the largest
# |model - transistors| over the ten changes and the model's worst change, with that change
# (row model_switching_error); the worst change's two figures (model_worst_from, model_worst_to,
# model_worst_settle_ns, model_worst_step_deg, chain_worst_settle_ns, worst_in_switching_bench,
# model_worst_ties); the model's ten slowest changes; and body_dev_mv, the largest |body voltage|
# at the operating points of this bench's decks: the SPDT, DPDT and attenuator block decks, the
# two paths decks and every switching deck's start code (R3-3; row model_switching_body_voltage). Runs in
# $SIGNOFF_DIR; every deck includes $SIGNOFF_NETLIST first (DR9), then $SIGNOFF_HEADER, then the
# levels above the leaves. Exits non-zero when ngspice fails or reports an error, the model does
# not build or run, or a figure or table is missing.
set -euo pipefail
bench=model_switching.sh
source "$(pwd)/benches/model_blocks.sh"
# The model's Verilator build (model/build.sh, make model_build): stops here when it is missing
# or stale.
source "$root/benches/build_stamp.sh"
build_check "$root/build/model_vl" model_build
model_bin=$root/build/model_vl/obj_dir/fd_ttd_rnm_tb
[ -x "$model_bin" ] || { echo "$bench: no model binary $model_bin: run 'make model_build'" >&2; exit 1; }
echo "model: $model_bin (Verilator)"

# ---- (a) block runs, (b) the model's 992 changes
model_blocks
model_paths
model_run changes "$model_bin"

changes="0:21 21:0 0:1 1:0 0:31 31:10 10:31 31:0 15:16 16:15"
worst_from=$(sed -n 's/^model_worst_from = \([0-9][0-9]*\)$/\1/p' "$dir/model_sim.log")
worst_to=$(sed -n 's/^model_worst_to = \([0-9][0-9]*\)$/\1/p' "$dir/model_sim.log")
[[ $worst_from =~ ^[0-9]+$ && $worst_to =~ ^[0-9]+$ ]] || {
  echo "$bench: the model names no worst change" >&2; exit 1; }
case " $changes " in
  *" $worst_from:$worst_to "*) ;;
  *) changes+=" $worst_from:$worst_to" ;;
esac

# ---- (c) the whole chain switching, one deck a change (about 25 ns of a 5 GHz tone through
# every transistor: 20 to 40 s a change)
for ch in $changes; do
  a=${ch%:*} b=${ch#*:}
  cat >"$dir/model_switch_${a}_${b}.sp" <<EOD
FaithfulDelay model switching bench: the whole chain switching from code $a to code $b, 5 GHz tone
$includes
.param ca=$a cb=$b
.param a0={floor(ca/1)-2*floor(ca/2)} a1={floor(ca/2)-2*floor(ca/4)} a2={floor(ca/4)-2*floor(ca/8)}
.param a3={floor(ca/8)-2*floor(ca/16)} a4={floor(ca/16)-2*floor(ca/32)}
.param b0={floor(cb/1)-2*floor(cb/2)} b1={floor(cb/2)-2*floor(cb/4)} b2={floor(cb/4)-2*floor(cb/8)}
.param b3={floor(cb/8)-2*floor(cb/16)} b4={floor(cb/16)-2*floor(cb/32)}
* LE at 5 ns; L and X leave the start code's levels at LE + $lx_start and reach the end code's
* $lx_edge later (L = D, X_i = D_i ^ D_(i+1))
.param t1={5n+$lx_start} t2={5n+$lx_start+$lx_edge}
.option method=gear reltol=1e-4
Vdd vdd 0 {vdd}
Vss vss 0 0
$(for i in 0 1 2 3 4; do echo "VL$i l$i 0 pwl(0 {vdd*a$i} {t1} {vdd*a$i} {t2} {vdd*b$i})"; done)
$(for i in 0 1 2 3; do j=$((i + 1)); echo "VX$i x$i 0 pwl(0 {vdd*(a$i+a$j-2*a$i*a$j)} {t1} {vdd*(a$i+a$j-2*a$i*a$j)} {t2} {vdd*(b$i+b$j-2*b$i*b$j)})"; done)
* the attenuator held at trim 0 (t0 t1 t2 at 0 V) while the delay changes
VT0 t0 0 0
VT1 t1 0 0
VT2 t2 0 0
XDUT rfa rfb l0 l1 l2 l3 l4 x0 x1 x2 x3 t0 t1 t2 vdd vss fd_core
* tone: 0.2 V EMF (-10 dBm available, as bench switching), on over 0.5 ns from 0, 50 ohm each side
Venv env 0 pwl(0 0 0.5n 1)
Bsrc src 0 v = 0.2*v(env)*sin(2*pi*5e9*time)
Rsrc src rfa 50
Rload rfb 0 50
.control
set wr_singlescale
set wr_vecnames
let bdev = 0
$(bodies $(chainbodies xdut))
echo "body_dev_mv = \$&bdev"
save v(rfb) v(src)
tran 1p 24.5n 0 1n
linearize v(rfb) v(src)
wrdata switch_${a}_${b}.dat v(rfb) v(src)
.endc
.end
EOD
  spice "model_switch_${a}_${b}.sp"
done

python3 "$root/benches/model_switching.py" "$dir" $changes
rm -f "$dir"/switch_*_*.dat   # 1.3 MB of waveform a change: read, no longer needed
