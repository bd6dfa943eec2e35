* fd_decode: bench fixture (not part of the IP). The code-to-control decode of the holding
* register (rtl/fd_ctrl.sv), written once for every deck: bit i of a delay code or trim code,
* L_i = D_i, X_i = D_i ^ D_(i+1), T_i = bit i of the trim code. A deck (or a B-source) calls
*   dbit(code, i)   L_i and T_i
*   xbit(code, i)   X_i
.func dbit(c, i) {floor(c/pow(2, i)) - 2*floor(c/pow(2, i + 1))}
.func xbit(c, i) {dbit(c, i) + dbit(c, i + 1) - 2*dbit(c, i)*dbit(c, i + 1)}
