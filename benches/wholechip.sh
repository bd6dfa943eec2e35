#!/usr/bin/env bash
# Whole-circuit bench (command): a 5 GHz tone from a 50 ohm source passes through fd_core while
# fd_ctrl, in d_cosim, loads codes 0, 1, 16 and 31 in turn; each phase-delay change (codes 1,
# 16, 31 against code 0) is compared with the same change from .ac at 5 GHz.
#   (a) wholechip_tran.sp: SCLK 50 MHz, 8-bit frames (trim 0, then the code), LE after each
#       frame (LE k at 175 + 180k ns, k = 0..3).
#       The tone is gated around each LE: it ramps on over LE - 6 ... LE - 5 ns (raised cosine),
#       holds from LE - 5 ns (25 periods before LE) to LE + 45 ns and ramps off over LE + 45 ...
#       LE + 46 ns; between these spans it is off. The transient ends at 760 ns, the end of the
#       last window (its tone does not ramp off): 207 ns of tone in all. Each code's phase is
#       taken by a DFT over 100 whole cycles (20 ns, 1 ps grid) of v(rfb) from LE + 25 ns to
#       LE + 45 ns, against the same DFT of the source's EMF; it must drift by less than 1
#       degree between the window's halves. Each window holds the next frame's SCLK rise at
#       LE + 35 ns and its falls at LE + 25 and LE + 45 ns (the 50 ps edges straddle the
#       window's ends), so the tone passes while the logic shifts; LE (high from LE to LE + 10 ns)
#       falls inside the tone too. SDI does not move in a window: the first three bits of every
#       frame are the trim's zeros (over LE + 10 ... LE + 70 ns). The same DFT
#       over the 20 periods before LE (LE - 4 ns ... LE) is printed against the window of the
#       code held then (for LE 0 the reset code 0, against window 0), to show the tone settled
#       before LE (printed, not a gate). The coils are the same fixed elements as in (b), so
#       they have their 5 GHz loss here too (DR7).
#   (b) wholechip_ac.sp: .ac at 5 GHz of four cores, the controls as sources set
#       as the holding register sets them; phase of V(rfb)/V(source EMF).
# Phase delay is -phase/omega. A gap is the change from (a) minus the change from (b), from
# the phase difference wrapped to +-180 degrees (so no branch choice enters it); the changes
# themselves are printed on the branch nearest code x 3.125 ps.
# Prints, for each listed cell, where it came from (benches/cell_source.py, DR9), then
# tran_change_C_ps, ac_change_C_ps, gap_C_ps for C = 1, 16, 31 and
# phase_delay_error_ps = the largest |gap|. Runs in $SIGNOFF_DIR; both decks include
# $SIGNOFF_NETLIST first (DR9), then $SIGNOFF_HEADER, then the levels above the leaves.
# Exits non-zero when the RTL does not build, ngspice fails or reports an error (d_cosim not
# finding fd_ctrl.vvp or its ports among them), the logic loads a wrong code or a trim other
# than 0, the output is not steady in a DFT window, or a figure is missing.
set -euo pipefail
root=$(pwd)
dir=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
net=${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}
hdr=${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}
[ -r "$root/rtl/fd_ctrl.sv" ] || { echo "wholechip.sh: run from the project root" >&2; exit 1; }
mkdir -p "$dir"
# ngspice runs in $dir (run below), so every path it reads is made absolute here
dir=$(cd "$dir" && pwd)
net=$(realpath -e "$net")
hdr=$(realpath -e "$hdr")

python3 "$root/benches/cell_source.py" "$net" fd_spdt_sw fd_dpdt_sw fd_atten_sw

# fd_ctrl for d_cosim, compiled into the run folder (benches/dcosim/build.sh keeps its output
# outside the source tree, and $SIGNOFF_DIR is inside it).
rm -f "$dir/fd_ctrl.vvp"
iverilog -g2012 -Wall -o "$dir/fd_ctrl.vvp" "$root/rtl/fd_ctrl.sv"
[ -s "$dir/fd_ctrl.vvp" ] || { echo "wholechip.sh: iverilog wrote no fd_ctrl.vvp" >&2; exit 1; }

. "$root/benches/core_levels.sh"
includes=$(core_includes "$net" "$hdr")

