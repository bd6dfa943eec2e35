FaithfulDelay SPDT block alone between 50 ohm planes
* Composition rule: the block (fd_spdt: the cell fd_spdt_sw between its lumped matching coils)
* alone between 50 ohm terminations is a matched two-port on its active path. One .ac,
* 4.95-18.05 GHz, 100 MHz apart; each state in each direction is its own instance, driven by a
* 1 V EMF through 50 ohm, every other port loaded by 50 ohm: S11 = 2 v(in) - 1, S21 = 2 v(out).
* Printed:
*   spdt_rl_db     worst return loss at either port of the active path, both states (DR3)
*   spdt_il18_db   worst loss at 18.05 GHz, both states
*   spdt_delay_ps  group delay c-t1 at 10 GHz: -d(phase S21)/d(omega), 9.95 and 10.05 GHz
*   spdt_asym_ps   |group delay c-t1 - c-t0| at 10 GHz (throw asymmetry)
*   spdt_node_ff   capacitance of one active node: half that of the bare cell's active path
*                  (no coils) driven at c with t1 open, Im(Y)/omega at 4.95 GHz
*   spdt_body_min_mv, spdt_body_max_mv, spdt_body_dev_mv  the bodies' lowest and highest voltage
*                  at the operating point, both states, and the larger magnitude (R3-3: the
*                  isolbox diode's false solution puts them near -7.9 V)
.include ../ip/fd_coil.spice
.include ../ip/fd_spdt.spice
Vdd vdd 0 {vdd}
Vss vss 0 0
Vhi hi 0 {vdd}
Vlo lo 0 0
.subckt drive p
* 1 V EMF behind 50 ohm
V1 s 0 dc 0 ac 1
R1 s p 50
.ends drive
* sel = 1 (c to t1) forward and reverse; sel = 0 (c to t0) forward and reverse
XS1 s1c s1t0 s1t1 hi vdd vss fd_spdt
XE1 s1c drive
R1a s1t0 0 50
R1b s1t1 0 50
XS2 s2c s2t0 s2t1 hi vdd vss fd_spdt
XE2 s2t1 drive
R2a s2t0 0 50
R2b s2c 0 50
XS3 s3c s3t0 s3t1 lo vdd vss fd_spdt
XE3 s3c drive
R3a s3t0 0 50
R3b s3t1 0 50
XS4 s4c s4t0 s4t1 lo vdd vss fd_spdt
XE4 s4t0 drive
R4a s4t1 0 50
R4b s4c 0 50
* bare cell for the node capacitance: sel = 1, driven at c directly, t1 open
XNS h1 hn0 hn1 hi vdd vss fd_spdt_sw
VNS h1 0 dc 0 ac 1

.control
op
let bmin = 1e3*v(xs1.xsw.b0)
let bmax = bmin
foreach node xs1.xsw.b0 xs1.xsw.b1 xs1.xsw.b2 xs1.xsw.b3 xs3.xsw.b0 xs3.xsw.b1 xs3.xsw.b2 xs3.xsw.b3
  let vb = 1e3*v($node)
  let bmin = (bmin + vb - abs(bmin - vb))/2
  let bmax = (bmax + vb + abs(bmax - vb))/2
end
let spdt_body_min_mv = bmin
let spdt_body_max_mv = bmax
let spdt_body_dev_mv = (abs(bmin) + abs(bmax) + abs(abs(bmin) - abs(bmax)))/2
echo "spdt_body_min_mv = $&spdt_body_min_mv"
echo "spdt_body_max_mv = $&spdt_body_max_mv"
echo "spdt_body_dev_mv = $&spdt_body_dev_mv"
ac lin 132 4.95e9 18.05e9
let w = 2*pi*1e8
let n = 131
let rl = vecmax(db(2*v(s1c) - 1))
foreach port s2t1 s3c s4t0
  let r = vecmax(db(2*v($port) - 1))
  let rl = (rl + r + abs(rl - r))/2
end
let spdt_rl_db = rl
let ga = 2*v(s1t1)
let gb = 2*v(s3t0)
let la = -db(ga)[n]
let lb = -db(gb)[n]
let spdt_il18_db = (la + lb + abs(la - lb))/2
let pa = cph(ga)
let pb = cph(gb)
let ta = -(pa[51] - pa[50])/w
let tb = -(pb[51] - pb[50])/w
let spdt_delay_ps = 1e12*ta
let spdt_asym_ps = 1e12*abs(ta - tb)
let spdt_node_ff = 1e15*imag(-i(vns)[0])/(2*pi*4.95e9)/2
echo "spdt_rl_db = $&spdt_rl_db"
echo "spdt_il18_db = $&spdt_il18_db"
echo "spdt_delay_ps = $&spdt_delay_ps"
echo "spdt_asym_ps = $&spdt_asym_ps"
echo "spdt_node_ff = $&spdt_node_ff"
.endc
