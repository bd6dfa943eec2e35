#!/usr/bin/env bash
# Switching bench (command): one chain transient a corner, with fd_ctrl in d_cosim, serves the
# switching rows, the whole-circuit row and the model's switching (review R6-4, R6-1, DR1).
#   (a) Block runs at the corner (benches/model_blocks.sh): the SPDT, DPDT, five section and
#       attenuator blocks' S, and each switch block and the attenuator through every change of
#       its state with a 5 GHz tone in quadrature, turned into the model's tables (blocks/).
#   (b) The model (tb/fd_ttd_rnm_tb.sv, +only=changes, its Verilator build from make
#       model_build, checked against its sources): it ranks the 992 code changes at trim 0 and
#       the 992 in the calibrated mode (each code at its trim from benches/trim_table_tt.txt)
#       and names its worst of either mode (model_rank.log); the loads of (c) are then fixed,
#       and a second run gives the model's settling time of each change they make
#       (model_list.log, from changes.txt).
#   (c) switching_tran.sp: the whole chain, fd_core through $SIGNOFF_NETLIST, with fd_ctrl in
#       d_cosim loading the states of benches/switching.py, one frame every 190 ns: the ten DR1
#       changes at trim 0, the same in the calibrated mode, a trim-only change at code 15 and
#       the model's worst change of either mode; a 5 GHz tone of 0.2 V EMF from 50 ohm into RFA,
#       gated around each LE (LE - 4 ... LE + 11 ns), 50 ohm at RFB. After each LE, L, X and T
#       are read back against the decode of the state loaded (benches/fd_decode.spice); before
#       each tone, with the chain at rest in its start state, the 45 bodies are read. The run
#       writes v(rfb), v(src) and v(le_pin) around each LE on the 1 ps grid (slice_NN.dat).
#   (d) switching_ac.sp: .ac at 5 GHz of four cores in codes 0, 1, 16 and 31 at trim 0.
#   (e) benches/switching.py reads the figures: settle_A_TA_B_TB_ns of every change (and its
#       step and the model's time), settle_ns (the worst change of either mode, named: row
#       switching_time), the whole-circuit gaps of codes 1, 16 and 31 against code 0 and
#       phase_delay_error_ps (row tone_delay_agreement), model_switching_error_ns over every
#       change loaded (row model_switching_error), and body_dev_mv (row
#       model_switching_body_voltage). The slices are removed once read.
# Transient settings (an accuracy study at tt, on the extracted cells): method=gear,
# reltol=1e-4, the 1 ps output grid and a maximum step of 1 ns (the step follows the truncation
# error while the tone runs). The study: this bench at tt with reltol=1.25e-5 (gear's step goes
# as the cube root of the tolerance, so the step is halved; `signoff sim ... switching --corner
# tt` on a patched copy, 2026-12-24) took 432,670 time points and 2,870 s of analysis against
# 209,215 and 1,391 s at reltol=1e-4 (the clean-clone CI run of commit 3bd2fcc, 2026-12-24);
# every settling time moved by at most 0.001 ns (a tenth of switching_time's margin: 0.78 ns),
# the whole-circuit gaps by +0.0006, -0.0264 and -0.0501 ps (phase_delay_error_ps 0.0616 to
# 0.0115; a tenth of its margin: 0.094 ps), the model's error not at all (0.1107 ns), the phase
# steps by at most 0.09 degrees. A looser reltol (1e-3) moved the absolute phase by up to 2
# degrees, and a maximum step of 2 ps gave "timestep too small" (docs/failures.md 43).
# Runs in $SIGNOFF_DIR; every deck includes $SIGNOFF_NETLIST first (DR9), then $SIGNOFF_HEADER,
# then the levels above the leaves. Exits non-zero when the RTL or the model does not build or
# run, ngspice fails or reports an error (d_cosim not finding fd_ctrl.vvp among them), the logic
# loads a wrong state, the output is not steady in a whole-circuit window, or a figure is
# missing.
set -euo pipefail
bench=switching.sh
source "$(pwd)/benches/model_blocks.sh"
dir=$(cd "$dir" && pwd)
source "$root/benches/build_stamp.sh"
build_check "$root/build/model_vl" model_build
model_bin=$root/build/model_vl/obj_dir/fd_ttd_rnm_tb
[ -x "$model_bin" ] || { echo "$bench: no model binary $model_bin: run 'make model_build'" >&2; exit 1; }
table=$(realpath -e "$root/benches/trim_table_tt.txt")
echo "model: $model_bin (Verilator); trim table: $table"

