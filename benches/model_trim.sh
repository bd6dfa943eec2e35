#!/usr/bin/env bash
# Model trim bench (command): the real-number model model/fd_ttd_rnm.sv against the transistors
# in eight trimmed states (the 32 states at trim 0 are bench `model`).
#   (a) Block runs at the corner (benches/model_blocks.sh): the SPDT, DPDT, five section and
#       attenuator blocks' S over 4.95-18.05 GHz (263 points; the attenuator in its 8 trim
#       codes), turned into the model's tables (blocks/) by benches/model_tables.py.
#   (b) The model (tb/fd_ttd_rnm_tb.sv, +only=states, its Verilator build from make model_build,
#       checked against its sources, as bench switching runs it): the trimmed states of
#       trim_pairs (below), each loaded through fd_ctrl's serial interface, its S21 and group
#       delay at 10 GHz. (The run also writes the 32 codes at trim 0 and off the grid, which
#       bench model reads.)
#   (d) The whole chain in the trimmed states of trim_pairs (model_chain_trim.sp): at 9.95, 10.0
#       and 10.05 GHz, its bodies at that sweep's operating point (.options keepopinfo). It is its
#       own run: no result of (a) or of another bench enters it.
# Group delay on both sides is -(phase(f + 50 MHz) - phase(f - 50 MHz)) / (2 pi 100 MHz) (DR8).
# Prints (benches/model_compare.py trims) a line a state, the largest |model - transistors|
# group delay, |S21| and arg S21 at 10 GHz (trim_gd_error_ps with its code and trim,
# trim_s21_error_db, trim_phase_error_deg), and body_dev_mv, the largest |body voltage| at the
# operating points of the SPDT, DPDT and attenuator block decks and of the chain in the trimmed
# states (R3-3; row model_trim_body_voltage). Runs in $SIGNOFF_DIR; every deck includes
# $SIGNOFF_NETLIST first (DR9), then $SIGNOFF_HEADER, then the levels above the leaves. Exits
# non-zero when ngspice fails or reports an error, the model does not build or run, or a figure
# or table is missing.
set -euo pipefail
bench=model_trim.sh
source "$(pwd)/benches/model_blocks.sh"
# the trimmed states (code:trim), as tb/fd_ttd_rnm_tb.sv's TRIM_CODES and TRIM_TRIMS, in its order:
# every trim code 1 ... 7, each bit set in some, codes with the output SPDT in both states
trim_pairs="0:1 31:2 21:3 10:4 15:5 16:6 0:7 31:7"

source "$root/benches/build_stamp.sh"
build_check "$root/build/model_vl" model_build
model_bin=$root/build/model_vl/obj_dir/fd_ttd_rnm_tb
[ -x "$model_bin" ] || { echo "$bench: no model binary $model_bin: run 'make model_build'" >&2; exit 1; }

# ---- (a) block runs, (b) the model
model_blocks
model_run states "$model_bin"

# ---- (d) the whole chain in the trimmed states, 9.95, 10.0 and 10.05 GHz
cat >"$dir/model_chain_trim.sp" <<EOD
$(core_at_deck "FaithfulDelay model trim bench: the whole chain in the trimmed states $trim_pairs at 9.95, 10.0 and 10.05 GHz" "$includes")
.control
set wr_singlescale
set wr_vecnames
let bdev = 0
$(for p in $trim_pairs; do
  echo "alterparam code = ${p%:*}"
  echo "alterparam trim = ${p#*:}"
  echo "reset"
  echo "sp lin 3 9.95e9 10.05e9 0"
  echo "wrdata chain_trim_${p%:*}_${p#*:}.dat S_2_1"
  echo "setplot previous"
  echo "if length(v(xdut.x1.xsin.xsw.b0)) <> 1"
  echo "  echo \"error: state $p: the plot before the .sp's is not its operating point\""
  echo "end"
  bodymax $(chainbodies xdut.x1)
done)
echo "body_dev_mv = \$&bdev"
.endc
.end
EOD
spice model_chain_trim.sp

python3 "$root/benches/model_compare.py" trims "$dir" $trim_pairs
