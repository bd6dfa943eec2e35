# Shared part of the command benches `model` (benches/model.sh), `model_trim`
# (benches/model_trim.sh) and `switching` (benches/switching.sh), sourced by each; run alone, it
# is bench `model_blocks`: the block decks and their tables, and body_dev_mv, the largest |body
# voltage| of its SPDT, DPDT and attenuator decks (row model_block_body_voltage; the short bench
# that the planted DPDT nodeset fault reruns). Benches share no results, so each bench runs these
# block decks in its own run folder and builds its own tables from them.
#   model_blocks   the block runs at the corner, through $SIGNOFF_NETLIST (the drawn cells,
#                  extracted) and $SIGNOFF_HEADER:
#       model_spdt.sp      fd_spdt, ports c t0 t1, sel = 0 and 1, .sp 4.95-18.05 GHz in 50 MHz
#                          steps (263 points)
#       model_dpdt.sp      fd_dpdt, ports a0 a1 b0 b1, (la, lb) = 00 01 10 11 with x = la ^ lb, .sp
#       model_sectionI.sp  fd_sectionI (I = 0..4), ports ra da rb db: both lanes of section I, .sp
#       model_atten.sp     fd_atten, ports p q, trim code T = 0 ... 7 (t0 t1 t2 its bits), .sp
#                  then benches/model_tables.py turns what they write into the model's
#                  scattering tables (blocks/). The SPDT, DPDT and attenuator decks write
#                  body_dev_mv, the largest |body voltage| (mV) at their operating points (R3-3).
#   model_paths    (bench switching only) each switch block and the attenuator through every change of its
#                  state with a 5 GHz tone in quadrature (model_paths_spdt.sp, model_paths_dpdt.sp,
#                  below), turned into blocks/switch.tab by benches/model_tables.py --paths: the
#                  weights of the block's old and new states after each change. Both decks write
#                  body_dev_mv.
#   model_run ARG [BINARY]  the model (model/fd_ttd_rnm.sv, with fd_ctrl) run on those tables by
#                  its bench tb/fd_ttd_rnm_tb.sv, +only=ARG (states: the 32 codes and off the
#                  grid; changes: the 992 code changes), model_sim.log: compiled here in Icarus
#                  Verilog, or the Verilator BINARY of model/build.sh.
# Expects bench (the bench's name, for messages), and the project root as the working folder;
# sets root, dir ($SIGNOFF_DIR), net ($SIGNOFF_NETLIST) and hdr ($SIGNOFF_HEADER), makes the run
# folder and prints where each switch cell came from (benches/cell_source.py, DR9). Every deck
# includes $SIGNOFF_NETLIST first (DR9), then $SIGNOFF_HEADER, then the levels above the leaves.

if [[ "${BASH_SOURCE[0]}" == "$0" ]]; then set -euo pipefail; bench=model_blocks.sh; fi
root=$(pwd)
dir=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
net=${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}
hdr=${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}
[ -r "$root/model/fd_ttd_rnm.sv" ] || { echo "$bench: run from the project root" >&2; exit 1; }
mkdir -p "$dir"
python3 "$root/benches/cell_source.py" "$net" fd_spdt_sw fd_dpdt_sw fd_atten_sw

. "$root/benches/core_levels.sh"
includes=$(core_includes "$net" "$hdr")
sweep="sp lin 263 4.95e9 18.05e9 0"
# The switching bench's logic moves L and X 1.05 ns after LE (adc_bridge 50 ps, d_cosim's output
# delay, set to delay=1n in benches/switching.sh) with 50 ps edges (dac_bridge): the chain's
# switching decks do the same, and the model takes LE to the controls' mid-swing, t_lx_ns, as
# its logic's delay.
lx_start=1.05n
lx_edge=50p
t_lx_ns=1.075

svec() {    # svec N: the names S_i_j of an N-port, row by row
  local n=$1 i j out=""
  for ((i = 1; i <= n; i++)); do for ((j = 1; j <= n; j++)); do out+=" S_${i}_${j}"; done; done
  echo "$out"
}

model_blocks() {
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

  local i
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

  cat >"$dir/model_atten.sp" <<EOD
FaithfulDelay model blocks: the attenuator block (ports p q) in its 8 trim codes
$includes
.include $root/benches/fd_decode.spice
.param trim=0
Vdd vdd 0 {vdd}
Vss vss 0 0
VT0 t0 0 {vdd*dbit(trim, 0)}
VT1 t1 0 {vdd*dbit(trim, 1)}
VT2 t2 0 {vdd*dbit(trim, 2)}
XB p q t0 t1 t2 vdd vss fd_atten
V1 p 0 dc 0 ac 1 portnum 1 z0 50
V2 q 0 dc 0 ac 0 portnum 2 z0 50
$(attennodeset xb.xsw)
.control
set wr_singlescale
set wr_vecnames
let bdev = 0
let k = 0
while k < 8
  alterparam trim = \$&k
  reset
$(bodies $(attenbodies xb.xsw))
  $sweep
  set name = atten_t\$&k
  wrdata {\$name}.dat $(svec 2)
  let k = k + 1
end
echo "atten_codes_run = \$&k"
echo "body_dev_mv = \$&bdev"
.endc
.end
EOD
  spice model_atten.sp

  python3 "$root/benches/model_tables.py" "$dir"
}

