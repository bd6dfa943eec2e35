#!/usr/bin/env bash
# Model bench (command): the real-number model model/fd_ttd_rnm.sv against the transistors.
#   (a) Block runs at the corner, through $SIGNOFF_NETLIST (the drawn cells, extracted) and
#       $SIGNOFF_HEADER, .sp from 4.95 to 18.05 GHz in 50 MHz steps (263 points):
#         model_spdt.sp      fd_spdt, ports c t0 t1, sel = 0 and 1
#         model_dpdt.sp      fd_dpdt, ports a0 a1 b0 b1, (la, lb) = 00 01 10 11 with x = la ^ lb
#         model_sectionI.sp  fd_sectionI (I = 0..4), ports ra da rb db: both lanes of section I
#         model_gate.sp      an SPDT cell's series gate after a control step, rising and
#                            falling: the gate time constant (control mid-swing to 63% of the
#                            gate swing), the larger of the two
#       benches/model_tables.py turns what they write into the model's tables (blocks/).
#   (b) The model in Icarus Verilog (tb/fd_ttd_rnm_tb.sv): each of the 32 codes loaded through
#       fd_ctrl's serial interface, its S21 over the table and its group delay; then all 992
#       code changes, each loaded after its start code, with the model's settling time.
#   (c) The whole chain, fd_core, in all 32 codes at 9.95 and 10.05 GHz (model_chain.sp; its
#       sweep holds 10.0 GHz too, unused): its own run; no result of (a) or of another bench
#       enters it.
# Group delay on both sides is -(phase(10.05 GHz) - phase(9.95 GHz)) / (2 pi 100 MHz) (DR8).
# Prints (benches/model_compare.py) gd_error_ps, the largest |model - transistors| group delay
# at 10 GHz over the 32 codes, with its code; the model's worst code change and its settling
# time; the gate time constant it used; and body_dev_mv, the largest |body voltage| at the
# operating points of the block decks and of the chain (R3-3). Runs in $SIGNOFF_DIR; every deck includes
# $SIGNOFF_NETLIST first (DR9), then $SIGNOFF_HEADER, then the levels above the leaves.
# Exits non-zero when ngspice fails or reports an error, the model does not build or run, or a
# figure or table is missing.
set -euo pipefail
root=$(pwd)
dir=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
net=${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}
hdr=${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}
[ -r "$root/model/fd_ttd_rnm.sv" ] || { echo "model.sh: run from the project root" >&2; exit 1; }
mkdir -p "$dir"

python3 "$root/benches/cell_source.py" "$net" fd_spdt_sw fd_dpdt_sw

includes=".include $net
.include $hdr
.include $root/ip/fd_coil.spice
.include $root/ip/fd_clc.spice
.include $root/ip/fd_lines.spice
.include $root/ip/fd_spdt.spice
.include $root/ip/fd_dpdt.spice
.include $root/ip/fd_wire.spice
.include $root/ip/fd_core.spice"
sweep="sp lin 263 4.95e9 18.05e9 0"

spice() {   # spice DECK: run one deck in the run folder, fail on any error
  local deck=$1 log=${1%.sp}.log
  (cd "$dir" && ngspice -b "$deck" >"$log" 2>&1) || {
    tail -20 "$dir/$log" >&2; echo "model.sh: ngspice failed on $deck" >&2; exit 1; }
  if grep -qiE '^(error|.*fatal)|timestep too small|singular matrix' "$dir/$log"; then
    grep -iE '^(error|.*fatal)|timestep too small|singular matrix' "$dir/$log" | head -5 >&2
    echo "model.sh: ngspice reported an error in $deck" >&2; exit 1
  fi
}
svec() {    # svec N: the names S_i_j of an N-port, row by row
  local n=$1 i j out=""
  for ((i = 1; i <= n; i++)); do for ((j = 1; j <= n; j++)); do out+=" S_${i}_${j}"; done; done
  echo "$out"
}

