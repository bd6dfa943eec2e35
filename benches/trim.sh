#!/usr/bin/env bash
# Trim bench (command): the amplitude trim calibrated against the state loss at this corner.
#   (a) trim_pass0.sp: the whole chain (fd_core through $SIGNOFF_NETLIST and $SIGNOFF_HEADER) in
#       its 32 delay states at trim 0, .sp 4.95-18.05 GHz 100 MHz apart (the sparams bench's
#       grid), code00.s2p ... code31.s2p. Benches share no results: these are its own runs.
#   (b) The calibration rule (rf/trim.py, the datasheet's) turns each state's mean loss into its
#       trim code: this corner's table, trim_table.txt.
#   (c) trim_pass1.sp: the 32 states again, each at its trim code: trimmed_code00.s2p ...
#   (d) trim_pass2.sp: the 32 states at the codes of the tt table, benches/trim_table_tt.txt (the
#       table a channel calibrated once at 27 C keeps over temperature; written by this bench at
#       tt with `make trim_table`), tt_table_code00.s2p ...
#   In each of the 96 states the 45 switch bodies (chainbodies of the fd_core in fd_core_at,
#   benches/core_levels.sh) are read at the .sp's own operating point (.options keepopinfo keeps
#   it as a plot beside the .sp's), so that a false operating point (R3-3, docs/failures.md 20)
#   cannot pass into the trimmed figures unseen; each pass writes the largest |body voltage|
#   (mV) and its state to its log.
# Prints (benches/trim_post.py): trimmed_amplitude_error_db (pass c), trimmed_residual_ps,
# trimmed_loss_db, trimmed_s11_db, trimmed_s22_db and trimmed_rel_delay_ps (the specification's
# definitions, rf/ttd.py, each the worse of passes c and d: the calibrated mode under this
# corner's table and under the tt table), tt_table_amplitude_error_db, tt_table_residual_ps (pass d),
# untrimmed_amplitude_error_db (pass a), tt_table_differences, the number of codes whose trim at
# this corner differs from the tt table's (0 at tt unless the committed table is stale),
# trim_body_dev_mv, the largest |body voltage| over the 96 states, with the state where it is
# largest (trim_body_dev_pass 0, 1 or 2 for a, c or d; trim_body_dev_code, trim_body_dev_trim),
# then the corner's table.
# Runs in $SIGNOFF_DIR. Exits non-zero when ngspice fails or reports an error, a file is
# missing, or a figure cannot be taken.
set -euo pipefail
root=$(pwd)
bench=trim.sh
dir=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
net=${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}
hdr=${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}
[ -r "$root/ip/fd_core.spice" ] || { echo "$bench: run from the project root" >&2; exit 1; }
mkdir -p "$dir"
dir=$(cd "$dir" && pwd)
net=$(realpath -e "$net")
hdr=$(realpath -e "$hdr")
table_tt=$(realpath -e "$root/benches/trim_table_tt.txt")

python3 "$root/benches/cell_source.py" "$net" fd_spdt_sw fd_dpdt_sw fd_atten_sw

. "$root/benches/core_levels.sh"
includes=$(core_includes "$net" "$hdr")


pass() {    # pass N PREFIX TABLE: the 32 states at the trims of TABLE (a file, or "zero")
  local n=$1 prefix=$2 table=$3 trims k
  if [ "$table" = zero ]; then
    trims=$(printf '0 %.0s' $(seq 32))
  else
    trims=$(python3 -c "import sys; sys.path.insert(0, '$root')
from rf.trim import read_table
t = read_table('$table'); print(' '.join(str(t[k]) for k in range(32)))")
  fi
  cat >"$dir/trim_pass$n.sp" <<EOD
$(core_at_deck "FaithfulDelay trim bench, pass $n: the chain in its 32 delay states, each at its trim ($table)" "$includes")
.control
compose trims values $trims
let bmax = -1
let bcode = -1
let btrim = -1
let k = 0
while k < 32
  let t = trims[k]
  alterparam code = \$&k
  alterparam trim = \$&t
  reset
  if k < 10
    set name = ${prefix}code0\$&k
  else
    set name = ${prefix}code\$&k
  end
  sp lin 132 4.95e9 18.05e9 0
  let Rbase = 50
  wrs2p {\$name}.s2p
  setplot previous
  if length(v(xdut.x1.xsin.xsw.b0)) <> 1
    echo "error: pass $n, code \$&k: the plot before the .sp's is not its operating point"
  end
  let bdev = 0
$(bodymax $(chainbodies xdut.x1))
  if bdev > bmax
    let bmax = bdev
    let bcode = k
    let btrim = t
  end
  let k = k + 1
end
echo "pass $n: codes_run = \$&k"
echo "pass $n: body_dev_mv = \$&bmax code = \$&bcode trim = \$&btrim"
.endc
.end
EOD
  spice "trim_pass$n.sp"
  grep -q "pass $n: codes_run = 32" "$dir/trim_pass$n.log" || {
    echo "$bench: pass $n did not run all 32 codes" >&2; exit 1; }
}

# (a) trim 0, (b) this corner's table, (c) trimmed, (d) the tt table
pass 0 "" zero
python3 "$root/benches/trim_post.py" table "$dir" "$dir/trim_table.txt"
pass 1 trimmed_ "$dir/trim_table.txt"
pass 2 tt_table_ "$table_tt"
python3 "$root/benches/trim_post.py" figures "$dir" "$table_tt"