# The switching blocks (bench switching): each switch block through every change of its
# state, a 5 GHz tone on, with 50 ohm on every RF port, its controls stepping as the chain's
# logic moves them (50 ps edges). Each block is there in copies that differ only in the tone at
# its input: 0.2 V EMF cos(w t), 0.2 V EMF sin(w t) (each input port of the DPDT in turn) and
# none. The copy without tone holds what the control edges alone put on the ports, which the
# other copies' outputs lose; then cos and sin give the path's instantaneous transfer exactly,
#   H(t) = 2 ((y_cos(t) - y_none(t)) + j (y_sin(t) - y_none(t))) exp(-j w t) / 0.2 V
# (a linear network answers e^(jwt) with H(t) e^(jwt), and cos + j sin = e^(jwt)). The SPDT steps
# sel 0 -> 1 -> 0; the DPDT goes through its 12 changes of (la, lb), with x = la ^ lb, in the
# order 00 01 00 10 00 11 01 10 01 11 10 11 00; one change every 6 ns, the first at 2 ns (the tone
# ramps on over 0.5 ns from 0). benches/model_tables.py turns the waves into switch.tab. Both decks
# start Newton at the true point (.nodeset, as the block decks) and write body_dev_mv.
# tour NAME N: sets the array NAME to an Eulerian circuit of the N (N - 1) ordered changes among
# the states 0 ... N - 1, from 0 back to 0: 0 1 0 2 ... 0 N-1, then 1 2 1 3 ... 1 N-1, ...,
# N-2 N-1, 0 (each change i -> j and j -> i of i < j within i's run, N-1 -> i between runs)
tour() {
  local -n out=$1
  local n=$2 i j
  out=()
  for ((i = 0; i < n - 1; i++)); do
    for ((j = i + 1; j < n; j++)); do out+=("$i" "$j"); done
  done
  out+=(0)
}

