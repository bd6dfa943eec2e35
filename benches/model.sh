#!/usr/bin/env bash
# Model bench (command): the real-number model model/fd_ttd_rnm.sv against the transistors, in
# its 32 states at trim 0. (Its trimmed states are bench `model_trim`, benches/model_trim.sh;
# its switching, the code changes of both modes, bench `switching`, benches/switching.sh. The
# planted model reflections fault reruns this bench alone, so it holds no trimmed state.)
#   (a) Block runs at the corner (benches/model_blocks.sh, shared with benches model_trim,
#       model_blocks and switching): the SPDT, DPDT, five section and attenuator blocks' S over
#       4.95-18.05 GHz (263 points; the attenuator in its 8 trim codes, about 1 s, as the model
#       reads all eight tables at its start), turned into the model's tables (blocks/) by
#       benches/model_tables.py.
#   (b) The model in Icarus Verilog (tb/fd_ttd_rnm_tb.sv, +only=states): each of the 32 codes
#       loaded at trim 0 through fd_ctrl's serial interface (8-bit frames), its S21 over the
#       table and its group delay; the 32 codes at 5.025 ... 18.025 GHz (every 50 MHz, each point
#       midway between two table points), the blocks interpolated there. (Its trimmed states'
#       lines are read by bench model_trim.)
#   (c) The whole chain, fd_core with its attenuator at trim 0, in all 32 codes (model_chain.sp):
#       at 9.95 and 10.05 GHz, and at the 261 points of (b) between the table's, all in one sweep
#       a code (5.025-18.025 GHz in 25 MHz steps), its bodies at that sweep's operating point. It
#       is its own run: no result of (a) or of another bench enters it.
# Group delay on both sides is -(phase(f + 50 MHz) - phase(f - 50 MHz)) / (2 pi 100 MHz) (DR8).
# Prints (benches/model_compare.py codes) gd_error_ps, the largest |model - transistors| group
# delay at 10 GHz over the 32 codes at trim 0, with its code (row model_agreement);
# gd_offgrid_error_ps, the same over the 32 codes at the 259 inner points of (b), with its code
# and frequency (row model_gd_offgrid); and body_dev_mv, the largest |body voltage| at the
# operating points of this bench's decks: the SPDT, DPDT and attenuator block decks and the
# chain in all 32 codes (R3-3; row model_body_voltage). Runs in $SIGNOFF_DIR; every deck includes
# $SIGNOFF_NETLIST first (DR9), then $SIGNOFF_HEADER, then the levels above the leaves. Exits
# non-zero when ngspice fails or reports an error, the model does not build or run, or a figure
# or table is missing.
set -euo pipefail
bench=model.sh
source "$(pwd)/benches/model_blocks.sh"

# ---- (a) block runs, (b) the model in its 32 states
model_blocks
model_run states

# ---- (c) the whole chain at trim 0, 32 codes, 9.95 and 10.05 GHz and off the tables' grid: one
# .sp a code from 5.025 to 18.025 GHz in 25 MHz steps (521 points) holds both, the bodies read at
# its own operating point (.options keepopinfo): the operating point after each reset is most of
# a code's time, and the S at a frequency is the same from any sweep that holds it
cat >"$dir/model_chain.sp" <<EOD
$(core_at_deck "FaithfulDelay model bench: the whole chain in all 32 codes at trim 0 at 9.95 and 10.05 GHz, and off the tables' grid" "$includes")
.control
set wr_singlescale
set wr_vecnames
let bdev = 0
let k = 0
while k < 32
  alterparam code = \$&k
  reset
  sp lin 521 5.025e9 18.025e9 0
  if k < 10
    set name = chain_code0\$&k
  else
    set name = chain_code\$&k
  end
  wrdata {\$name}.dat S_2_1
  setplot previous
  if length(v(xdut.x1.xsin.xsw.b0)) <> 1
    echo "error: code \$&k: the plot before the .sp's is not its operating point"
  end
$(bodymax $(chainbodies xdut.x1))
  let k = k + 1
end
echo "chain_codes_run = \$&k"
echo "body_dev_mv = \$&bdev"
.endc
.end
EOD
spice model_chain.sp

python3 "$root/benches/model_compare.py" codes "$dir"
