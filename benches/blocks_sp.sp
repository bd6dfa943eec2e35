FaithfulDelay switch blocks and line unit, each alone between 50 ohm planes
* Composition rule: each block alone between 50 ohm terminations is a matched two-port on its
* active path, so blocks cascade in any order. One .ac, 4.95-18.05 GHz, 100 MHz apart; each
* state of each block, in each direction, is its own instance, driven by a 1 V EMF through
* 50 ohm, every other port loaded by 50 ohm: S11 = 2 v(in) - 1, S21 = 2 v(out). Printed:
*   spdt_rl_db, dpdt_rl_db      worst return loss at either port of the active path, every state (DR3)
*   spdt_il18_db, dpdt_il18_db  worst loss at 18.05 GHz, every state
*   spdt_delay_ps, dpdt_delay_ps, clc_delay_ps   group delay at 10 GHz (clc: the CLC unit)
*   spdt_asym_ps                |group delay c-t1 - c-t0| at 10 GHz (throw asymmetry)
*   dpdt_asym_ps                spread of group delay at 10 GHz over the four paths
*   clc_rl_db                   worst return loss of the CLC unit (symmetric: one port)
*   spdt_node_ff, dpdt_node_ff  capacitance of one active switch node: half the capacitance of
*     the active path of the bare cell (no coils), driven at one end, the other end open,
*     Im(Y)/omega at 4.95 GHz
* Group delay at 10 GHz: -d(phase S21)/d(omega) from points 50 and 51 (9.95 and 10.05 GHz).
.include ../ip/fd_coil.spice
.include ../ip/fd_clc.spice
.include ../ip/fd_spdt.spice
.include ../ip/fd_dpdt.spice
.param fd_fq=0                                 ; coils at their .ac loss (DR7)
.option noopiter gminsteps=0 srcsteps=1        ; see sparams.sp
Vdd vdd 0 {vdd}
Vss vss 0 0
Vhi hi 0 {vdd}
Vlo lo 0 0
.subckt drive p
* 1 V EMF behind 50 ohm
V1 s 0 dc 0 ac 1
R1 s p 50
.ends drive
* SPDT, sel = 1 (c to t1) forward and reverse; sel = 0 (c to t0) forward and reverse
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
* DPDT paths, (la, lb, x): (0,0,0) a0-b0, (1,1,0) a1-b1, (0,1,1) a0-b1, (1,0,1) a1-b0,
* each forward (driven at a) and reverse (driven at b); ports a0 a1 b0 b1 are names n0 n1 n2 n3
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
* 50 ohm on every undriven DPDT port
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
* CLC unit
XU ua ub fd_clc
XFU ua drive
RU ub 0 50
* bare cells for node capacitance: sel = 1 and straight a0-b0 active, driven directly
XNS h1 hn0 hn1 hi vdd vss fd_spdt_sw
XND k1 kn1 kn0 kn2 lo lo lo vdd vss fd_dpdt_sw
VNS h1 0 dc 0 ac 1
VND k1 0 dc 0 ac 1

