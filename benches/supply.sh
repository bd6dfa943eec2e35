#!/usr/bin/env bash
# Supply bench (command): idle supply current of FaithfulDelay at the corner, in uA.
#   idd_ua = the RF core's idle VDD current from a transient (transistors: the gate drivers,
#            local inverters and isolbox junctions of the six switch cells and the attenuator
#            cell; worst of four codes, 0, 31, 21 and 10, that set each of the nine delay
#            controls L and X both ways, all at trim 0: the three trim controls T are low in
#            every code, so the attenuator's drivers are measured in that state only; the
#            corner's models, vdd and temperature)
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

cat >"$dir/supply.sp" <<EOD
FaithfulDelay idle supply current of the RF core
$(core_includes "$net" "$hdr")
.option method=gear
.include $root/benches/fd_core_at.spice
.subckt core_at vcc vss code=0
* one core in a fixed state, both ports to 50 ohm
X1 rfa rfb vcc vss fd_core_at code={code}
Ra rfa 0 50
Rb rfb 0 50
.ends core_at
Vss vss 0 0
V0 v0 0 {vdd}
V31 v31 0 {vdd}
V21 v21 0 {vdd}
V10 v10 0 {vdd}
XC0 v0 vss core_at code=0
XC31 v31 vss core_at code=31
XC21 v21 vss core_at code=21
XC10 v10 vss core_at code=10
.control
tran 100p 200n
meas tran i0 avg i(v0) from=150n to=200n
meas tran i31 avg i(v31) from=150n to=200n
meas tran i21 avg i(v21) from=150n to=200n
meas tran i10 avg i(v10) from=150n to=200n

let a0 = -1e9*i0
let a31 = -1e9*i31
let a21 = -1e9*i21
let a10 = -1e9*i10
let m = (a0 + a31 + abs(a0 - a31))/2
let m = (m + a21 + abs(m - a21))/2
let m = (m + a10 + abs(m - a10))/2
echo "core_idd_na = \$&m"
echo "core_idd_codes_na: code 0 \$&a0, code 31 \$&a31, code 21 \$&a21, code 10 \$&a10"
.endc
.end
EOD
spice supply.sp
# and no step of the operating point failed (a failed .op leaves latches metastable)
if grep -qi 'failed' "$dir/supply.log"; then
  grep -i 'failed' "$dir/supply.log" | head -5 >&2
  echo "supply.sh: ngspice reported a failure in supply.log" >&2; exit 1
fi
core=$(sed -n 's/^core_idd_na = \([-0-9.eE+]*\)$/\1/p' "$dir/supply.log")
[ -n "$core" ] || { echo "supply.sh: no core current in supply.log" >&2; exit 1; }
grep '^core_idd_codes_na' "$dir/supply.log"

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