# Bodies (R3-3). Alone, a DPDT block at ss_cold settles on a false operating point with its deep
# n-wells near +8 V and its bodies near -0.9 V (docs/failures.md 20), so the block decks give
# Newton a start, deep n-wells at vdd and bodies at 0 V (.nodeset: a first guess, not a
# constraint), and every deck writes the largest |body voltage| (mV) at each state's operating
# point; benches/model_compare.py prints the largest as body_dev_mv.
nodeset() {  # nodeset INSTANCE NBODY BODYNAME: .nodeset of one cell's deep n-wells and bodies
  local x=$1 n=$2 b=$3 k out=".nodeset"
  for ((k = 0; k < n; k++)); do out+=" v($x.nw$k)={vdd} v($x.$b$k)=0"; done
  echo "$out"
}
bodies() {  # bodies NODE...: control lines raising bdev to the largest |v| (mV) of the nodes
  echo "op"
  echo "foreach node $*"
  echo '  let vb = abs(1e3*v($node))'
  echo '  let bdev = (bdev + vb + abs(bdev - vb))/2'
  echo "end"
}
cellbodies() {  # cellbodies INSTANCE NBODY BODYNAME: the node names of one cell's bodies
  local x=$1 n=$2 b=$3 k out=""
  for ((k = 0; k < n; k++)); do out+=" $x.$b$k"; done
  echo "$out"
}

# ---- (a) block runs
cat >"$dir/model_spdt.sp" <<EOD
FaithfulDelay model blocks: the SPDT block (ports c t0 t1) with sel = 0 and 1
$includes
.param sel=0
Vdd vdd 0 {vdd}
Vss vss 0 0
Vsel sel 0 {vdd*sel}
XB c t0 t1 sel vdd vss fd_spdt
V1 c  0 dc 0 ac 1 portnum 1 z0 50
V2 t0 0 dc 0 ac 0 portnum 2 z0 50
V3 t1 0 dc 0 ac 0 portnum 3 z0 50
$(nodeset xb.xsw 4 b)
.control
set wr_singlescale
set wr_vecnames
let bdev = 0
foreach s 0 1
  alterparam sel = \$s
  reset
$(bodies $(cellbodies xb.xsw 4 b))
  $sweep
  wrdata spdt_s{\$s}.dat $(svec 3)
end
echo "body_dev_mv = \$&bdev"
.endc
.end
EOD
spice model_spdt.sp

cat >"$dir/model_dpdt.sp" <<EOD
FaithfulDelay model blocks: the DPDT block (ports a0 a1 b0 b1) in its four states
$includes
.param la=0 lb=0
Vdd vdd 0 {vdd}
Vss vss 0 0
Vla la 0 {vdd*la}
Vlb lb 0 {vdd*lb}
Vx  x  0 {vdd*(la+lb-2*la*lb)}
XB a0 a1 b0 b1 x la lb vdd vss fd_dpdt
V1 a0 0 dc 0 ac 1 portnum 1 z0 50
V2 a1 0 dc 0 ac 0 portnum 2 z0 50
V3 b0 0 dc 0 ac 0 portnum 3 z0 50
V4 b1 0 dc 0 ac 0 portnum 4 z0 50
$(nodeset xb.xsw 8 bb)
.control
set wr_singlescale
set wr_vecnames
let bdev = 0
foreach a 0 1
  foreach b 0 1
    alterparam la = \$a
    alterparam lb = \$b
    reset
$(bodies $(cellbodies xb.xsw 8 bb))
    $sweep
    wrdata dpdt_a{\$a}b{\$b}.dat $(svec 4)
  end
end
echo "body_dev_mv = \$&bdev"
.endc
.end
EOD
spice model_dpdt.sp

for i in 0 1 2 3 4; do
  cat >"$dir/model_section$i.sp" <<EOD
FaithfulDelay model blocks: section $i, both lanes (ports ra da rb db)
$includes
XB ra da rb db fd_section$i
V1 ra 0 dc 0 ac 1 portnum 1 z0 50
V2 da 0 dc 0 ac 0 portnum 2 z0 50
V3 rb 0 dc 0 ac 0 portnum 3 z0 50
V4 db 0 dc 0 ac 0 portnum 4 z0 50
.control
set wr_singlescale
set wr_vecnames
$sweep
wrdata section$i.dat $(svec 4)
.endc
.end
EOD
  spice "model_section$i.sp"