# (a) Frame k (trim 0 and codes 0, 1, 16, 31: eight bits T2 T1 T0 D4 ... D0, the trim's three
# zeros first) starts at 5 + 180k ns: SDI holds bit b (MSB first) over [20b, 20b + 20] ns of
# the frame, SCLK rises 5 ns into each bit and falls 10 ns later, LE rises at 170 ns (25 ns
# after the last SCLK edge) and falls at 180 ns; the next SCLK rise comes 15 ns after LE.
# LE k is at 175 + 180k ns. RST_N falls at 1 ns and rises at 3 ns (a
# level held low from time 0 gives d_cosim no edge). The tone's envelope env (0 to 1) is a
# PWL whose corners are breakpoints; the source takes (1 - cos(pi env))/2 of it, a ramp with
# no kink at either end. The time step is set by the truncation error while the tone runs;
# the maximum step stays 1 ns, which the idle spans reach between the logic's edges (SCLK
# every 10 ns): a larger one would gain little there, and nothing in the windows rests on it.
cat >"$dir/wholechip_tran.sp" <<EOD
FaithfulDelay whole circuit: fd_ctrl in d_cosim loads 0, 1, 16, 31 while a 5 GHz tone passes
$includes
.option method=gear reltol=1e-4

Vdd vdd 0 {vdd}
Vss vss 0 0
XDUT rfa rfb l0 l1 l2 l3 l4 x0 x1 x2 x3 t0 t1 t2 vdd vss fd_core
* tone on LE - 6 ... LE + 46 ns for LE 0, 1, 2; on from LE - 6 ns to the end for LE 3. 5 ns of
* steady tone before LE is enough: the phase over LE - 4 ns ... LE was within 0.002 degrees of
* the held code's window at tt and ss_hot (signoff sim, 2026-12-23).
Venv env 0 pwl(0 0
+ 169n 0 170n 1 220n 1 221n 0
+ 349n 0 350n 1 400n 1 401n 0
+ 529n 0 530n 1 580n 1 581n 0
+ 709n 0 710n 1 760n 1)
Bsrc src 0 v = 0.2*0.5*(1 - cos(pi*v(env)))*sin(2*pi*5e9*time)
Rsrc src rfa 50
Rload rfb 0 50

Vrst rst_n 0 pwl(0 {vdd} 0.975n {vdd} 1.025n 0 2.975n 0 3.025n {vdd})
Vsclk sclk 0 pwl(0 0
+  4.975n 0  5.025n {vdd} 14.975n {vdd} 15.025n 0
+ 24.975n 0 25.025n {vdd} 34.975n {vdd} 35.025n 0
+ 44.975n 0 45.025n {vdd} 54.975n {vdd} 55.025n 0
+ 64.975n 0 65.025n {vdd} 74.975n {vdd} 75.025n 0
+ 84.975n 0 85.025n {vdd} 94.975n {vdd} 95.025n 0
+ 104.975n 0 105.025n {vdd} 114.975n {vdd} 115.025n 0
+ 124.975n 0 125.025n {vdd} 134.975n {vdd} 135.025n 0
+ 144.975n 0 145.025n {vdd} 154.975n {vdd} 155.025n 0 180n 0) td=5n r=0
Vle le_pin 0 pwl(0 0 169.975n 0 170.025n {vdd} 179.975n {vdd} 180n 0) td=5n r=0
* trim 0 with code 0 (000 00000) from 5 ns, code 1 (000 00001) from 185 ns, code 16
* (000 10000) from 365 ns, code 31 (000 11111) from 545 ns
Vsdi sdi 0 pwl(0 0
+ 324.975n 0 325.025n {vdd} 344.975n {vdd} 345.025n 0
+ 424.975n 0 425.025n {vdd} 444.975n {vdd} 445.025n 0
+ 604.975n 0 605.025n {vdd} 704.975n {vdd} 705.025n 0)

ain [sclk sdi le_pin rst_n] [d_sclk d_sdi d_le d_rst_n] fd_in
.model fd_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p
afd [d_sclk d_sdi d_le d_rst_n]
+   [d_sdo d_l4 d_l3 d_l2 d_l1 d_l0 d_x3 d_x2 d_x1 d_x0 d_t2 d_t1 d_t0] fd_ctrl_cosim
* fd_ctrl.vvp by its bare name, in ngspice's working folder: ngspice lowercases this line, so
* a full path with a capital letter in it would not be found
.model fd_ctrl_cosim d_cosim simulation="ivlng" sim_args=["fd_ctrl.vvp"]
aout [d_sdo d_l4 d_l3 d_l2 d_l1 d_l0 d_x3 d_x2 d_x1 d_x0 d_t2 d_t1 d_t0]
+    [sdo l4 l3 l2 l1 l0 x3 x2 x1 x0 t2 t1 t0] fd_out
.model fd_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p

