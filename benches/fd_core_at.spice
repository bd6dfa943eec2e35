* fd_core_at: bench fixture (not part of the IP). One fd_core with its nine controls held by
* sources at the levels the holding register gives for CODE: L = D, X_i = D_i ^ D_(i+1).
* Used by the command benches that need a core in a fixed state (supply, wholechip .ac).
* Needs the global parameter vdd (from $SIGNOFF_HEADER) and fd_core's definition.
.subckt fd_core_at rfa rfb vdd vss code=0 trim=0
.param d0={floor(code/1)-2*floor(code/2)}  d1={floor(code/2)-2*floor(code/4)}
.param d2={floor(code/4)-2*floor(code/8)}  d3={floor(code/8)-2*floor(code/16)}
.param d4={floor(code/16)-2*floor(code/32)}
VL0 l0 0 {vdd*d0}
VL1 l1 0 {vdd*d1}
VL2 l2 0 {vdd*d2}
VL3 l3 0 {vdd*d3}
VL4 l4 0 {vdd*d4}
VX0 x0 0 {vdd*(d0+d1-2*d0*d1)}
VX1 x1 0 {vdd*(d1+d2-2*d1*d2)}
VX2 x2 0 {vdd*(d2+d3-2*d2*d3)}
VX3 x3 0 {vdd*(d3+d4-2*d3*d4)}
VT0 t0 0 {vdd*(floor(trim/1)-2*floor(trim/2))}
VT1 t1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
VT2 t2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
X1 rfa rfb l0 l1 l2 l3 l4 x0 x1 x2 x3 t0 t1 t2 vdd vss fd_core
.ends fd_core_at
