FaithfulDelay CLC delay unit alone between 50 ohm planes
* One fd_clc unit driven by a 1 V EMF through 50 ohm into 50 ohm; .ac 4.95-18.05 GHz, 100 MHz
* apart. Printed:
*   clc_rl_db     worst return loss (the unit is symmetric: one port)
*   clc_delay_ps  group delay at 10 GHz: -d(phase S21)/d(omega), 9.95 and 10.05 GHz
.include ../ip/fd_coil.spice
.include ../ip/fd_clc.spice
Vdd vdd 0 {vdd}
V1 s 0 dc 0 ac 1
R1 s ua 50
XU ua ub fd_clc
RU ub 0 50
RDD vdd 0 1meg                                 ; the unit has no supply: the corner's vdd ends here
.control
ac lin 132 4.95e9 18.05e9
let clc_rl_db = vecmax(db(2*v(ua) - 1))
let pu = cph(2*v(ub))
let clc_delay_ps = -1e12*(pu[51] - pu[50])/(2*pi*1e8)
echo "clc_rl_db = $&clc_rl_db"
echo "clc_delay_ps = $&clc_delay_ps"
.endc