# fd_ctrl for d_cosim, compiled into the run folder
rm -f "$dir/fd_ctrl.vvp"
iverilog -g2012 -Wall -o "$dir/fd_ctrl.vvp" "$root/rtl/fd_ctrl.sv"
[ -s "$dir/fd_ctrl.vvp" ] || { echo "$bench: iverilog wrote no fd_ctrl.vvp" >&2; exit 1; }

# ---- (a) block runs, (b) the model's ranking, the loads, the model on every change loaded
model_blocks
model_paths
model_run changes "$model_bin" +trims="$table"
mv "$dir/model_sim.log" "$dir/model_rank.log"
python3 "$root/benches/switching.py" deck "$table" "$dir/model_rank.log" "$dir/stimulus.inc" "$dir/changes.txt"
model_run changes "$model_bin" +trims="$table" +list="$dir/changes.txt"
mv "$dir/model_sim.log" "$dir/model_list.log"
nload=$(wc -l <"$dir/changes.txt")
loads=$(awk '{ printf " %d", $3 + 32 * $4 }' "$dir/changes.txt")
t_end=$((20 + 190 * (nload - 1) + 170 + 11))   # the last LE + 11 ns, where its tone ends

# ---- (c) the transient
cat >"$dir/switching_tran.sp" <<EOD
FaithfulDelay switching: fd_ctrl in d_cosim loads $nload states while a gated 5 GHz tone passes
$includes
.include $root/benches/fd_decode.spice
.option method=gear reltol=1e-4

Vdd vdd 0 {vdd}
Vss vss 0 0
XDUT rfa rfb l0 l1 l2 l3 l4 x0 x1 x2 x3 t0 t1 t2 vdd vss fd_core
* tone: 0.2 V EMF (-10 dBm available, small signal), its envelope env from stimulus.inc
Bsrc src 0 v = 0.2*v(env)*sin(2*pi*5e9*time)
Rsrc src rfa 50
Rload rfb 0 50
* SCLK, SDI, LE, RST_N, the envelope and the expected state (code + 32 trim)
.include $dir/stimulus.inc
* the controls that the expected state gives (benches/fd_decode.spice), for the read-back
$(for i in 0 1 2 3 4; do echo "Bel$i el$i 0 v = dbit(v(want), $i)"; done)
$(for i in 0 1 2 3; do echo "Bex$i ex$i 0 v = xbit(v(want), $i)"; done)
$(for i in 0 1 2; do echo "Bet$i et$i 0 v = dbit(v(want), $((i + 5)))"; done)