done

# Gate time constant: the series device c-t1's gate (xg.g1) rises after sel rises at 2 ns and
# falls after sel falls at 12 ns (100 ps edges); from the control's mid-swing to 63% of the
# gate's swing. The larger of the rising and falling figures is the model's tau_g.
cat >"$dir/model_gate.sp" <<EOD
FaithfulDelay model blocks: gate time constant of a series device
$includes
Vdd vdd 0 {vdd}
Vss vss 0 0
Vhi hi 0 {vdd}
Vstep gsel 0 pwl(0 0 2n 0 2.1n {vdd} 12n {vdd} 12.1n 0)
XG g0 gt0 gt1 gsel vdd vss fd_spdt_sw
Rg0 g0 0 50
Rg1 gt0 0 50
Rg2 gt1 0 50
$(nodeset xg 4 b)
.option method=gear
.control
let bdev = 0
$(bodies $(cellbodies xg 4 b))
echo "body_dev_mv = \$&bdev"
save v(gsel) v(xg.g1) v(hi)
tran 1p 22n 0 2p
meas tran g_lo find v(xg.g1) at=1.9n
meas tran g_hi find v(xg.g1) at=11.9n
let vm = 0.5*v(hi)[0]
let vr = g_lo + 0.632*(g_hi - g_lo)
let vf = g_hi - 0.632*(g_hi - g_lo)
meas tran t_r0 when v(gsel)=\$&vm rise=1
meas tran t_r1 when v(xg.g1)=\$&vr rise=1
meas tran t_f0 when v(gsel)=\$&vm fall=1
meas tran t_f1 when v(xg.g1)=\$&vf fall=1
let tau_rise_ns = (t_r1 - t_r0)*1e9
let tau_fall_ns = (t_f1 - t_f0)*1e9
echo "tau_rise_ns = \$&tau_rise_ns"
echo "tau_fall_ns = \$&tau_fall_ns"
.endc
.end
EOD
spice model_gate.sp

python3 "$root/benches/model_tables.py" "$dir"

# ---- (b) the model in Icarus Verilog
iverilog -g2012 -Wall -o "$dir/fd_ttd_rnm_tb.vvp" \
  "$root/rtl/fd_ctrl.sv" "$root/model/fd_ttd_rnm.sv" "$root/tb/fd_ttd_rnm_tb.sv" 2>"$dir/model_compile.log" || {
  cat "$dir/model_compile.log" >&2; echo "model.sh: the model does not compile" >&2; exit 1; }
(cd "$dir" && vvp -n fd_ttd_rnm_tb.vvp +blocks=blocks +out=model_states.txt >model_sim.log 2>&1) || {
  tail -20 "$dir/model_sim.log" >&2; echo "model.sh: the model's run failed" >&2; exit 1; }
grep -qE '^model_done$' "$dir/model_sim.log" || {
  tail -20 "$dir/model_sim.log" >&2; echo "model.sh: the model's run did not finish" >&2; exit 1; }

# ---- (c) the whole chain, 32 codes, 9.95 and 10.05 GHz
cat >"$dir/model_chain.sp" <<EOD
FaithfulDelay model bench: the whole chain in all 32 codes at 9.95 and 10.05 GHz
$includes
.include $root/benches/fd_core_at.spice
.param code=0
Vdd vdd 0 {vdd}
Vss vss 0 0
XDUT rfa rfb vdd vss fd_core_at code={code}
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
$(bodies $(cellbodies xdut.x1.xsin.xsw 4 b) $(cellbodies xdut.x1.xsout.xsw 4 b) $(for i in 0 1 2 3; do cellbodies xdut.x1.xp$i.xsw 8 bb; done))
  sp lin 3 9.95e9 10.05e9 0
  if k < 10
    set name = chain_code0\$&k
  else
    set name = chain_code\$&k
  end
  wrdata {\$name}.dat S_2_1
  let k = k + 1
end
echo "chain_codes_run = \$&k"
echo "body_dev_mv = \$&bdev"
.endc
.end
EOD
spice model_chain.sp

python3 "$root/benches/model_compare.py" "$dir"
