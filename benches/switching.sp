FaithfulDelay switching time: latch strobe to S21 phase at 5 GHz within 3 degrees of final
* fd_ctrl runs in d_cosim (Icarus, "ivlng"): PWL SCLK, SDI, LE and RST_N pass adc_bridges into it,
* and its L[4:0], X[3:0] drive fd_core through dac_bridges at 0 and vdd (its t[2:0] through
* dac_bridges onto nodes t2 t1 t0, read back as trim 0). SCLK is 50 MHz, the datasheet's
* maximum. Eleven 8-bit frames (trim 0, then the code) are loaded, one every 190 ns; the ten
* listed code changes (design review DR1) are measured, and one set-up load reaches the start
* code 15:
*   0->21, 21->0          every crossing toggles (X 0000 <-> 1111)
*   0->1, 1->0            one crossing, one lane (X0)
*   0->31, 31->10, 10->31, 31->0   lanes swap, crossings stay (0<->31), every crossing toggles (10<->31)
*   0->15 (set-up), 15->16, 16->15 lanes swap, crossings stay (X3 only, in both codes)
* A 5 GHz tone from a 50 ohm source drives RFA; RFB is loaded by 50 ohm. To keep the run short
* the tone is gated: it ramps on 5 ns before each LE (0.5 ns ramp, so it is steady for 4.5 ns,
* over 20 periods, before LE) and off 19.5 ns after it; while a frame only shifts there is no
* tone and the time step grows to tmax.
* S21 phase: a sliding one-period DFT (200 samples, 200 ps, on a 1 ps grid) of v(rfb) against
* the same DFT of the source's EMF, taken from 3 ns before LE to 19 ns after it; each value
* belongs to the end of its window (the phase is known only once the period is in, so a
* settle time read this way is at most one period late). Final phase: the mean over
* LE + 15 ns ... LE + 19 ns (of the unit phasors, so that it cannot wrap). Settle time: from
* LE's rising edge at the pin (vdd/2) to the last sample more than 3 degrees from final.
* Prints settle_A_B_ns for each listed change, step_A_B_deg (final minus the phase before LE),
* the set-up load under setup_ names, and settle_ns = the worst of the ten. A change still off
* by more than 3 degrees after LE + 15 ns is printed with a note (its figure is then only a
* lower bound, already above the 10 ns limit).
* For the datasheet's switching plot (benches/datasheet_plots.py) the worst change's S21 phase
* (degrees) and its offset from final, against time after LE (ns), from LE - 3 ns to LE + 19 ns
* on the 1 ps grid, go to switching_worst.txt in the run folder (wrdata, a header line of names);
* the log names that change. Nothing printed above depends on it.
* The deck compiles the RTL into its run folder itself (d_cosim loads fd_ctrl.vvp at the first
* analysis, not when the netlist is read; if the build fails, ngspice stops at `source`).
.include ../ip/fd_coil.spice
.include ../ip/fd_clc.spice
.include ../ip/fd_lines.spice
.include ../ip/fd_spdt.spice
.include ../ip/fd_dpdt.spice
.include ../ip/fd_wire.spice
.include ../ip/fd_core.spice

.param ftone=5e9 vemf=0.2                      ; 0.2 V EMF: -10 dBm available, small signal
.option method=gear reltol=1e-4

Vdd vdd 0 {vdd}
Vss vss 0 0
XDUT rfa rfb l0 l1 l2 l3 l4 x0 x1 x2 x3 vdd vss fd_core

* tone: gated sine, 50 ohm source and load
Venv env 0 pwl(0 0 165n 0 165.5n 1 189.5n 1 190n 0) td=20n r=0
Bsrc src 0 v = {vemf}*v(env)*sin(2*pi*{ftone}*time)
Rsrc src rfa 50
Rload rfb 0 50

