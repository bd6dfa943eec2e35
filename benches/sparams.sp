FaithfulDelay S-parameters in all 32 codes, 4.95-18.05 GHz
* One Touchstone file per code (code00.s2p ... code31.s2p) in the run folder, 132 points
* 100 MHz apart; the post script (sparams_post.py) takes group delay by central difference
* over +-50 MHz at the midpoints 5.0 ... 18.0 GHz and prints
* rel_delay_ps, gd_residual_ps, il_max_db, s11_max_db, s22_max_db, amp_rms_db and where each
* is worst. The logic is not simulated here: the nine controls are set from the code as the
* holding register sets them (L = D, X_i = D_i ^ D_(i+1)).
.include ../ip/fd_coil.spice
.include ../ip/fd_clc.spice
.include ../ip/fd_lines.spice
.include ../ip/fd_spdt.spice
.include ../ip/fd_dpdt.spice
.include ../ip/fd_core.spice

.param fd_fq=0                                 ; coils: Q = 10 at the analysis frequency (DR7)
* The coils' loss follows hertz, so ngspice re-solves the operating point at every frequency.
* Plain Newton from zero fails on the isolbox diodes' model; one source step without gmin
* stepping converges and gives the same S-parameters to 1e-7 (checked against the default).
.option noopiter gminsteps=0 srcsteps=1
.param code=0
.param d0={floor(code/1)-2*floor(code/2)}  d1={floor(code/2)-2*floor(code/4)}
.param d2={floor(code/4)-2*floor(code/8)}  d3={floor(code/8)-2*floor(code/16)}
.param d4={floor(code/16)-2*floor(code/32)}

Vdd vdd 0 {vdd}
Vss vss 0 0
VL0 l0 0 {vdd*d0}
VL1 l1 0 {vdd*d1}
VL2 l2 0 {vdd*d2}
VL3 l3 0 {vdd*d3}
VL4 l4 0 {vdd*d4}
VX0 x0 0 {vdd*(d0+d1-2*d0*d1)}
VX1 x1 0 {vdd*(d1+d2-2*d1*d2)}
VX2 x2 0 {vdd*(d2+d3-2*d2*d3)}
VX3 x3 0 {vdd*(d3+d4-2*d3*d4)}
XDUT rfa rfb l0 l1 l2 l3 l4 x0 x1 x2 x3 vdd vss fd_core
V1 rfa 0 dc 0 ac 1 portnum 1 z0 50
V2 rfb 0 dc 0 ac 0 portnum 2 z0 50

.control
let k = 0
while k < 32
  alterparam code = $&k
  reset
  sp lin 132 4.95e9 18.05e9 0
  let Rbase = 50
  if k < 10
    set name = code0$&k
  else
    set name = code$&k
  end
  wrs2p {$name}.s2p
  let k = k + 1
end
echo "codes_run = $&k"
.endc