.control
save v(rfb) v(src) v(vdd) v(l4) v(l3) v(l2) v(l1) v(l0) v(x3) v(x2) v(x1) v(x0) v(t2) v(t1) v(t0)
tran 1p 760n 0 1n
compose seq values 0 1 16 31
let vh = 0.5*v(vdd)[0]
let jt = vector(length(time))
let k = 0
while k < 4
  let c = seq[k]
  let tq = 175n + k*180n + 2n
  let iq = vecmin(jt + 1e12*(time lt tq))
  let lgot = 16*(v(l4)[iq] gt vh) + 8*(v(l3)[iq] gt vh) + 4*(v(l2)[iq] gt vh) + 2*(v(l1)[iq] gt vh) + (v(l0)[iq] gt vh)
  let xgot = 8*(v(x3)[iq] gt vh) + 4*(v(x2)[iq] gt vh) + 2*(v(x1)[iq] gt vh) + (v(x0)[iq] gt vh)
  let tgot = 4*(v(t2)[iq] gt vh) + 2*(v(t1)[iq] gt vh) + (v(t0)[iq] gt vh)
  let d0 = floor(c/1) - 2*floor(c/2)
  let d1 = floor(c/2) - 2*floor(c/4)
  let d2 = floor(c/4) - 2*floor(c/8)
  let d3 = floor(c/8) - 2*floor(c/16)
  let d4 = floor(c/16) - 2*floor(c/32)
  let xwant = (d0+d1-2*d0*d1) + 2*(d1+d2-2*d1*d2) + 4*(d2+d3-2*d2*d3) + 8*(d3+d4-2*d3*d4)
  echo "load \$&k: code \$&c, read back L \$&lgot X \$&xgot T \$&tgot, expected X \$&xwant T 0"
  if lgot ne c
    echo "wholechip: load \$&k did not set L to code \$&c"
    quit 1
  end
  if xgot ne xwant
    echo "wholechip: load \$&k did not set X to \$&xwant"
    quit 1
  end
  if tgot ne 0
    echo "wholechip: load \$&k did not set T to 0"
    quit 1
  end
  let k = k + 1
end

linearize v(rfb) v(src)
compose seq values 0 1 16 31
let w = 2*pi*5e9
let ngood = 0
let k = 0
while k < 4
  let c = seq[k]
  * 100 whole cycles from LE + 25 ns, in two halves of 50 to show that the output is steady
  let i1 = floor((175n + k*180n + 25n)/1p + 0.5)
  let i2 = i1 + 19999
  let im = i1 + 9999
  let im1 = im + 1
  let tt = time[i1,i2]
  let vo = v(rfb)[i1,i2]
  let vs = v(src)[i1,i2]
  let zo = mean(vo*sin(w*tt)) + j(mean(vo*cos(w*tt)))
  let zs = mean(vs*sin(w*tt)) + j(mean(vs*cos(w*tt)))
  let ph_deg = 180/pi*ph(zo/zs)
  let ta = time[i1,im]
  let tb = time[im1,i2]
  let va = v(rfb)[i1,im]
  let vb = v(rfb)[im1,i2]
  let sa = v(src)[i1,im]
  let sb = v(src)[im1,i2]
  let za = (mean(va*sin(w*ta)) + j(mean(va*cos(w*ta))))/(mean(sa*sin(w*ta)) + j(mean(sa*cos(w*ta))))
  let zb = (mean(vb*sin(w*tb)) + j(mean(vb*cos(w*tb))))/(mean(sb*sin(w*tb)) + j(mean(sb*cos(w*tb))))
  let drift_deg = 180/pi*ph(zb/za)
  let gain_db = 20*log10(2*mag(zo/zs))
  if abs(drift_deg) lt 1
    let ngood = ngood + 1
  end
  echo "tran_phase_\$&c: \$&ph_deg deg, S21 \$&gain_db dB, drift between the window's halves \$&drift_deg deg"
  * the 20 periods before LE (the tone steady from LE - 5 ns), against the window of the code
  * held then: window k - 1, or for LE 0 (reset code 0 held, code 0 loaded) window 0
  let ip1 = floor((175n + k*180n - 4n)/1p + 0.5)
  let ip2 = ip1 + 3999
  let tp = time[ip1,ip2]
  let vp = v(rfb)[ip1,ip2]
  let vsp = v(src)[ip1,ip2]
  let zp = (mean(vp*sin(w*tp)) + j(mean(vp*cos(w*tp))))/(mean(vsp*sin(w*tp)) + j(mean(vsp*cos(w*tp))))
  if k eq 0
    let zref = zo/zs
  else
    let zref = zprev
  end
  let pre_deg = 180/pi*ph(zp)
  let pre_off_deg = 180/pi*ph(zp/zref)
  echo "tone_before_le_\$&k: \$&pre_deg deg over LE - 4 ns ... LE, \$&pre_off_deg deg from the window of the code held"
  let zprev = zo/zs
  unlet i1 i2 im im1 tt vo vs zo zs ph_deg ta tb va vb sa sb za zb drift_deg gain_db
  unlet ip1 ip2 tp vp vsp zp zref pre_deg pre_off_deg
  let k = k + 1
