FaithfulDelay input 1 dB compression at 10 GHz, code 15
* A 10 GHz tone from a 50 ohm source steps up in power, one level each 4 ns, in a single
* transient; at each level the fundamental at the output is taken by a DFT over the last
* 1 ns of the level (10 whole cycles on a 1 ps grid). Gain is the output power at the
* fundamental over the available input power; p1db_in_dbm is the available input power where
* the gain is 1 dB below its value at the lowest level (linear interpolation between levels).
* Code 15 (01111): L0..L3 = 1, L4 = 0, X3 = 1; every off device at the lane ports sees the
* full swing. The coils (fixed elements, DR7) have their 10 GHz loss in the transient too.
.include ../ip/fd_coil.spice
.include ../ip/fd_clc.spice
.include ../ip/fd_lines.spice
.include ../ip/fd_spdt.spice
.include ../ip/fd_dpdt.spice
.include ../ip/fd_atten.spice
.include ../ip/fd_wire.spice
.include ../ip/fd_core.spice

.param ftone=10e9 tstep=4n
* source EMF amplitudes in volts for available powers -10, 0, 2, 4, 5 ... 14 dBm:
* Pav = Vemf^2/(8*50), Vemf = sqrt(400*10^(P/10 - 3))
.param p0=-10 p1=0 p2=2 p3=4 p4=5 p5=6 p6=7 p7=8 p8=9 p9=10 p10=11 p11=12 p12=13 p13=14
.func vemf(p) {sqrt(400*pwr(10, p/10 - 3))}
.option method=gear reltol=1e-4

Vdd vdd 0 {vdd}
Vss vss 0 0
VL0 l0 0 {vdd}
VL1 l1 0 {vdd}
VL2 l2 0 {vdd}
VL3 l3 0 {vdd}
VL4 l4 0 0
VX0 x0 0 0
VX1 x1 0 0
VX2 x2 0 0
VX3 x3 0 {vdd}
Vtrim ttrim 0 0                           ; trim 0: the specification's rows are untrimmed
XDUT rfa rfb l0 l1 l2 l3 l4 x0 x1 x2 x3 ttrim ttrim ttrim vdd vss fd_core
* staircase envelope (1 ps edges between levels) times the tone, through 50 ohm
Venv env 0 pwl(0 {vemf(p0)}
+ {1*tstep} {vemf(p0)} {1*tstep+1p} {vemf(p1)}   {2*tstep} {vemf(p1)} {2*tstep+1p} {vemf(p2)}
+ {3*tstep} {vemf(p2)} {3*tstep+1p} {vemf(p3)}   {4*tstep} {vemf(p3)} {4*tstep+1p} {vemf(p4)}
+ {5*tstep} {vemf(p4)} {5*tstep+1p} {vemf(p5)}   {6*tstep} {vemf(p5)} {6*tstep+1p} {vemf(p6)}
+ {7*tstep} {vemf(p6)} {7*tstep+1p} {vemf(p7)}   {8*tstep} {vemf(p7)} {8*tstep+1p} {vemf(p8)}
+ {9*tstep} {vemf(p8)} {9*tstep+1p} {vemf(p9)}   {10*tstep} {vemf(p9)} {10*tstep+1p} {vemf(p10)}
+ {11*tstep} {vemf(p10)} {11*tstep+1p} {vemf(p11)} {12*tstep} {vemf(p11)} {12*tstep+1p} {vemf(p12)}
+ {13*tstep} {vemf(p12)} {13*tstep+1p} {vemf(p13)})
Bsrc src 0 v = v(env)*sin(2*pi*ftone*time)
Rsrc src rfa 50
Rload rfb 0 50

.control
save v(rfb) v(env)
tran 1p 56n 0 2p
linearize v(rfb) v(env)
let n = 14
let pin = vector(14)
let gain = vector(14)
let k = 0
while k < n
  let t2 = (k + 1)*4n
  let i2 = floor(t2/1p) - 1
  let i1 = i2 - 999
  let vo = v(rfb)[i1,i2]
  let tt = time[i1,i2]
  let re = 2*mean(vo*cos(2*pi*1e10*tt))
  let im = 2*mean(vo*sin(2*pi*1e10*tt))
  let pout = (re^2 + im^2)/(2*50)
  let ve = v(env)[i2]
  let pav = ve^2/(8*50)
  let pin[k] = 10*log10(pav/1m)
  let gain[k] = 10*log10(pout/pav)
  let pk = pin[k]
  let gk = gain[k]
  echo "level $&k: available input $&pk dBm, gain $&gk dB"
  let k = k + 1
end
let g0 = gain[0]
let p1 = 0
let k = 1
while k < n
  if gain[k] lt g0 - 1
    let a = (g0 - 1 - gain[k-1])/(gain[k] - gain[k-1])
    let p1 = pin[k-1] + a*(pin[k] - pin[k-1])
    break
  end
  let k = k + 1
end
if p1 eq 0
  echo "compression: gain never fell 1 dB up to the last level, so p1db_in_dbm is a lower bound"
  let p1 = pin[n-1]
end
let gss_db = g0
echo "gss_db = $&gss_db"
echo "p1db_in_dbm = $&p1"
.endc