model_paths() {
  local period=6 k
  local states=() i j
  tour states 4                                 # 2 la + lb, the DPDT's Eulerian circuit of its changes
  local sel_pwl="pwl(0 0 2n 0 2.05n {vdd} 8n {vdd} 8.05n 0)" la_pwl="pwl(0 0" lb_pwl="pwl(0 0" x_pwl="pwl(0 0"
  for ((k = 1; k < ${#states[@]}; k++)); do
    local t=$((2 + period * (k - 1))) o=${states[k-1]} n=${states[k]}
    la_pwl+=" ${t}n {vdd*$((o >> 1))} ${t}.05n {vdd*$((n >> 1))}"
    lb_pwl+=" ${t}n {vdd*$((o & 1))} ${t}.05n {vdd*$((n & 1))}"
    x_pwl+=" ${t}n {vdd*$(((o >> 1) ^ (o & 1)))} ${t}.05n {vdd*$(((n >> 1) ^ (n & 1)))}"
  done
  la_pwl+=")" lb_pwl+=")" x_pwl+=")"
  local tone="Venv env 0 pwl(0 0 0.5n 1)
Bcos ecos 0 v = 0.2*v(env)*cos(2*pi*5e9*time)
Bsin esin 0 v = 0.2*v(env)*sin(2*pi*5e9*time)"

  cat >"$dir/model_paths_spdt.sp" <<EOD
FaithfulDelay model switching blocks: the SPDT's paths at 5 GHz while sel steps, tone in quadrature
$includes
Vdd vdd 0 {vdd}
Vss vss 0 0
$tone
Vsel sel 0 $sel_pwl
$(for c in cos sin none; do
  src=$([ $c = none ] && echo 0 || echo e$c)
  echo "XS$c c$c t0$c t1$c sel vdd vss fd_spdt"
  echo "Rc$c $src c$c 50"
  echo "Rt0$c t0$c 0 50"
  echo "Rt1$c t1$c 0 50"
  nodeset xs$c.xsw 4 b
done)
.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
let bdev = 0
$(bodies $(for c in cos sin none; do cellbodies xs$c.xsw 4 b; done))
echo "body_dev_mv = \$&bdev"
save $(for c in cos sin none; do echo -n " v(t0$c) v(t1$c)"; done)
tran 1p 14n 0 1n
linearize $(for c in cos sin none; do echo -n " v(t0$c) v(t1$c)"; done)
wrdata paths_spdt.dat $(for c in cos sin none; do echo -n " v(t0$c) v(t1$c)"; done)
.endc
.end
EOD
  spice model_paths_spdt.sp

  local copies="a0cos a0sin a1cos a1sin none"
  cat >"$dir/model_paths_dpdt.sp" <<EOD
FaithfulDelay model switching blocks: the DPDT's paths at 5 GHz through its 12 changes, tone in quadrature
$includes
Vdd vdd 0 {vdd}
Vss vss 0 0
$tone
Vla la 0 $la_pwl
Vlb lb 0 $lb_pwl
Vx x 0 $x_pwl
$(for c in $copies; do
  s0=0 s1=0
  case $c in a0*) s0=e${c#a0} ;; a1*) s1=e${c#a1} ;; esac
  echo "XD$c a0$c a1$c b0$c b1$c x la lb vdd vss fd_dpdt"
  echo "Ra0$c $s0 a0$c 50"
  echo "Ra1$c $s1 a1$c 50"
  echo "Rb0$c b0$c 0 50"
  echo "Rb1$c b1$c 0 50"
  nodeset xd$c.xsw 8 bb
done)
.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
let bdev = 0
$(bodies $(for c in $copies; do cellbodies xd$c.xsw 8 bb; done))
echo "body_dev_mv = \$&bdev"
save $(for c in $copies; do echo -n " v(b0$c) v(b1$c)"; done)
tran 1p $((2 + period * 12))n 0 1n
linearize $(for c in $copies; do echo -n " v(b0$c) v(b1$c)"; done)
wrdata paths_dpdt.dat $(for c in $copies; do echo -n " v(b0$c) v(b1$c)"; done)
.endc
.end
EOD
  spice model_paths_dpdt.sp


  local trims=() t_pwl=("pwl(0 0" "pwl(0 0" "pwl(0 0") b
  tour trims 8                                  # T = 4 t2 + 2 t1 + t0: its 56 changes
  for ((k = 1; k < ${#trims[@]}; k++)); do
    local t=$((2 + period * (k - 1))) o=${trims[k-1]} n=${trims[k]}
    for b in 0 1 2; do t_pwl[b]+=" ${t}n {vdd*$(((o >> b) & 1))} ${t}.05n {vdd*$(((n >> b) & 1))}"; done
  done
  cat >"$dir/model_paths_atten.sp" <<EOD
FaithfulDelay model switching blocks: the attenuator's path at 5 GHz through its 56 trim changes, tone in quadrature
$includes
Vdd vdd 0 {vdd}
Vss vss 0 0
$tone
$(for b in 0 1 2; do echo "VT$b t$b 0 ${t_pwl[b]})"; done)
$(for c in cos sin none; do
  src=$([ $c = none ] && echo 0 || echo e$c)
  echo "XA$c p$c q$c t0 t1 t2 vdd vss fd_atten"
  echo "Rp$c $src p$c 50"
  echo "Rq$c q$c 0 50"
  attennodeset xa$c.xsw
done)
.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
let bdev = 0
$(bodies $(for c in cos sin none; do attenbodies xa$c.xsw; done))
echo "body_dev_mv = \$&bdev"
save $(for c in cos sin none; do echo -n " v(q$c)"; done)
tran 1p $((2 + period * 56))n 0 1n
linearize $(for c in cos sin none; do echo -n " v(q$c)"; done)
wrdata paths_atten.dat $(for c in cos sin none; do echo -n " v(q$c)"; done)
.endc
.end
EOD
  spice model_paths_atten.sp

  python3 "$root/benches/model_tables.py" "$dir" --paths "$t_lx_ns"
}

model_run() {   # model_run PART [BINARY [PLUSARG ...]]: the model on blocks/, +only=PART; in Icarus
                # Verilog, compiled here from the sources, or the Verilator BINARY of model/build.sh
                # with the PLUSARGs (+trims=FILE, +list=FILE: tb/fd_ttd_rnm_tb.sv)
  if [ $# -ge 2 ]; then
    cp "$2" "$dir/fd_ttd_rnm_tb.bin"
    (cd "$dir" && ./fd_ttd_rnm_tb.bin +blocks=blocks +only="$1" +out=model_states.txt "${@:3}" >model_sim.log 2>&1) || {
      tail -20 "$dir/model_sim.log" >&2; echo "$bench: the model's run failed" >&2; exit 1; }
  else
    iverilog -g2012 -Wall -o "$dir/fd_ttd_rnm_tb.vvp" \
      "$root/rtl/fd_ctrl.sv" "$root/model/fd_ttd_rnm.sv" "$root/tb/fd_ttd_rnm_tb.sv" 2>"$dir/model_compile.log" || {
      cat "$dir/model_compile.log" >&2; echo "$bench: the model does not compile" >&2; exit 1; }
    (cd "$dir" && vvp -n fd_ttd_rnm_tb.vvp +blocks=blocks +only="$1" +out=model_states.txt >model_sim.log 2>&1) || {
      tail -20 "$dir/model_sim.log" >&2; echo "$bench: the model's run failed" >&2; exit 1; }
  fi
  grep -qE '^model_done$' "$dir/model_sim.log" || {
    tail -20 "$dir/model_sim.log" >&2; echo "$bench: the model's run did not finish" >&2; exit 1; }
}

if [[ "${BASH_SOURCE[0]}" == "$0" ]]; then
  model_blocks
  python3 "$root/benches/model_compare.py" blocks "$dir"
fi