.control
ac lin 132 4.95e9 18.05e9
let w = 2*pi*1e8
let n = 131
* return loss at the driven port of each instance, loss to the far port of the active path
let rs = db(2*v(s1c) - 1)
let r2 = db(2*v(s2t1) - 1)
let r3 = db(2*v(s3c) - 1)
let r4 = db(2*v(s4t0) - 1)
let spdt_rl_db = vecmax(rs)
let spdt_rl_db = (spdt_rl_db + vecmax(r2) + abs(spdt_rl_db - vecmax(r2)))/2
let spdt_rl_db = (spdt_rl_db + vecmax(r3) + abs(spdt_rl_db - vecmax(r3)))/2
let spdt_rl_db = (spdt_rl_db + vecmax(r4) + abs(spdt_rl_db - vecmax(r4)))/2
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
* DPDT: return loss at each driven port; loss and delay of the four forward paths
let dpdt_rl_db = -100
let q1 = vecmax(db(2*v(d1n0) - 1))
let q2 = vecmax(db(2*v(d2n2) - 1))
let q3 = vecmax(db(2*v(d3n1) - 1))
let q4 = vecmax(db(2*v(d4n3) - 1))
let q5 = vecmax(db(2*v(d5n0) - 1))
let q6 = vecmax(db(2*v(d6n3) - 1))
let q7 = vecmax(db(2*v(d7n1) - 1))
let q8 = vecmax(db(2*v(d8n2) - 1))
let dpdt_rl_db = (q1 + q2 + abs(q1 - q2))/2
let dpdt_rl_db = (dpdt_rl_db + q3 + abs(dpdt_rl_db - q3))/2
let dpdt_rl_db = (dpdt_rl_db + q4 + abs(dpdt_rl_db - q4))/2
let dpdt_rl_db = (dpdt_rl_db + q5 + abs(dpdt_rl_db - q5))/2
let dpdt_rl_db = (dpdt_rl_db + q6 + abs(dpdt_rl_db - q6))/2
let dpdt_rl_db = (dpdt_rl_db + q7 + abs(dpdt_rl_db - q7))/2
let dpdt_rl_db = (dpdt_rl_db + q8 + abs(dpdt_rl_db - q8))/2
let g1 = 2*v(d1n2)
let g3 = 2*v(d3n3)
let g5 = 2*v(d5n3)
let g7 = 2*v(d7n2)
let l1 = -db(g1)[n]
let l3 = -db(g3)[n]
let l5 = -db(g5)[n]
let l7 = -db(g7)[n]
let dpdt_il18_db = (l1 + l3 + abs(l1 - l3))/2
let dpdt_il18_db = (dpdt_il18_db + l5 + abs(dpdt_il18_db - l5))/2
let dpdt_il18_db = (dpdt_il18_db + l7 + abs(dpdt_il18_db - l7))/2
let p1 = cph(g1)
let p3 = cph(g3)
let p5 = cph(g5)
let p7 = cph(g7)
let t1 = -(p1[51] - p1[50])/w
let t3 = -(p3[51] - p3[50])/w
let t5 = -(p5[51] - p5[50])/w
let t7 = -(p7[51] - p7[50])/w
let tmax = (t1 + t3 + abs(t1 - t3))/2
let tmax = (tmax + t5 + abs(tmax - t5))/2
let tmax = (tmax + t7 + abs(tmax - t7))/2
let tmin = (t1 + t3 - abs(t1 - t3))/2
let tmin = (tmin + t5 - abs(tmin - t5))/2
let tmin = (tmin + t7 - abs(tmin - t7))/2
let dpdt_delay_ps = 1e12*t1
let dpdt_asym_ps = 1e12*(tmax - tmin)
* CLC unit
let clc_rl_db = vecmax(db(2*v(ua) - 1))
let pu = cph(2*v(ub))
let clc_delay_ps = -1e12*(pu[51] - pu[50])/w
* node capacitance at 4.95 GHz (point 0)
let spdt_node_ff = 1e15*imag(-i(vns)[0])/(2*pi*4.95e9)/2
let dpdt_node_ff = 1e15*imag(-i(vnd)[0])/(2*pi*4.95e9)/2
echo "spdt_rl_db = $&spdt_rl_db"
echo "spdt_il18_db = $&spdt_il18_db"
echo "spdt_delay_ps = $&spdt_delay_ps"
echo "spdt_asym_ps = $&spdt_asym_ps"
echo "spdt_node_ff = $&spdt_node_ff"
echo "dpdt_rl_db = $&dpdt_rl_db"
echo "dpdt_il18_db = $&dpdt_il18_db"
echo "dpdt_delay_ps = $&dpdt_delay_ps"
echo "dpdt_asym_ps = $&dpdt_asym_ps"
echo "dpdt_node_ff = $&dpdt_node_ff"
echo "clc_delay_ps = $&clc_delay_ps"
echo "clc_rl_db = $&clc_rl_db"
.endc
