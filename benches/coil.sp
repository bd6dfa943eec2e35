FaithfulDelay coil model: Q and L in .ac, resistance at the operating point, loss in .tran (DR7)
* fd_coil (ip/fd_coil.spice) is a fixed RL ladder with a capacitor across it, fitted by
* benches/coil_fit.py: Q = 10 and L = l from 4.9 to 18.1 GHz, the same elements in every
* analysis. The 156.25 pH unit coil is checked. Printed:
*   coil_q_5g, coil_q_10g, coil_q_18g           Q = Im Z/Re Z in .ac
*   coil_l_5g_ph, coil_l_10g_ph, coil_l_18g_ph  L = Im Z/w in .ac, pH
*   coil_r_op_mohm   resistance at the operating point (Rdc), from 1 mA DC; taken after the
*                    .ac with no reset, so an element that followed hertz would show here
*   coil_p_tran_uw, coil_p_ac_uw   power taken by the coil from a 10 mA (peak) 10 GHz sine
*                    current: mean of v*i over the last 10 cycles of a 10 ns transient
*                    (1 ps grid; the slowest section's time constant is 0.8 ns), and
*                    |I|^2 Re Z/2 with Re Z at 10 GHz from the .ac
.include ../ip/fd_coil.spice
X1 p1 0 fd_coil l=156.25p
V1 p1 0 dc 0 ac 1
X2 q 0 fd_coil l=156.25p
I2 0 q dc 1m
X3 t 0 fd_coil l=156.25p
I3 0 t dc 0 sin(0 10m 10e9)
.control
ac lin 14 5e9 18e9
let z = -v(p1)/i(v1)
let q = imag(z)/real(z)
let lph = 1e12*imag(z)/(2*pi*frequency)
* 5, 10 and 18 GHz are points 0, 5 and 13
let coil_q_5g = q[0]
let coil_q_10g = q[5]
let coil_q_18g = q[13]
let coil_l_5g_ph = lph[0]
let coil_l_10g_ph = lph[5]
let coil_l_18g_ph = lph[13]
let coil_p_ac_uw = 1e6*0.5*(10m)^2*real(z[5])
echo "coil_q_5g = $&coil_q_5g"
echo "coil_q_10g = $&coil_q_10g"
echo "coil_q_18g = $&coil_q_18g"
echo "coil_l_5g_ph = $&coil_l_5g_ph"
echo "coil_l_10g_ph = $&coil_l_10g_ph"
echo "coil_l_18g_ph = $&coil_l_18g_ph"
echo "coil_p_ac_uw = $&coil_p_ac_uw"
op
let coil_r_op_mohm = 1e3*v(q)/1m
echo "coil_r_op_mohm = $&coil_r_op_mohm"
tran 1p 10n 9n 1p
linearize v(t)
* 1001 points, 9 to 10 ns: the first 1000 span 10 whole cycles
let pt = v(t)*10m*sin(2*pi*10e9*time)
let coil_p_tran_uw = 1e6*mean(pt[0,999])
echo "coil_p_tran_uw = $&coil_p_tran_uw"
.endc
