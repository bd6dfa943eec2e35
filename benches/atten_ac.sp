FaithfulDelay attenuator block alone between 50 ohm planes, S-parameters in the 8 trim codes
* fd_atten (the cell fd_atten_sw between its coils), p = port 1 (faces the output SPDT),
* q = port 2 (RFB). One .sp a code, 4.95-18.05 GHz, 100 MHz apart (the chain's grid), written as
* atten_t0.s2p ... atten_t7.s2p in the run folder; an .op before each code writes the bodies'
* lowest and highest voltage (mV) to atten_bodies_tK.txt (R3-3). The post script
* (atten_ac_post.py) prints the block budgets. Short, so that it runs at every corner and for
* each mismatch sample (review R6-3); compression and gate timing are in atten_block.sp.
.include ../ip/fd_coil.spice
.include ../ip/fd_atten.spice
.include fd_decode.spice

.param trim=0
Vdd vdd 0 {vdd}
Vss vss 0 0
VT0 t0 0 {vdd*dbit(trim, 0)}
VT1 t1 0 {vdd*dbit(trim, 1)}
VT2 t2 0 {vdd*dbit(trim, 2)}
XDUT p q t0 t1 t2 vdd vss fd_atten
V1 p 0 dc 0 ac 1 portnum 1 z0 50
V2 q 0 dc 0 ac 0 portnum 2 z0 50

.control
let k = 0
while k < 8
  alterparam trim = $&k
  reset
  set name = t$&k
  op
  let bmin = 1e3*v(xdut.xsw.bs1)
  let bmax = bmin
  foreach node xdut.xsw.bs1 xdut.xsw.bs2 xdut.xsw.bh0 xdut.xsw.bh1 xdut.xsw.bh2
    let vb = 1e3*v($node)
    let bmin = (bmin + vb - abs(bmin - vb))/2
    let bmax = (bmax + vb + abs(bmax - vb))/2
  end
  wrdata atten_bodies_{$name}.txt bmin bmax
  sp lin 132 4.95e9 18.05e9 0
  let Rbase = 50
  wrs2p atten_{$name}.s2p
  let k = k + 1
end
echo "codes_run = $&k"
.endc
.end
