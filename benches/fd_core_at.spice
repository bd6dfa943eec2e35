* fd_core_at: bench fixture (not part of the IP). One fd_core with its nine controls held by
* sources at the levels the holding register gives for CODE: L = D, X_i = D_i ^ D_(i+1).
* Used by the command benches that need a core in a fixed state (supply, trim, model,
* model_trim, switching .ac).
* Needs the global parameter vdd (from $SIGNOFF_HEADER), fd_core's definition and the decode
* (benches/fd_decode.spice, included here).
.include fd_decode.spice
.subckt fd_core_at rfa rfb vdd vss code=0 trim=0
VL0 l0 0 {vdd*dbit(code, 0)}
VL1 l1 0 {vdd*dbit(code, 1)}
VL2 l2 0 {vdd*dbit(code, 2)}
VL3 l3 0 {vdd*dbit(code, 3)}
VL4 l4 0 {vdd*dbit(code, 4)}
VX0 x0 0 {vdd*xbit(code, 0)}
VX1 x1 0 {vdd*xbit(code, 1)}
VX2 x2 0 {vdd*xbit(code, 2)}
VX3 x3 0 {vdd*xbit(code, 3)}
VT0 t0 0 {vdd*dbit(trim, 0)}
VT1 t1 0 {vdd*dbit(trim, 1)}
VT2 t2 0 {vdd*dbit(trim, 2)}
X1 rfa rfb l0 l1 l2 l3 l4 x0 x1 x2 x3 t0 t1 t2 vdd vss fd_core
.ends fd_core_at