end
if ngood ne 4
  echo "wholechip: the output was not steady (within 1 degree) in every window"
  quit 1
end
.endc
.end
EOD

# (b) four cores, each between its own 50 ohm source and load.
cat >"$dir/wholechip_ac.sp" <<EOD
FaithfulDelay whole circuit: .ac at 5 GHz in codes 0, 1, 16, 31
$includes
.include $root/benches/fd_core_at.spice
.subckt core_50 src rfb vdd vss code=0
* one core in a fixed state (benches/fd_core_at.spice) between its own 50 ohm source and load
X1 rfa rfb vdd vss fd_core_at code={code}
Rsrc src rfa 50
Rload rfb 0 50
.ends core_50
Vdd vdd 0 {vdd}
Vss vss 0 0
V0 s0 0 dc 0 ac 1
V1 s1 0 dc 0 ac 1
V16 s16 0 dc 0 ac 1
V31 s31 0 dc 0 ac 1
XC0 s0 b0 vdd vss core_50 code=0
XC1 s1 b1 vdd vss core_50 code=1
XC16 s16 b16 vdd vss core_50 code=16
XC31 s31 b31 vdd vss core_50 code=31
.control
ac lin 1 5e9 5e9
let p0 = 180/pi*ph(v(b0)/v(s0))
let p1 = 180/pi*ph(v(b1)/v(s1))
let p16 = 180/pi*ph(v(b16)/v(s16))
let p31 = 180/pi*ph(v(b31)/v(s31))
echo "ac_phase_0: \$&p0 deg"
echo "ac_phase_1: \$&p1 deg"
echo "ac_phase_16: \$&p16 deg"
echo "ac_phase_31: \$&p31 deg"
.endc
.end
EOD

run() {   # run DECK LOG in $dir: ngspice must exit 0 and report no error
    (cd "$dir" && exec ngspice -b "$1") >"$2" 2>&1 || { tail -20 "$2" >&2; echo "wholechip.sh: ngspice failed on $1" >&2; exit 1; }
    if grep -qiE '^error|fatal|timestep too small|simulation\(s\) aborted|no such vector|unable to open|mismatched' "$2"; then
        grep -iE '^error|fatal|timestep too small|simulation\(s\) aborted|no such vector|unable to open|mismatched' "$2" | head -5 >&2
        echo "wholechip.sh: ngspice reported an error in $2" >&2
        exit 1
    fi
}
run "$dir/wholechip_ac.sp" "$dir/wholechip_ac.log"
run "$dir/wholechip_tran.sp" "$dir/wholechip_tran.log"
grep -E '^load [0-9]: ' "$dir/wholechip_tran.log"
grep -E '^tran_phase_[0-9]+: ' "$dir/wholechip_tran.log"
grep -E '^tone_before_le_[0-9]: ' "$dir/wholechip_tran.log"
grep -E '^ac_phase_[0-9]+: ' "$dir/wholechip_ac.log"

num='^[-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$'
phase() {   # phase FILE KIND CODE: the phase in degrees, or exit
    local v
    v=$(sed -n "s/^$2_phase_$3: \([^ ]*\) deg.*/\1/p" "$1")
    [[ "$v" =~ $num ]] || { echo "wholechip.sh: no $2 phase for code $3 in $1" >&2; exit 1; }
    echo "$v"
}
t0=$(phase "$dir/wholechip_tran.log" tran 0)
a0=$(phase "$dir/wholechip_ac.log" ac 0)
worst=0
for c in 1 16 31; do
    tc=$(phase "$dir/wholechip_tran.log" tran $c)
    ac=$(phase "$dir/wholechip_ac.log" ac $c)
    read -r tch ach gap < <(awk -v t0="$t0" -v tc="$tc" -v a0="$a0" -v ac="$ac" -v c="$c" '
        function wrap(d) { while (d > 180) d -= 360; while (d <= -180) d += 360; return d }
        function branch(ps) { return ps + 200 * int((c * 3.125 - ps) / 200 + (c * 3.125 - ps >= 0 ? 0.5 : -0.5)) }
        BEGIN {
            k = 1e12 / (360 * 5e9)               # ps per degree at 5 GHz: delay = -phase/omega
            dt = wrap(tc - t0); da = wrap(ac - a0)
            printf "%.4f %.4f %.4f\n", branch(-dt * k), branch(-da * k), -wrap(dt - da) * k
        }')
    echo "tran_change_${c}_ps = $tch"
    echo "ac_change_${c}_ps = $ach"
    echo "gap_${c}_ps = $gap"
    worst=$(awk -v w="$worst" -v g="$gap" 'BEGIN { g = g < 0 ? -g : g; printf "%.4f\n", (g > w ? g : w) }')
done
echo "phase_delay_error_ps = $worst"
