FaithfulDelay switch device threshold (design review DR2)
* Vt of the RF switch NMOS (sg13_lv, l = 0.13 um, as in both cells) by constant current:
* Vgs where Id = 100 nA * W/L at Vds = 50 mV, source and body at 0. An off device with floated
* gate and body conducts once the peak swing passes 2 Vt, so Vt at ff_hot sets compression:
* 2 Vt peak into 50 ohm is (2 Vt)^2/100 W, +5 dBm for Vt = 0.28 V. Printed: switch_vt_v.
.param vg=0
XM d g 0 0 sg13_lv_nmos w=10u l=0.13u ng=4
Vd d 0 dc 0.05
Vg g 0 dc {vg}
.control
dc vg 0 0.9 0.001
let ith = -100n*10/0.13
meas dc switch_vt_v when i(vd)=$&ith
.endc
