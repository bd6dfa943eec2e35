FaithfulDelay S-parameters in all 32 codes, 4.95-18.05 GHz
* One Touchstone file per code (code00.s2p ... code31.s2p) in the run folder, 132 points
* 100 MHz apart; the post script (sparams_post.py) takes group delay by central difference
* over +-50 MHz at the midpoints 5.0 ... 18.0 GHz and prints
* rel_delay_ps, gd_residual_ps, il_max_db, s11_max_db, s22_max_db, amp_rms_db and where each
* is worst. The logic is not simulated here: the nine controls are set from the code as the
* holding register sets them (L = D, X_i = D_i ^ D_(i+1)).
* At each code's .sp's own operating point (.options keepopinfo), the lowest and highest voltage
* over the 45 switch bodies (mV) go to bodies_codeNN.txt (no .op of their own: after each reset
* the operating point is most of a code's time); the post script prints body_min_mv, body_max_mv and
* body_dev_mv, the larger magnitude over all codes (R3-3: the isolbox diodes' false solution
* puts bodies near -7.9 V, which no other figure of this bench would show clearly).
.include ../ip/fd_coil.spice
.include ../ip/fd_clc.spice
.include ../ip/fd_lines.spice
.include ../ip/fd_spdt.spice
.include ../ip/fd_dpdt.spice
.include ../ip/fd_atten.spice
.include ../ip/fd_wire.spice
.include ../ip/fd_core.spice

* The coils are fixed elements (ip/fd_coil.spice, DR7), so ngspice solves the operating point
* once a code, not at each frequency, by its default path: Newton, gmin stepping if that
* fails. No convergence option and no .nodeset is set (docs/failures.md 11 and 12).
.include fd_decode.spice
.param code=0

Vdd vdd 0 {vdd}
Vss vss 0 0
VL0 l0 0 {vdd*dbit(code, 0)}
VL1 l1 0 {vdd*dbit(code, 1)}
VL2 l2 0 {vdd*dbit(code, 2)}
VL3 l3 0 {vdd*dbit(code, 3)}
VL4 l4 0 {vdd*dbit(code, 4)}
VX0 x0 0 {vdd*xbit(code, 0)}
VX1 x1 0 {vdd*xbit(code, 1)}
VX2 x2 0 {vdd*xbit(code, 2)}
VX3 x3 0 {vdd*xbit(code, 3)}
Vtrim ttrim 0 0                           ; trim 0: the specification's rows are untrimmed
XDUT rfa rfb l0 l1 l2 l3 l4 x0 x1 x2 x3 ttrim ttrim ttrim vdd vss fd_core
V1 rfa 0 dc 0 ac 1 portnum 1 z0 50
V2 rfb 0 dc 0 ac 0 portnum 2 z0 50
.options keepopinfo

.control
let k = 0
while k < 32
  alterparam code = $&k
  reset
  if k < 10
    set name = code0$&k
  else
    set name = code$&k
  end
  sp lin 132 4.95e9 18.05e9 0
  let Rbase = 50
  wrs2p {$name}.s2p
  setplot previous
  if length(v(xdut.xsin.xsw.b0)) <> 1
    echo "error: code $&k: the plot before the .sp's is not its operating point"
  end
  let bmin = 1e3*v(xdut.xsin.xsw.b0)
  let bmax = bmin
  foreach node xdut.xsin.xsw.b0 xdut.xsin.xsw.b1 xdut.xsin.xsw.b2 xdut.xsin.xsw.b3 xdut.xsout.xsw.b0 xdut.xsout.xsw.b1 xdut.xsout.xsw.b2 xdut.xsout.xsw.b3 xdut.xp0.xsw.bb0 xdut.xp0.xsw.bb1 xdut.xp0.xsw.bb2 xdut.xp0.xsw.bb3 xdut.xp0.xsw.bb4 xdut.xp0.xsw.bb5 xdut.xp0.xsw.bb6 xdut.xp0.xsw.bb7 xdut.xp1.xsw.bb0 xdut.xp1.xsw.bb1 xdut.xp1.xsw.bb2 xdut.xp1.xsw.bb3 xdut.xp1.xsw.bb4 xdut.xp1.xsw.bb5 xdut.xp1.xsw.bb6 xdut.xp1.xsw.bb7 xdut.xp2.xsw.bb0 xdut.xp2.xsw.bb1 xdut.xp2.xsw.bb2 xdut.xp2.xsw.bb3 xdut.xp2.xsw.bb4 xdut.xp2.xsw.bb5 xdut.xp2.xsw.bb6 xdut.xp2.xsw.bb7 xdut.xp3.xsw.bb0 xdut.xp3.xsw.bb1 xdut.xp3.xsw.bb2 xdut.xp3.xsw.bb3 xdut.xp3.xsw.bb4 xdut.xp3.xsw.bb5 xdut.xp3.xsw.bb6 xdut.xp3.xsw.bb7 xdut.xat.xsw.bs1 xdut.xat.xsw.bs2 xdut.xat.xsw.bh0 xdut.xat.xsw.bh1 xdut.xat.xsw.bh2
    let vb = 1e3*v($node)
    let bmin = (bmin + vb - abs(bmin - vb))/2
    let bmax = (bmax + vb + abs(bmax - vb))/2
  end
  wrdata bodies_{$name}.txt bmin bmax
  let k = k + 1
end
echo "codes_run = $&k"
.endc
