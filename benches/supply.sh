#!/usr/bin/env bash
# Supply bench (command): idle supply current of FaithfulDelay at the corner, in uA.
#   idd_ua = the RF core's idle VDD current from a transient (transistors: the gate drivers,
#            local inverters and isolbox junctions of the six switch cells and the attenuator
#            cell; the corner's models, vdd and temperature), the worst of eight states in
#            the two modes a user runs: codes 0, 31, 21 and 10 at trim 0, which set each of
#            the nine delay controls L and X both ways with the three trim controls T low, and
#            codes 0, 15, 21 and 10 at their trims from the tt table (benches/trim_table_tt.txt,
#            the calibrated mode), which set each delay control both ways and each trim
#            control high in at least one state (the bench stops when the table's trims for
#            these codes leave a trim control never high). Each control drives its own local
#            inverter and gate-bias networks, so the eight states hold every driver in both
#            its states; the other 56 of the 64 states are not run
#          + the standard-cell leakage current of fd_ctrl's routed netlist: benches/leakage.sh
#            on fd_ctrl's one build (flow/build.sh: the OpenROAD flow's final netlist, the
#            gate-level bench's, with its clock, buffer and hold-repair cells; the fillers it drops have zero
#            leakage; printed as logic_cells), by OpenSTA at the Liberty that leakage.sh names
#            for the corner: tt typ 1.20 V 25 C; ss_hot slow 1.08 V 125 C; ff_cold fast 1.32 V
#            -40 C; ss_cold typ 1.20 V 25 C (no slow -40 C Liberty; an upper bound); ff_hot
#            slow 1.35 V 125 C (no fast 125 C Liberty: the fast process's extra leakage is not
#            cornered, so the logic's share understates that corner). The leakage current is
#            the Liberty's leakage power over the Liberty's own supply.
# The corner is signoff's: SIGNOFF_CORNER picks the Liberty, $SIGNOFF_HEADER gives the deck its
# models, vdd and temperature. The specification states this row at the typical corner only;
# the bench prints it at every corner it runs at. Runs in $SIGNOFF_DIR; the deck includes
# $SIGNOFF_NETLIST first (DR9), then $SIGNOFF_HEADER, then the levels above. The flow is not
# run here: `make flow_build` builds it once before the sign-off runs, and leakage.sh stops
# when that build is missing or stale.
set -euo pipefail
root=$(pwd)
bench=supply.sh
dir=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
mkdir -p "$dir"
# ngspice runs in $dir (spice, benches/core_levels.sh), so every path it reads is made absolute
dir=$(cd "$dir" && pwd)
net=$(realpath -e "${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}")
hdr=$(realpath -e "${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}")
python3 "$root/benches/cell_source.py" "$net" fd_spdt_sw fd_dpdt_sw fd_atten_sw
. "$root/benches/core_levels.sh"

# The eight states (code:trim): four at trim 0, four at their tt-table trims (the table read and
# checked by rf/trim.py's read_table).
table=$(realpath -e "$root/benches/trim_table_tt.txt")
calibrated=$(cd "$root" && python3 -c 'import sys; from rf import trim
t = trim.read_table(sys.argv[1]); print(" ".join(f"{k}:{t[k]}" for k in (0, 15, 21, 10)))' "$table")
states="0:0 31:0 21:0 10:0 $calibrated"
tbits=0
for st in $calibrated; do
  tbits=$((tbits | ${st#*:}))
done
[ "$tbits" -eq 7 ] || {
  echo "$bench: the tt table's trims for codes 0, 15, 21 and 10 leave a trim control never high ($states)" >&2
  exit 1; }

{
cat <<EOD
FaithfulDelay idle supply current of the RF core
$(core_includes "$net" "$hdr")
.option method=gear
.include $root/benches/fd_core_at.spice
.subckt core_at vcc vss code=0 trim=0
* one core in a fixed state, both ports to 50 ohm
X1 rfa rfb vcc vss fd_core_at code={code} trim={trim}
Ra rfa 0 50
Rb rfb 0 50
.ends core_at
Vss vss 0 0
EOD
n=0
for st in $states; do
  echo "V$n v$n 0 {vdd}"
  echo "XC$n v$n vss core_at code=${st%:*} trim=${st#*:}"
  n=$((n + 1))
done
echo ".control"
echo "tran 100p 200n"
n=0
for st in $states; do
  echo "meas tran i$n avg i(v$n) from=150n to=200n"
  echo "let a$n = -1e9*i$n"
  if [ "$n" -eq 0 ]; then echo "let m = a0"; else echo "let m = (m + a$n + abs(m - a$n))/2"; fi
  echo "echo \"core_idd_state_na: code ${st%:*} trim ${st#*:} \$&a$n\""
  n=$((n + 1))
done
echo "echo \"core_idd_na = \$&m\""
echo ".endc"
echo ".end"
} >"$dir/supply.sp"
spice supply.sp
# and no step of the operating point failed (a failed .op leaves latches metastable)
if grep -qi 'failed' "$dir/supply.log"; then
  grep -i 'failed' "$dir/supply.log" | head -5 >&2
  echo "supply.sh: ngspice reported a failure in supply.log" >&2; exit 1
fi
core=$(sed -n 's/^core_idd_na = \([-0-9.eE+]*\)$/\1/p' "$dir/supply.log")
[ -n "$core" ] || { echo "supply.sh: no core current in supply.log" >&2; exit 1; }
grep '^core_idd_state_na' "$dir/supply.log"

bash "$root/benches/leakage.sh" "$dir/leakage" "${SIGNOFF_CORNER:?SIGNOFF_CORNER is not set}" >"$dir/leakage.out"
cat "$dir/leakage.out"
na=$(sed -n 's/^logic_leakage_na = \([0-9.eE+-]*\)$/\1/p' "$dir/leakage.out")
[ "$(printf '%s\n' "$na" | grep -c .)" -eq 1 ] || { echo "supply.sh: no single leakage figure from leakage.sh" >&2; exit 1; }
python3 - "$core" "$na" <<'EOP'
import sys
core_na, logic_na = map(float, sys.argv[1:])
print(f"core_idd_na = {core_na:.3f}")
print(f"idd_ua = {(core_na + logic_na) / 1e3:.5f}")
EOP
