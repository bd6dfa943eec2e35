#!/usr/bin/env bash
# Model bench (command): the real-number model model/fd_ttd_rnm.sv against the transistors.
#   (a) Block runs at the corner, through $SIGNOFF_NETLIST (the drawn cells, extracted) and
#       $SIGNOFF_HEADER, .sp from 4.95 to 18.05 GHz in 50 MHz steps (263 points):
#         model_spdt.sp      fd_spdt, ports c t0 t1, sel = 0 and 1
#         model_dpdt.sp      fd_dpdt, ports a0 a1 b0 b1, (la, lb) = 00 01 10 11 with x = la ^ lb
#         model_sectionI.sp  fd_sectionI (I = 0..4), ports ra da rb db: both lanes of section I
#       and for the switching (R4-2):
#         model_gates.sp     an SPDT block and a DPDT block, 50 ohm on every RF port, their
#                            controls stepping (50 ps edges, as the switching bench's dac_bridge):
#                            every gate of each class on both of its edges (gate_waves.dat)
#         model_vt.sp        the series device's threshold, 100 nA x W/L at Vds = 50 mV (as
#                            benches/vt.sp), and its subthreshold slope over the decade below
#       benches/model_tables.py turns what they write into the model's tables (blocks/): the
#       scattering tables, and gate.tab with each gate class's dead time and time constant on
#       each edge (the slowest gate of the class), the threshold and the slope.
#   (b) The model in Icarus Verilog (tb/fd_ttd_rnm_tb.sv): each of the 32 codes loaded through
#       fd_ctrl's serial interface, its S21 over the table and its group delay; the 32 codes at
#       5.025 ... 18.025 GHz (every 50 MHz, each point midway between two table points), the
#       blocks interpolated there; then all 992 code changes, each loaded after its start code,
#       with the model's settling time.
#   (c) The whole chain, fd_core, in all 32 codes (model_chain.sp): at 9.95 and 10.05 GHz (its
#       sweep holds 10.0 GHz too, unused), and at the 261 points of (b) between the table's.
#   (d) The whole chain switching (model_switch_A_B.sp, one deck a change): the ten changes of
#       bench `switching` (0-21, 21-0, 0-1, 1-0, 0-31, 31-10, 10-31, 31-0, 15-16, 16-15; that
#       bench reaches 15 by a set-up load, here each change starts from the operating point of
#       its start code). A 5 GHz tone of 0.2 V EMF from 50 ohm (ramped on over 0.5 ns) drives RFA,
#       50 ohm loads RFB; LE is at 5 ns; L and X are sources that step at LE + 1.05 ns with 50 ps
#       edges, as the switching bench's logic moves them: adc_bridge 50 ps, d_cosim's output delay
#       (its default, 1 ns, which that deck leaves unset; fd_ctrl itself is zero-delay RTL there)
#       and dac_bridge's 50 ps edge. benches/model_switching.py reads S21 phase at 5 GHz as that
#       bench does (sliding one-period DFT of v(rfb) against the source's EMF on a 1 ps grid,
#       final phase the mean over LE + 15 ... 19 ns, settle time from LE to the last sample more
#       than 3 degrees from final); the waveforms are removed once read.
#   (c) and (d) are their own runs: no result of (a) or of another bench enters them.
# Group delay on both sides is -(phase(f + 50 MHz) - phase(f - 50 MHz)) / (2 pi 100 MHz) (DR8).
# Prints (benches/model_compare.py) gd_error_ps, the largest |model - transistors| group delay
# at 10 GHz over the 32 codes, with its code; gd_offgrid_error_ps, the same over the 32 codes at
# the 259 inner points of (b), with its code and frequency; model_switching_error_ns, the largest
# |model - transistors| settling time over the ten changes, with its change, and each change's
# two figures; each gate class's dead time and time constant; the model's worst change of the
# 992; and body_dev_mv, the largest |body voltage| at the operating points of the block decks, of
# the chain in all 32 codes and of the switching runs' start codes (R3-3). Runs in $SIGNOFF_DIR;
# every deck includes $SIGNOFF_NETLIST first (DR9), then $SIGNOFF_HEADER, then the levels above
# the leaves. Exits non-zero when ngspice fails or reports an error, the model does not build or
# run, or a figure or table is missing.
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
# The switching bench's logic moves L and X 1.05 ns after LE (adc_bridge 50 ps, d_cosim's output
# delay, set to 1 ns there) with 50 ps edges (dac_bridge): the chain's switching decks (d) do the same,
# and the model takes LE to the controls' mid-swing, t_lx_ns, as its logic's delay.
lx_start=1.05n
lx_edge=50p
t_lx_ns=1.075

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