* Analog to digital at mid-supply, 50 ps bridge delays (XSPICE default 1 ns).
ain [sclk sdi le_pin rst_n] [d_sclk d_sdi d_le d_rst_n] fd_in
.model fd_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p
afd [d_sclk d_sdi d_le d_rst_n]
+   [d_sdo d_l4 d_l3 d_l2 d_l1 d_l0 d_x3 d_x2 d_x1 d_x0 d_t2 d_t1 d_t0] fd_ctrl_cosim
* The RTL has no delay of its own: d_cosim's output delay of 1 ns stands for the logic's
* LE-to-L/X/T time (the routed fd_ctrl: 1.02 ns at the slow stdcell corner, 0.44 ns at the fast
* one; the datasheet's tLX is 2 ns). fd_ctrl.vvp by its bare name, in ngspice's working folder:
* ngspice lowercases this line, so a full path with a capital letter would not be found.
.model fd_ctrl_cosim d_cosim simulation="ivlng" sim_args=["fd_ctrl.vvp"] delay=1n
aout [d_sdo d_l4 d_l3 d_l2 d_l1 d_l0 d_x3 d_x2 d_x1 d_x0 d_t2 d_t1 d_t0]
+    [sdo l4 l3 l2 l1 l0 x3 x2 x1 x0 t2 t1 t0] fd_out
.model fd_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p

.control
set wr_singlescale
set wr_vecnames
save v(rfb) v(src) v(le_pin) v(vdd) $(for p in l0 l1 l2 l3 l4 x0 x1 x2 x3 t0 t1 t2; do echo -n " v($p) v(e$p)"; done) $(for n in $(chainbodies xdut); do echo -n " v($n)"; done)
tran 1p ${t_end}n 0 1n
* the time points taken (the accuracy study in the header compares them)
rusage all
compose want values $loads
let nload = length(want)
let vdd_read = v(vdd)[0]
echo "vdd_read = \$&vdd_read"
let vh = 0.5*v(vdd)[0]
let jt = vector(length(time))
let bdev = 0
let k = 0
while k < nload
  let tle = $((20 + 170))n + k*190n
  * 2 ns after LE: L, X and T hold the state just loaded; L, X, T are flat there
  let iq = vecmin(jt + 1e12*(time lt (tle + 2n)))
  let nbad = 0
  foreach p l0 l1 l2 l3 l4 x0 x1 x2 x3 t0 t1 t2
    let got = v(\$p)[iq] gt vh
    let wanted = v(e\$p)[iq] gt 0.5
    let nbad = nbad + (got ne wanted)
  end
  let w = want[k]
  if nbad ne 0
    echo "switching: load \$&k did not set L, X and T to the decode of state \$&w (code + 32 trim)"
    quit 1
  end
  let wc = w - 32*floor(w/32)
  let wt = floor(w/32)
  echo "load \$&k: state \$&wc/\$&wt read back"
  * the start state at rest, 4.5 ns before LE (before the tone ramps on): its 45 bodies
  let ib = vecmin(jt + 1e12*(time lt (tle - 4.5n)))
  foreach node $(echo $(chainbodies xdut))
    let vb = abs(1e3*v(\$node)[ib])
    let bdev = (bdev + vb + abs(bdev - vb))/2
  end
  let k = k + 1
end
echo "body_dev_mv = \$&bdev"

* the RF on the 1 ps grid, a slice around each LE
linearize v(rfb) v(src) v(le_pin)
set lp = \$curplot
compose want values $loads
let nload = length(want)
let k = 0
while k < nload
  let i0 = floor(($((20 + 170))n + k*190n)/1p + 0.5)
  let ia = i0 - 3500
  let ib = i0 + 10300
  let s_t = time[ia,ib]
  let s_o = v(rfb)[ia,ib]
  let s_s = v(src)[ia,ib]
  let s_l = v(le_pin)[ia,ib]
  if k < 10
    set fname = slice_0\$&k
  else
    set fname = slice_\$&k
  end
  setplot new
  set np = \$curplot
  let time_s = {\$lp}.s_t
  let vo = {\$lp}.s_o
  let vs = {\$lp}.s_s
  let vle = {\$lp}.s_l
  wrdata {\$fname}.dat time_s vo vs vle
  setplot \$lp
  destroy \$np
  let k = k + 1
end
echo "slices_written = \$&k"
.endc
.end
EOD
spice switching_tran.sp
grep -E '^load [0-9]+: ' "$dir/switching_tran.log"
grep -qE "^slices_written = $nload\$" "$dir/switching_tran.log" || {
  echo "$bench: the transient did not write its $nload slices" >&2; exit 1; }

# ---- (d) four cores at 5 GHz, each between its own 50 ohm source and load
cat >"$dir/switching_ac.sp" <<EOD
FaithfulDelay switching: .ac at 5 GHz in codes 0, 1, 16, 31 at trim 0
$includes
.include $root/benches/fd_core_at.spice
.subckt core_50 src rfb vdd vss code=0
X1 rfa rfb vdd vss fd_core_at code={code} trim=0
Rsrc src rfa 50
Rload rfb 0 50
.ends core_50
Vdd vdd 0 {vdd}
Vss vss 0 0
$(for c in 0 1 16 31; do echo "V$c s$c 0 dc 0 ac 1"; echo "XC$c s$c b$c vdd vss core_50 code=$c"; done)
.control
ac lin 1 5e9 5e9
$(for c in 0 1 16 31; do echo "let p$c = 180/pi*ph(v(b$c)/v(s$c))"; echo "echo \"ac_phase_$c = \$&p$c\""; done)
.endc
.end
EOD
spice switching_ac.sp

# ---- (e) the figures
python3 "$root/benches/switching.py" figures "$dir" "$table"
rm -f "$dir"/slice_*.dat   # about 0.9 MB of waveform a change: read, no longer needed
