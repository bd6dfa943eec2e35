#!/usr/bin/env bash
# Model bench (command): the real-number model model/fd_ttd_rnm.sv against the transistors, in
# its 32 states at trim 0 and in a few trimmed states. (Its switching, the 992 code changes, is
# bench `switching`: benches/switching.sh.)
#   (a) Block runs at the corner (benches/model_blocks.sh, shared with bench switching):
#       the SPDT, DPDT, five section and attenuator blocks' S over 4.95-18.05 GHz (263 points;
#       the attenuator in its 8 trim codes), turned into the model's tables (blocks/) by
#       benches/model_tables.py.
#   (b) The model in Icarus Verilog (tb/fd_ttd_rnm_tb.sv, +only=states): each of the 32 codes
#       loaded at trim 0 through fd_ctrl's serial interface (8-bit frames), its S21 over the
#       table and its group delay; the 32 codes at 5.025 ... 18.025 GHz (every 50 MHz, each point
#       midway between two table points), the blocks interpolated there; and the trimmed states
#       of trim_pairs (below), each loaded, its S21 and group delay at 10 GHz.
#   (c) The whole chain, fd_core with its attenuator at trim 0, in all 32 codes (model_chain.sp):
#       at 9.95 and 10.05 GHz (its sweep holds 10.0 GHz too, unused), and at the 261 points of
#       (b) between the table's.
#   (d) The whole chain in the trimmed states of trim_pairs (model_chain_trim.sp): at 9.95, 10.0
#       and 10.05 GHz.
#       (c) and (d) are their own runs: no result of (a) or of another bench enters them.
# Group delay on both sides is -(phase(f + 50 MHz) - phase(f - 50 MHz)) / (2 pi 100 MHz) (DR8).
# Prints (benches/model_compare.py) gd_error_ps, the largest |model - transistors| group delay
# at 10 GHz over the 32 codes at trim 0, with its code; gd_offgrid_error_ps, the same over the
# 32 codes at the 259 inner points of (b), with its code and frequency; for the trimmed states,
# the largest |model - transistors| group delay, |S21| and arg S21 at 10 GHz (trim_gd_error_ps
# with its code and trim, trim_s21_error_db, trim_phase_error_deg); and body_dev_mv, the largest
# |body voltage| at the operating points of this bench's decks: the SPDT, DPDT and attenuator
# block decks and the chain in all 32 codes and in the trimmed states (R3-3; row
# model_body_voltage). Runs in $SIGNOFF_DIR; every deck includes $SIGNOFF_NETLIST first (DR9),
# then $SIGNOFF_HEADER, then the levels above the leaves. Exits non-zero when ngspice fails or
# reports an error, the model does not build or run, or a figure or table is missing.
set -euo pipefail
bench=model.sh
source "$(pwd)/benches/model_blocks.sh"
# the trimmed states (code:trim), as tb/fd_ttd_rnm_tb.sv's TRIM_CODES and TRIM_TRIMS, in its order:
# every trim code 1 ... 7, each bit set in some, codes with the output SPDT in both states
trim_pairs="0:1 31:2 21:3 10:4 15:5 16:6 0:7 31:7"

# ---- (a) block runs, (b) the model in its 32 states
model_blocks
model_run states

# ---- (c) the whole chain at trim 0, 32 codes, 9.95 and 10.05 GHz and off the tables' grid
cat >"$dir/model_chain.sp" <<EOD
FaithfulDelay model bench: the whole chain in all 32 codes at trim 0 at 9.95 and 10.05 GHz, and off the tables' grid
$includes
.include $root/benches/fd_core_at.spice
.param code=0
Vdd vdd 0 {vdd}
Vss vss 0 0
XDUT rfa rfb vdd vss fd_core_at code={code} trim=0
V1 rfa 0 dc 0 ac 1 portnum 1 z0 50
V2 rfb 0 dc 0 ac 0 portnum 2 z0 50
.control
set wr_singlescale
set wr_vecnames
let bdev = 0
let k = 0
while k < 32
  alterparam code = \$&k
  reset
$(bodies $(chainbodies xdut.x1))
  sp lin 3 9.95e9 10.05e9 0
  if k < 10
    set name = chain_code0\$&k
  else
    set name = chain_code\$&k
  end
  wrdata {\$name}.dat S_2_1
  sp lin 261 5.025e9 18.025e9 0
  wrdata {\$name}_offgrid.dat S_2_1
  let k = k + 1
end
echo "chain_codes_run = \$&k"
echo "body_dev_mv = \$&bdev"
.endc
.end
EOD
spice model_chain.sp

# ---- (d) the whole chain in the trimmed states, 9.95, 10.0 and 10.05 GHz
cat >"$dir/model_chain_trim.sp" <<EOD
FaithfulDelay model bench: the whole chain in the trimmed states $trim_pairs at 9.95, 10.0 and 10.05 GHz
$includes
.include $root/benches/fd_core_at.spice
.param code=0 trim=0
Vdd vdd 0 {vdd}
Vss vss 0 0
XDUT rfa rfb vdd vss fd_core_at code={code} trim={trim}
V1 rfa 0 dc 0 ac 1 portnum 1 z0 50
V2 rfb 0 dc 0 ac 0 portnum 2 z0 50
.control
set wr_singlescale
set wr_vecnames
let bdev = 0
$(for p in $trim_pairs; do
  echo "alterparam code = ${p%:*}"
  echo "alterparam trim = ${p#*:}"
  echo "reset"
  bodies $(chainbodies xdut.x1)
  echo "sp lin 3 9.95e9 10.05e9 0"
  echo "wrdata chain_trim_${p%:*}_${p#*:}.dat S_2_1"
done)
echo "body_dev_mv = \$&bdev"
.endc
.end
EOD
spice model_chain_trim.sp

python3 "$root/benches/model_compare.py" "$dir" $trim_pairs