* Logic stimulus, 50 ps edges. RST_N falls at 2 ns and rises at 10 ns (it must fall after
* time 0: a level held low from the start gives d_cosim no edge, and the registers stay X).
* Frame k starts at 20 + 190k ns: eight bits T2 T1 T0 D4 ... D0 (the trim's three zeros
* first); SDI holds bit b (MSB first) over [20b, 20b + 20] ns of the frame, SCLK rises 5 ns
* into each bit and falls 10 ns later; LE rises at 170 ns, 25 ns after the last SCLK edge,
* and falls at 180 ns; the next SCLK rise comes 25 ns after LE.
* LE k is at 190 + 190k ns. (The LE pin's node is le_pin: `le` alone is an operator in
* ngspice's expressions.)
Vrst rst_n 0 pwl(0 {vdd} 1.975n {vdd} 2.025n 0 9.975n 0 10.025n {vdd})
Vsclk sclk 0 pwl(0 0
+  4.975n 0  5.025n {vdd} 14.975n {vdd} 15.025n 0
+ 24.975n 0 25.025n {vdd} 34.975n {vdd} 35.025n 0
+ 44.975n 0 45.025n {vdd} 54.975n {vdd} 55.025n 0
+ 64.975n 0 65.025n {vdd} 74.975n {vdd} 75.025n 0
+ 84.975n 0 85.025n {vdd} 94.975n {vdd} 95.025n 0
+ 104.975n 0 105.025n {vdd} 114.975n {vdd} 115.025n 0
+ 124.975n 0 125.025n {vdd} 134.975n {vdd} 135.025n 0
+ 144.975n 0 145.025n {vdd} 154.975n {vdd} 155.025n 0 190n 0) td=20n r=0
Vle le_pin 0 pwl(0 0 169.975n 0 170.025n {vdd} 179.975n {vdd} 180.025n 0 190n 0) td=20n r=0
Vsdi sdi 0 pwl(0 0
* load 0: trim 0, code 21 (000 10101)
+ 79.975n 0 80.025n {vdd}  99.975n {vdd} 100.025n 0
+ 119.975n 0 120.025n {vdd}  139.975n {vdd} 140.025n 0
+ 159.975n 0 160.025n {vdd}  179.975n {vdd} 180.025n 0
* load 1: trim 0, code 0 (000 00000)
* load 2: trim 0, code 1 (000 00001)
+ 539.975n 0 540.025n {vdd}  559.975n {vdd} 560.025n 0
* load 3: trim 0, code 0 (000 00000)
* load 4: trim 0, code 31 (000 11111)
+ 839.975n 0 840.025n {vdd}  939.975n {vdd} 940.025n 0
* load 5: trim 0, code 10 (000 01010)
+ 1049.975n 0 1050.025n {vdd}  1069.975n {vdd} 1070.025n 0
+ 1089.975n 0 1090.025n {vdd}  1109.975n {vdd} 1110.025n 0
* load 6: trim 0, code 31 (000 11111)
+ 1219.975n 0 1220.025n {vdd}  1319.975n {vdd} 1320.025n 0
* load 7: trim 0, code 0 (000 00000)
* load 8: trim 0, code 15 (000 01111), set-up
+ 1619.975n 0 1620.025n {vdd}  1699.975n {vdd} 1700.025n 0
* load 9: trim 0, code 16 (000 10000)
+ 1789.975n 0 1790.025n {vdd}  1809.975n {vdd} 1810.025n 0
* load 10: trim 0, code 15 (000 01111)
+ 1999.975n 0 2000.025n {vdd}  2079.975n {vdd} 2080.025n 0)

* Analog to digital at mid-supply, 50 ps bridge delays (XSPICE default 1 ns).
ain [sclk sdi le_pin rst_n] [d_sclk d_sdi d_le d_rst_n] fd_in
.model fd_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p
* The logic: inputs, then outputs, vectors MSB first (benches/dcosim/build.sh).
afd [d_sclk d_sdi d_le d_rst_n]
+   [d_sdo d_l4 d_l3 d_l2 d_l1 d_l0 d_x3 d_x2 d_x1 d_x0 d_t2 d_t1 d_t0] fd_ctrl_cosim
* The RTL has no delay of its own: d_cosim's output delay stands for the logic's LE-to-L/X
* time. It is set to 1 ns (the same as d_cosim's default, which the deck used unset before):
* the routed fd_ctrl takes 1.02 ns at the slow stdcell corner and 0.44 ns at the fast one
* (gate-level bench with the routed design's delays), within the datasheet's tLX of 2 ns.
.model fd_ctrl_cosim d_cosim simulation="ivlng" sim_args=["fd_ctrl.vvp"] delay=1n
* Digital to analog at 0 V and vdd, 50 ps edges (XSPICE default 1 ns).
aout [d_sdo d_l4 d_l3 d_l2 d_l1 d_l0 d_x3 d_x2 d_x1 d_x0 d_t2 d_t1 d_t0]
+    [sdo l4 l3 l2 l1 l0 x3 x2 x1 x0 t2 t1 t0] fd_out
.model fd_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p

.control
* Compile fd_ctrl into this run folder; fd_ctrl.ok exists only if the build wrote a
* non-empty fd_ctrl.vvp, and `source` of a missing file stops ngspice with an error.
shell rm -f fd_ctrl.vvp fd_ctrl.ok
shell iverilog -g2012 -Wall -o fd_ctrl.vvp $ROOT/rtl/fd_ctrl.sv
shell test ! -s fd_ctrl.vvp || touch fd_ctrl.ok
source fd_ctrl.ok
echo "fd_ctrl compiled into the run folder"

save v(rfb) v(src) v(le_pin) v(vdd) v(l4) v(l3) v(l2) v(l1) v(l0) v(x3) v(x2) v(x1) v(x0) v(t2) v(t1) v(t0)
tran 1p 2110n 0 1n

* The logic first: 2 ns after each LE, L and X must hold the code just loaded (L = D,
* X_i = D_i ^ D_(i+1)) and t the trim 0; a wrong load stops the run. L and X are flat there, so the first
* time point after that instant serves.
compose seq values 21 0 1 0 31 10 31 0 15 16 15
let vh = 0.5*v(vdd)[0]
let jt = vector(length(time))
let k = 0
while k < length(seq)
  let c = seq[k]
  let tq = 190n + k*190n + 2n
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
  echo "load $&k: code $&c, read back L $&lgot X $&xgot T $&tgot, expected X $&xwant T 0"
  if lgot ne c
    echo "switching: load $&k did not set L to code $&c"
    quit 1
  end
  if xgot ne xwant
    echo "switching: load $&k did not set X to $&xwant"
    quit 1
  end
  if tgot ne 0
    echo "switching: load $&k did not set T to 0"
    quit 1
  end
  let k = k + 1
end

* The RF: everything on a 1 ps grid (the tran step above), in a new plot, so the sequence
* is named again here.
linearize v(rfb) v(src) v(le_pin) v(vdd)
compose seq values 21 0 1 0 31 10 31 0 15 16 15
compose setup values 0 0 0 0 0 0 0 0 1 0 0
let nload = length(seq)
let vh = 0.5*v(vdd)[0]
let dt = 1p
let n = 200
let w = 2*pi*5e9
let worst = 0
let sw_a = -1
let ngood = 0
let a = 0
let k = 0
while k < nload
  let b = seq[k]
  * LE's rising edge at the pin: the first grid point above vdd/2 near its nominal time
  let i0 = floor((190n + k*190n)/dt + 0.5)
  let s1 = i0 - 1000
  let s2 = i0 + 1000
  let seg = v(le_pin)[s1,s2]
  let jj = vector(length(seg))
  let first = vecmin(jj + 1e9*(seg lt vh))
  let ile = s1 + first
  let tle = time[ile]
  * samples from n before LE - 3 ns (the first DFT window ends there) up to LE + 19 ns
  let ia = ile - 3000
  let ib = ile + 19000
  let a0 = ia - n
  let tt = time[a0,ib]
  let vo = v(rfb)[a0,ib]
  let vs = v(src)[a0,ib]
  let ii = vector(length(tt))
  let sn = sin(w*tt)
  let cs = cos(w*tt)
  * running sums; a window's sum is the difference of two of them, n samples apart
  let ros = avg(vo*sn)*(ii + 1)
  let roc = avg(vo*cs)*(ii + 1)
  let rss = avg(vs*sn)*(ii + 1)
  let rsc = avg(vs*cs)*(ii + 1)
  let m2 = length(tt) - 1
  let m1 = m2 - n
  * A sin(wt + p) gives sum(v sin) ~ A cos(p), sum(v cos) ~ A sin(p):
  * the phasor is sum(v sin) + j sum(v cos)
  let zo = (ros[n,m2] - ros[0,m1]) + j(roc[n,m2] - roc[0,m1])
  let zs = (rss[n,m2] - rss[0,m1]) + j(rsc[n,m2] - rsc[0,m1])
  let zr = zo/zs
  let tz = tt[n,m2]
  * zr index of LE (3 ns after the first window's end), of the end of the phase before LE,
  * and of the final span
  let kle = ile - ia
  let kp = kle - 100
  let kf1 = kle + 15000
  let kf2 = length(zr) - 1
  let zrf = zr[kf1,kf2]
  let zf = mean(zrf/mag(zrf))
  let zrp = zr[0,kp]
  let zp = mean(zrp/mag(zrp))
  let dphase = 180/pi*ph(zf/zp)
  let zra = zr[kle,kf2]
  let dev = 180/pi*ph(zra/zf)
  let off = abs(dev) gt 3
  let jd = vector(length(dev))
  let last = vecmax(off*(jd + 1))
  let klast = kle + last - 1
  if last gt 0
    let settle = tz[klast] - tle
  else
    let settle = 0
  end
  let sns = settle/1n
  if sns ge 0
    let ngood = ngood + 1
  end
  let sa = a
  let sb = b
  if setup[k] gt 0
    echo "set-up load $&sa to $&sb (reaches the start code of the next change; not in settle_ns)"
    echo "setup_settle_{$&sa}_{$&sb}_ns = $&sns"
  else
    echo "change $&sa to $&sb"
    echo "settle_{$&sa}_{$&sb}_ns = $&sns"
    echo "step_{$&sa}_{$&sb}_deg = $&dphase"
    * the worst change so far (the first change, if none settles later than 0): kept for the plot
    if (settle gt worst) | (sw_a lt 0)
      let sw_a = a
      let sw_b = b
      let sw_t_ns = (tz - tle)/1n
      let sw_ph_deg = 180/pi*ph(zr)
      let sw_dev_deg = 180/pi*ph(zr/zf)
    end
    if settle gt worst
      let worst = settle
    end
  end
  if last gt kf1 - kle
    echo "note: change $&sa to $&sb is still more than 3 degrees off after LE + 15 ns; its settle time is a lower bound"
  end
  * drop this change's vectors, so that a failed line in the next one cannot reuse them
  unlet seg jj first ile tle ia ib a0 tt vo vs ii sn cs ros roc rss rsc zo zs zr tz
  unlet kle kp kf1 kf2 zrf zf zrp zp dphase zra dev off jd last klast settle sns
  let a = b
  let k = k + 1
end
if ngood ne nload
  echo "switching: only $&ngood of $&nload changes gave a settle time"
  quit 1
end
let settle_ns = worst/1n
echo "settle_ns = $&settle_ns"

* The worst change's phase against time, in a plot of its own so that its time column is its
* scale (wrdata writes a vector shorter than its plot's scale wrongly).
echo "worst change $&sw_a to $&sw_b: S21 phase against time after LE in switching_worst.txt"
set swplot = $curplot
setplot new
let t_after_le_ns = {$swplot}.sw_t_ns
let s21_phase_deg = {$swplot}.sw_ph_deg
let from_final_deg = {$swplot}.sw_dev_deg
set wr_singlescale
set wr_vecnames
wrdata switching_worst.txt t_after_le_ns s21_phase_deg from_final_deg
.endc
.end
