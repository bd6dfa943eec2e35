FaithfulDelay switch blocks in the time domain: compression, gate time constant, idle current
* Printed:
*   spdt_p1db_dbm, dpdt_p1db_dbm  input 1 dB compression at 10 GHz of each block alone, from a
*     50 ohm source into a 65 ohm load (1.3:1 VSWR, the budget's condition), the least over
*     every path: SPDT c to t1 and c to t0, DPDT a0-b0 and a1-b1 (straight) and a0-b1 and
*     a1-b0 (crossed), one block a path, the idle ports to 50 ohm; each path's figure is
*     printed as p1db_PATH_dbm. Method as in compression.sp: staircase of available powers,
*     4 ns a level, fundamental by DFT over the last 1 ns (10 cycles) of each level.
*   gate_tau_ns  the slowest gate of both cells: for every gate (g0-g3 of an SPDT cell, g0-g7 of
*     a DPDT cell, series and shunt) and both edges, the time from its control's mid-swing at
*     the cell's pin to the gate's 63% point (63% of the swing from where it starts: 0.632 vdd
*     rising, 0.368 vdd falling); each is printed as gate_CELL_gN_EDGE_ns and the log names the
*     slowest (review R4-1). The path is the local inverter where there is one, the driver, its
*     rppd gate resistor, the gate's wiring and the device's gate. The controls step together
*     (100 ps edges) at 2 ns and back at 14 ns; the cells' RF ports see 50 ohm.
*   spdt_idd_na, dpdt_idd_na  idle supply current of one cell (drivers and local inverters),
*     worst of two states that flip every inverter, mean over the last 10 ns
.include ../ip/fd_coil.spice
.include ../ip/fd_spdt.spice
.include ../ip/fd_dpdt.spice
.param ftone=10e9 tstep=4n
.param p0=-10 p1=4 p2=6 p3=8 p4=9 p5=10 p6=11 p7=12 p8=13 p9=14 p10=15 p11=16 p12=17 p13=18
.func vemf(p) {sqrt(400*pwr(10, p/10 - 3))}
.option method=gear reltol=1e-4
Vdd vdd 0 {vdd}
Vss vss 0 0
Vhi hi 0 {vdd}
Vlo lo 0 0
* compression: one source drives every block through its own 50 ohm; one block a path
Venv env 0 pwl(0 {vemf(p0)}
+ {1*tstep} {vemf(p0)} {1*tstep+1p} {vemf(p1)}   {2*tstep} {vemf(p1)} {2*tstep+1p} {vemf(p2)}
+ {3*tstep} {vemf(p2)} {3*tstep+1p} {vemf(p3)}   {4*tstep} {vemf(p3)} {4*tstep+1p} {vemf(p4)}
+ {5*tstep} {vemf(p4)} {5*tstep+1p} {vemf(p5)}   {6*tstep} {vemf(p5)} {6*tstep+1p} {vemf(p6)}
+ {7*tstep} {vemf(p6)} {7*tstep+1p} {vemf(p7)}   {8*tstep} {vemf(p7)} {8*tstep+1p} {vemf(p8)}
+ {9*tstep} {vemf(p8)} {9*tstep+1p} {vemf(p9)}   {10*tstep} {vemf(p9)} {10*tstep+1p} {vemf(p10)}
+ {11*tstep} {vemf(p10)} {11*tstep+1p} {vemf(p11)} {12*tstep} {vemf(p11)} {12*tstep+1p} {vemf(p12)}
+ {13*tstep} {vemf(p12)} {13*tstep+1p} {vemf(p13)})
Bsrc src 0 v = v(env)*sin(2*pi*ftone*time)
Rsa src sa 50
XS sa s0 s1 hi vdd vss fd_spdt
Rs0 s0 0 50
Rs1 s1 0 65
Rsb src sb 50
XS0 sb u0 u1 lo vdd vss fd_spdt
Ru0 u0 0 65
Ru1 u1 0 50
* DPDT (a0 a1 b0 b1 x la lb): a0-b0 (x la lb = 0 0 0), a1-b1 (0 1 1), a0-b1 (1 0 1), a1-b0 (1 1 0)
Rda src da 50
XD da d1 d0 dx lo lo lo vdd vss fd_dpdt
Rd1 d1 0 50
Rdx dx 0 50
Rd0 d0 0 65
Rea src ea 50
XE e0 ea e2 eb lo hi hi vdd vss fd_dpdt
Re0 e0 0 50
Re2 e2 0 50
Reb eb 0 65
Rfa src fa 50
XF fa f1 f2 fb hi lo hi vdd vss fd_dpdt
Rf1 f1 0 50
Rf2 f2 0 50
Rfb fb 0 65
Rga src ga 50
XH h0 ga gb h3 hi hi lo vdd vss fd_dpdt
Rh0 h0 0 50
Rh3 h3 0 50
Rgb gb 0 65
* gate timing: one SPDT cell and one DPDT cell; sel, and x, la, lb together, step at 2 ns and
* back at 14 ns, so every gate of both cells moves on both edges
Vstep gsel 0 pwl(0 0 2n 0 2.1n {vdd} 14n {vdd} 14.1n 0)
XG gc gt0 gt1 gsel vdd vss fd_spdt_sw
Rgc gc 0 50
Rg0 gt0 0 50
Rg1 gt1 0 50
XGD ga0 ga1 gb0 gb1 gsel gsel gsel vdd vss fd_dpdt_sw
Rga0 ga0 0 50
Rga1 ga1 0 50
Rgb0 gb0 0 50
Rgb1 gb1 0 50
* idle current: cells on their own supplies, in two states each
Vds0 vs0 0 {vdd}
Vds1 vs1 0 {vdd}
Vdd0 vd0 0 {vdd}
Vdd1 vd1 0 {vdd}
XI0 i0c i0a i0b lo vs0 vss fd_spdt_sw
XI1 i1c i1a i1b hi vs1 vss fd_spdt_sw
XJ0 j0a j0b j0c j0d lo lo lo vd0 vss fd_dpdt_sw
XJ1 j1a j1b j1c j1d hi hi hi vd1 vss fd_dpdt_sw

.control
save v(s1) v(u0) v(d0) v(eb) v(fb) v(gb) v(env) gsel hi i(vds0) i(vds1) i(vdd0) i(vdd1)
+ xg.g0 xg.g1 xg.g2 xg.g3 xgd.g0 xgd.g1 xgd.g2 xgd.g3 xgd.g4 xgd.g5 xgd.g6 xgd.g7
tran 1p 56n 0 2p
* gate timing. A gate that starts low rises after the first control edge and falls after the
* second; one that starts high the other way. A meas that finds no crossing keeps its old
* value, so each time is preset to 1 s: a gate that never crosses prints a time far over the
* budget instead of a stale one.
let th = 0.5*v(hi)[0]
let up = 0.632*v(hi)[0]
let dn = 0.368*v(hi)[0]
meas tran te1 when v(gsel)=$&th rise=1
meas tran te2 when v(gsel)=$&th fall=1
let gate_tau_ns = 0
set slowest = none
set nodes = ( xg.g0 xg.g1 xg.g2 xg.g3 xgd.g0 xgd.g1 xgd.g2 xgd.g3 xgd.g4 xgd.g5 xgd.g6 xgd.g7 )
set names = ( spdt_g0 spdt_g1 spdt_g2 spdt_g3 dpdt_g0 dpdt_g1 dpdt_g2 dpdt_g3 dpdt_g4 dpdt_g5 dpdt_g6 dpdt_g7 )
let i = 1
while i le 12
  set k = "$&i"
  set g = $nodes[$k]
  set gn = $names[$k]
  let ta = 1
  let tb = 1
  if v($g)[0] lt th
    meas tran ta when v($g)=$&up rise=1
    meas tran tb when v($g)=$&dn fall=1
    set e1 = rise
    set e2 = fall
  else
    meas tran ta when v($g)=$&dn fall=1
    meas tran tb when v($g)=$&up rise=1
    set e1 = fall
    set e2 = rise
  end
  let t1 = (ta - te1)*1e9
  let t2 = (tb - te2)*1e9
  echo "gate_{$gn}_{$e1}_ns = $&t1"
  echo "gate_{$gn}_{$e2}_ns = $&t2"
  if t1 gt gate_tau_ns
    let gate_tau_ns = t1
    set slowest = "$gn $e1"
  end
  if t2 gt gate_tau_ns
    let gate_tau_ns = t2
    set slowest = "$gn $e2"
  end
  let i = i + 1
end
echo "slowest gate: $slowest (edge of the gate)"
* idle currents, mean over 46-56 ns; the larger of two numbers is written (a + b + |a - b|)/2,
* as ngspice's let has no max of two scalars
meas tran is0 avg i(vds0) from=46n to=56n
meas tran is1 avg i(vds1) from=46n to=56n
meas tran id0 avg i(vdd0) from=46n to=56n
meas tran id1 avg i(vdd1) from=46n to=56n
let spdt_idd_na = 1e9*(abs(is0) + abs(is1) + abs(abs(is0) - abs(is1)))/2
let dpdt_idd_na = 1e9*(abs(id0) + abs(id1) + abs(abs(id0) - abs(id1)))/2
echo "gate_tau_ns = $&gate_tau_ns"
echo "spdt_idd_na = $&spdt_idd_na"
echo "dpdt_idd_na = $&dpdt_idd_na"
* compression (linearize makes a new plot: the figures above are printed first). Each path's
* gain at each level; its P1dB where the gain falls 1 dB below the lowest level's (linear
* between levels), or the last level, a lower bound, where it never does.
linearize v(s1) v(u0) v(d0) v(eb) v(fb) v(gb) v(env)
set outs = ( s1 u0 d0 eb fb gb )
set paths = ( spdt_c_t1 spdt_c_t0 dpdt_a0_b0 dpdt_a1_b1 dpdt_a0_b1 dpdt_a1_b0 )
let n = 14
let pin = vector(14)
let g = vector(14)
let spdt_p1db_dbm = 1e3
let dpdt_p1db_dbm = 1e3
let j = 1
while j le 6
  set js = "$&j"
  set o = $outs[$js]
  set pname = $paths[$js]
  let k = 0
  while k < n
    let i2 = floor((k + 1)*4n/1p) - 1
    let i1 = i2 - 999
    let tt = time[i1,i2]
    let va = v($o)[i1,i2]
    let ra = 2*mean(va*cos(2*pi*1e10*tt))
    let ia = 2*mean(va*sin(2*pi*1e10*tt))
    let ve = v(env)[i2]
    let pav = ve^2/(8*50)
    let pin[k] = 10*log10(pav/1m)
    let g[k] = 10*log10((ra^2 + ia^2)/(2*65)/pav)
    let k = k + 1
  end
  let p1 = pin[n-1]
  let found = 0
  let k = 1
  while k < n
    if found eq 0
      if g[k] lt g[0] - 1
        let p1 = pin[k-1] + (g[0] - 1 - g[k-1])/(g[k] - g[k-1])*(pin[k] - pin[k-1])
        let found = 1
      end
    end
    let k = k + 1
  end
  if found eq 0
    echo "$pname: gain never fell 1 dB up to the last level; its P1dB is a lower bound"
  end
  echo "p1db_{$pname}_dbm = $&p1"
  if j le 2
    let spdt_p1db_dbm = (spdt_p1db_dbm + p1 - abs(spdt_p1db_dbm - p1))/2
  else
    let dpdt_p1db_dbm = (dpdt_p1db_dbm + p1 - abs(dpdt_p1db_dbm - p1))/2
  end
  let j = j + 1
end
echo "spdt_p1db_dbm = $&spdt_p1db_dbm"
echo "dpdt_p1db_dbm = $&dpdt_p1db_dbm"
.endc
