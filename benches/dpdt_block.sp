FaithfulDelay DPDT block alone between 50 ohm planes
* Composition rule: the block (fd_dpdt: the cell fd_dpdt_sw between its lumped matching coils)
* alone between 50 ohm terminations is a matched two-port on its active path. One .ac,
* 4.95-18.05 GHz, 100 MHz apart; each path in each direction is its own instance, driven by a
* 1 V EMF through 50 ohm, every other port loaded by 50 ohm: S11 = 2 v(in) - 1, S21 = 2 v(out).
* Paths, (la, lb, x): (0,0,0) a0-b0, (1,1,0) a1-b1, (0,1,1) a0-b1, (1,0,1) a1-b0.
* Printed:
*   dpdt_rl_db     worst return loss at either port of the active path, all four paths (DR3)
*   dpdt_il18_db   worst loss at 18.05 GHz, all four paths
*   dpdt_delay_ps  group delay a0-b0 at 10 GHz: -d(phase S21)/d(omega), 9.95 and 10.05 GHz
*   dpdt_asym_ps   spread of the four paths' group delay at 10 GHz (straight against crossed)
*   dpdt_node_ff   capacitance of one active node: half that of the bare cell's active path
*                  a0-b0 (no coils) driven at a0 with b0 open, Im(Y)/omega at 4.95 GHz
*   dpdt_body_min_mv, dpdt_body_max_mv, dpdt_body_dev_mv  the bodies' lowest and highest voltage
*                  at the operating point, straight and crossed states, and the larger
*                  magnitude (R3-3: the isolbox diode's false solution puts them near -7.9 V)
.include ../ip/fd_coil.spice
.include ../ip/fd_dpdt.spice
Vdd vdd 0 {vdd}
Vss vss 0 0
Vhi hi 0 {vdd}
Vlo lo 0 0
.subckt drive p
* 1 V EMF behind 50 ohm
V1 s 0 dc 0 ac 1
R1 s p 50
.ends drive
* ports a0 a1 b0 b1 are names n0 n1 n2 n3; each path forward (driven at a) and reverse (at b)
XD1 d1n0 d1n1 d1n2 d1n3 lo lo lo vdd vss fd_dpdt
XF1 d1n0 drive
XD2 d2n0 d2n1 d2n2 d2n3 lo lo lo vdd vss fd_dpdt
XF2 d2n2 drive
XD3 d3n0 d3n1 d3n2 d3n3 lo hi hi vdd vss fd_dpdt
XF3 d3n1 drive
XD4 d4n0 d4n1 d4n2 d4n3 lo hi hi vdd vss fd_dpdt
XF4 d4n3 drive
XD5 d5n0 d5n1 d5n2 d5n3 hi lo hi vdd vss fd_dpdt
XF5 d5n0 drive
XD6 d6n0 d6n1 d6n2 d6n3 hi lo hi vdd vss fd_dpdt
XF6 d6n3 drive
XD7 d7n0 d7n1 d7n2 d7n3 hi hi lo vdd vss fd_dpdt
XF7 d7n1 drive
XD8 d8n0 d8n1 d8n2 d8n3 hi hi lo vdd vss fd_dpdt
XF8 d8n2 drive
* 50 ohm on every undriven port
R1n1 d1n1 0 50
R1n2 d1n2 0 50
R1n3 d1n3 0 50
R2n0 d2n0 0 50
R2n1 d2n1 0 50
R2n3 d2n3 0 50
R3n0 d3n0 0 50
R3n2 d3n2 0 50
R3n3 d3n3 0 50
R4n0 d4n0 0 50
R4n1 d4n1 0 50
R4n2 d4n2 0 50
R5n1 d5n1 0 50
R5n2 d5n2 0 50
R5n3 d5n3 0 50
R6n0 d6n0 0 50
R6n1 d6n1 0 50
R6n2 d6n2 0 50
R7n0 d7n0 0 50
R7n2 d7n2 0 50
R7n3 d7n3 0 50
R8n0 d8n0 0 50
R8n1 d8n1 0 50
R8n3 d8n3 0 50
* bare cell for the node capacitance: straight a0-b0 active, driven at a0 directly, b0 open
XND k1 kn1 kn0 kn2 lo lo lo vdd vss fd_dpdt_sw
VND k1 0 dc 0 ac 1

.control
op
let bmin = 1e3*v(xd1.xsw.bb0)
let bmax = bmin
foreach node xd1.xsw.bb0 xd1.xsw.bb1 xd1.xsw.bb2 xd1.xsw.bb3 xd1.xsw.bb4 xd1.xsw.bb5 xd1.xsw.bb6 xd1.xsw.bb7 xd3.xsw.bb0 xd3.xsw.bb1 xd3.xsw.bb2 xd3.xsw.bb3 xd3.xsw.bb4 xd3.xsw.bb5 xd3.xsw.bb6 xd3.xsw.bb7
  let vb = 1e3*v($node)
  let bmin = (bmin + vb - abs(bmin - vb))/2
  let bmax = (bmax + vb + abs(bmax - vb))/2
end
let dpdt_body_min_mv = bmin
let dpdt_body_max_mv = bmax
let dpdt_body_dev_mv = (abs(bmin) + abs(bmax) + abs(abs(bmin) - abs(bmax)))/2
echo "dpdt_body_min_mv = $&dpdt_body_min_mv"
echo "dpdt_body_max_mv = $&dpdt_body_max_mv"
echo "dpdt_body_dev_mv = $&dpdt_body_dev_mv"
ac lin 132 4.95e9 18.05e9
let w = 2*pi*1e8
let n = 131
let rl = vecmax(db(2*v(d1n0) - 1))
foreach port d2n2 d3n1 d4n3 d5n0 d6n3 d7n1 d8n2
  let r = vecmax(db(2*v($port) - 1))
  let rl = (rl + r + abs(rl - r))/2
end
let dpdt_rl_db = rl
* forward paths: a0-b0 (XD1, out b0), a1-b1 (XD3, out b1), a0-b1 (XD5, out b1), a1-b0 (XD7, out b0)
let g1 = 2*v(d1n2)
let g3 = 2*v(d3n3)
let g5 = 2*v(d5n3)
let g7 = 2*v(d7n2)
let lmax = -db(g1)[n]
let tmax = -(cph(g1)[51] - cph(g1)[50])/w
let tmin = tmax
let dpdt_delay_ps = 1e12*tmax
foreach g g3 g5 g7
  let l = -db($g)[n]
  let lmax = (lmax + l + abs(lmax - l))/2
  let t = -(cph($g)[51] - cph($g)[50])/w
  let tmax = (tmax + t + abs(tmax - t))/2
  let tmin = (tmin + t - abs(tmin - t))/2
end
let dpdt_il18_db = lmax
let dpdt_asym_ps = 1e12*(tmax - tmin)
let dpdt_node_ff = 1e15*imag(-i(vnd)[0])/(2*pi*4.95e9)/2
echo "dpdt_rl_db = $&dpdt_rl_db"
echo "dpdt_il18_db = $&dpdt_il18_db"
echo "dpdt_delay_ps = $&dpdt_delay_ps"
echo "dpdt_asym_ps = $&dpdt_asym_ps"
echo "dpdt_node_ff = $&dpdt_node_ff"
.endc
