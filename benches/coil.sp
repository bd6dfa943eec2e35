FaithfulDelay coil model: Q in .ac, resistance in .op and .tran (design review DR7)
* fd_coil: R = rdc + 2*pi*(hertz + fd_fq)*l/q. In .ac (fd_fq = 0) Q must be 10 at every
* frequency; in .op and .tran (hertz = 0) R must stay finite (rdc), and with fd_fq set to a
* tone it must carry that tone's loss. Printed: coil_q_5g, coil_q_10g, coil_q_18g;
* coil_r_op_mohm (fd_fq = 0, DC); coil_r_tran_ohm (fd_fq = 10 GHz, in a transient) and
* coil_r_tran_expected_ohm = 2*pi*10 GHz*156.25 pH/10 + 1 mOhm.
.include ../ip/fd_coil.spice
.param fd_fq=0
X1 p1 0 fd_coil l=156.25p
V1 p1 0 dc 0 ac 1
X2 q 0 fd_coil l=156.25p
I2 0 q dc 1m
.control
ac lin 14 5e9 18e9
let z = -v(p1)/i(v1)
let q = imag(z)/real(z)
* 5, 10 and 18 GHz are points 0, 5 and 13
let coil_q_5g = q[0]
let coil_q_10g = q[5]
let coil_q_18g = q[13]
echo "coil_q_5g = $&coil_q_5g"
echo "coil_q_10g = $&coil_q_10g"
echo "coil_q_18g = $&coil_q_18g"
* reset first: without it the operating point after .ac keeps hertz at the last frequency
reset
op
let coil_r_op_mohm = 1e3*v(q)/1m
echo "coil_r_op_mohm = $&coil_r_op_mohm"
alterparam fd_fq=10e9
reset
tran 10p 1n
let coil_r_tran_ohm = v(q)[length(v(q)) - 1]/1m
let coil_r_tran_expected_ohm = 2*pi*10e9*156.25e-12/10 + 1e-3
echo "coil_r_tran_ohm = $&coil_r_tran_ohm"
echo "coil_r_tran_expected_ohm = $&coil_r_tran_expected_ohm"
.endc
