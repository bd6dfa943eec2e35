FaithfulDelay attenuator block alone: compression in codes 0, 4 and 7, and gate timing
* fd_atten (the cell fd_atten_sw between its coils), p faces the output SPDT, q is RFB. One
* transient; the block's S-parameters, budgets and bodies are bench atten_ac (atten_ac.sp). Prints
*   atten_p1db_dbm  input 1 dB compression at 10 GHz, the lowest of codes 0, 4 and 7 (code 4 puts
*     the most swing across the 2 dB bypass, which is off; review R6-3), each code's figure
*     printed as atten_p1db_codeK_dbm and its gain drop at the last level (16 dBm) against the
*     -10 dBm level as atten_drop16_codeK_db; each block from a 50 ohm source into a 65 ohm
*     load (1.3:1 VSWR, the budget's condition of the switch blocks); method as blocks_tran.sp: a staircase
*     of available powers, 4 ns a level, -10 dBm then 4 to 16 dBm (the block's budget is +10 dBm;
*     its first extracted cut stopped at ss_hot with "timestep too small" on the 18 dBm level,
*     forward-biased junctions), fundamental by DFT over the last 1 ns (10 cycles) of each level
*   atten_gate_tau_ns  the slowest of the cell's five gates on both edges: from the trim pins'
*     mid-swing (all three step together, 100 ps edges, at 2 ns and back at 14 ns) to the gate's
*     63% point, as blocks_tran.sp takes gate_tau_ns
.include ../ip/fd_coil.spice
.include ../ip/fd_atten.spice

Vdd vdd 0 {vdd}
Vss vss 0 0
* compression: codes 0, 4 and 7, one source through three 50 ohm resistors
.param ftone=10e9 tstep=4n
.param p0=-10 p1=4 p2=6 p3=8 p4=9 p5=10 p6=11 p7=12 p8=13 p9=14 p10=15 p11=16
.func vemf(p) {sqrt(400*pwr(10, p/10 - 3))}
Venv env 0 pwl(0 {vemf(p0)}
+ {1*tstep} {vemf(p0)} {1*tstep+1p} {vemf(p1)}   {2*tstep} {vemf(p1)} {2*tstep+1p} {vemf(p2)}
+ {3*tstep} {vemf(p2)} {3*tstep+1p} {vemf(p3)}   {4*tstep} {vemf(p3)} {4*tstep+1p} {vemf(p4)}
+ {5*tstep} {vemf(p4)} {5*tstep+1p} {vemf(p5)}   {6*tstep} {vemf(p5)} {6*tstep+1p} {vemf(p6)}
+ {7*tstep} {vemf(p6)} {7*tstep+1p} {vemf(p7)}   {8*tstep} {vemf(p7)} {8*tstep+1p} {vemf(p8)}
+ {9*tstep} {vemf(p8)} {9*tstep+1p} {vemf(p9)}   {10*tstep} {vemf(p9)} {10*tstep+1p} {vemf(p10)}
+ {11*tstep} {vemf(p10)} {11*tstep+1p} {vemf(p11)})
Bsrc src 0 v = v(env)*sin(2*pi*ftone*time)
Vlo lo 0 0
Vhi hi 0 {vdd}
Rc0 src c0p 50
XC0 c0p c0q lo lo lo vdd vss fd_atten
Rl0 c0q 0 65
Rc7 src c7p 50
XC7 c7p c7q hi hi hi vdd vss fd_atten
Rl7 c7q 0 65
Rc4 src c4p 50
XC4 c4p c4q lo lo hi vdd vss fd_atten      ; code 4: the 2 dB bit only
Rl4 c4q 0 65
* gate timing: the three trim pins step together
Vstep gt 0 pwl(0 0 2n 0 2.1n {vdd} 14n {vdd} 14.1n 0)
XG gp gpm gqm gq gt gt gt vdd vss fd_atten_sw
Rgp gp 0 50
Rgq gq 0 50
Rgm gpm gqm 1

.control
* ---- transient: compression and gate timing
option method=gear reltol=1e-4
save v(c0q) v(c4q) v(c7q) v(env) gt hi xg.gs1 xg.gs2 xg.gh0 xg.gh1 xg.gh2
tran 1p 48n 0 2p
* A meas that finds no crossing keeps its old value, so each time is preset to 1 s: a gate that
* never crosses prints a time far over the budget instead of a stale one.
let th = 0.5*v(hi)[0]
let up = 0.632*v(hi)[0]
let dn = 0.368*v(hi)[0]
meas tran te1 when v(gt)=$&th rise=1
meas tran te2 when v(gt)=$&th fall=1
let tau = 0
* the bypasses' gates fall on the rising pin edge, the shunts' rise
foreach g xg.gs1 xg.gs2
  let ta = 1
  let tb = 1
  meas tran ta when v($g)=$&dn fall=1
  meas tran tb when v($g)=$&up rise=1
  let tau = (tau + (ta - te1) + abs(tau - (ta - te1)))/2
  let tau = (tau + (tb - te2) + abs(tau - (tb - te2)))/2
  echo "gate $g fall $&ta rise $&tb"
end
foreach g xg.gh0 xg.gh1 xg.gh2
  let ta = 1
  let tb = 1
  meas tran ta when v($g)=$&up rise=1
  meas tran tb when v($g)=$&dn fall=1
  let tau = (tau + (ta - te1) + abs(tau - (ta - te1)))/2
  let tau = (tau + (tb - te2) + abs(tau - (tb - te2)))/2
  echo "gate $g rise $&ta fall $&tb"
end
let atten_gate_tau_ns = 1e9*tau
echo "atten_gate_tau_ns = $&atten_gate_tau_ns"
linearize v(c0q) v(c4q) v(c7q) v(env)
* each code's gain at each level, then its P1dB: the first level whose gain is 1 dB under the
* -10 dBm level's, interpolated in dB against the level before it
let n = 12
let pin = vector(12)
let gain = vector(12)
let atten_p1db_dbm = 1e3
foreach c 0 4 7
  let k = 0
  while k < n
    let i2 = floor((k + 1)*4n/1p) - 1
    let i1 = i2 - 999
    let tt = time[i1,i2]
    let va = v(c{$c}q)[i1,i2]
    let ra = 2*mean(va*cos(2*pi*1e10*tt))
    let ia = 2*mean(va*sin(2*pi*1e10*tt))
    let ve = v(env)[i2]
    let pav = ve^2/(8*50)
    let pin[k] = 10*log10(pav/1m)
    let gain[k] = 10*log10((ra^2 + ia^2)/(2*65)/pav)
    let k = k + 1
  end
  let p1 = pin[n-1]
  let found = 0
  let k = 1
  while k < n
    if found eq 0
      if gain[k] lt gain[0] - 1
        let p1 = pin[k-1] + (gain[0] - 1 - gain[k-1])/(gain[k] - gain[k-1])*(pin[k] - pin[k-1])
        let found = 1
      end
    end
    let k = k + 1
  end
  if found eq 0
    echo "code $c: gain never fell 1 dB up to the last level; its P1dB is a lower bound"
  end
  let drop = gain[0] - gain[n-1]
  echo "atten_drop16_code{$c}_db = $&drop"
  echo "atten_p1db_code{$c}_dbm = $&p1"
  let atten_p1db_dbm = (atten_p1db_dbm + p1 - abs(atten_p1db_dbm - p1))/2
end
echo "atten_p1db_dbm = $&atten_p1db_dbm"
.endc
.end