# Gate classes (R4-2): every gate of an SPDT block and of a DPDT block, each edge, from its
# control's mid-swing. The SPDT's sel rises at 2 ns and falls at 12 ns (g0 to g3 on both edges);
# the DPDT goes (la, lb) = 00, 01 at 2 ns (x and lb rise), 00 at 12 ns, 11 at 22 ns (la and lb
# rise, x stays 0), 00 at 32 ns: the straight (g0, g1) and crossed (g2, g3) series gates and the
# shunt gates (g4 to g7) on both edges. Controls have 50 ps edges, as the switching bench's
# dac_bridge gives them. Blocks with their coils, 50 ohm on every RF port. The deck starts Newton
# at the true point (.nodeset, as the block decks) and writes its bodies' largest |v| at the
# operating point; gate_waves.dat holds the controls and gates at the simulator's own time
# points (at most 5 ps apart), for benches/model_tables.py.
swp="pwl(0 0 2n 0 2.05n {vdd} 12n {vdd} 12.05n 0)"
cat >"$dir/model_gates.sp" <<EOD
FaithfulDelay model blocks: every gate of an SPDT and a DPDT block on both edges
$includes
Vdd vdd 0 {vdd}
Vss vss 0 0
Vsel sel 0 $swp
XS c t0 t1 sel vdd vss fd_spdt
Rc  c  0 50
Rt0 t0 0 50
Rt1 t1 0 50
Vx  x  0 $swp
Vla la 0 pwl(0 0 22n 0 22.05n {vdd} 32n {vdd} 32.05n 0)
Vlb lb 0 pwl(0 0 2n 0 2.05n {vdd} 12n {vdd} 12.05n 0 22n 0 22.05n {vdd} 32n {vdd} 32.05n 0)
XD a0 a1 b0 b1 x la lb vdd vss fd_dpdt
Ra0 a0 0 50
Ra1 a1 0 50
Rb0 b0 0 50
Rb1 b1 0 50
$(nodeset xs.xsw 4 b)
$(nodeset xd.xsw 8 bb)
.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
let bdev = 0
$(bodies $(cellbodies xs.xsw 4 b) $(cellbodies xd.xsw 8 bb))
echo "body_dev_mv = \$&bdev"
save v(sel) v(x) v(la) v(lb) $(for g in 0 1 2 3; do echo -n " v(xs.xsw.g$g)"; done) $(for g in 0 1 2 3 4 5 6 7; do echo -n " v(xd.xsw.g$g)"; done)
tran 1p 42n 0 5p
wrdata gate_waves.dat v(sel) v(x) v(la) v(lb) $(for g in 0 1 2 3; do echo -n " v(xs.xsw.g$g)"; done) $(for g in 0 1 2 3 4 5 6 7; do echo -n " v(xd.xsw.g$g)"; done)
.endc
.end
EOD
spice model_gates.sp

# Threshold of the series device (the cells' 120 um, 48 fingers): Vgs where Id = 100 nA x W/L at
# Vds = 50 mV, source and body at 0 (benches/vt.sp's definition), and n phi_t, the subthreshold
# slope over the decade below it: (Vt - Vgs at a tenth of that current) / ln 10.
cat >"$dir/model_vt.sp" <<EOD
FaithfulDelay model blocks: threshold and subthreshold slope of the series switch device
$includes
XM d g 0 0 sg13_lv_nmos w=120u l=0.13u ng=48 as=23.55p ad=22.8p ps=143.84u pd=138.24u
Vd d 0 dc 0.05
Vg g 0 dc 0
.control
dc vg 0 1 0.5m
let ith = -100n*120/0.13
let ith10 = ith/10
meas dc vt_v when i(vd)=\$&ith
meas dc vt10_v when i(vd)=\$&ith10
let nphit_v = (vt_v - vt10_v)/ln(10)
echo "vt_v = \$&vt_v"
echo "nphit_v = \$&nphit_v"
.endc
.end
EOD
spice model_vt.sp

python3 "$root/benches/model_tables.py" "$dir" "$t_lx_ns"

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
FaithfulDelay model bench: the whole chain in all 32 codes at 9.95 and 10.05 GHz, and off the tables' grid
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

# ---- (d) the whole chain switching: the ten changes of bench `switching`, one deck each
# (about 25 ns of a 5 GHz tone through every transistor: 20 to 40 s a change)
changes="0:21 21:0 0:1 1:0 0:31 31:10 10:31 31:0 15:16 16:15"
for ch in $changes; do
  a=${ch%:*} b=${ch#*:}
  cat >"$dir/model_switch_${a}_${b}.sp" <<EOD
FaithfulDelay model bench: the whole chain switching from code $a to code $b, 5 GHz tone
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
XDUT rfa rfb l0 l1 l2 l3 l4 x0 x1 x2 x3 vdd vss fd_core
* tone: 0.2 V EMF (-10 dBm available, as bench switching), on over 0.5 ns from 0, 50 ohm each side
Venv env 0 pwl(0 0 0.5n 1)
Bsrc src 0 v = 0.2*v(env)*sin(2*pi*5e9*time)
Rsrc src rfa 50
Rload rfb 0 50
.control
set wr_singlescale
set wr_vecnames
let bdev = 0
$(bodies $(cellbodies xdut.xsin.xsw 4 b) $(cellbodies xdut.xsout.xsw 4 b) $(for i in 0 1 2 3; do cellbodies xdut.xp$i.xsw 8 bb; done))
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
python3 "$root/benches/model_switching.py" "$dir" $changes >"$dir/model_switching.txt" || {
  cat "$dir/model_switching.txt" >&2; echo "model.sh: the chain's switching figures failed" >&2; exit 1; }
rm -f "$dir"/switch_*_*.dat   # 1.3 MB of waveform a change: read, no longer needed

python3 "$root/benches/model_compare.py" "$dir"
