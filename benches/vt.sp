FaithfulDelay switch device threshold (design review DR2)
* Vt of the RF switch NMOS (sg13_lv, l = 0.13 um, as in both cells) by constant current:
* Vgs where Id = 100 nA * W/L at Vds = 50 mV, source and body at 0. An off device with floated
* gate and body conducts once the peak swing passes 2 Vt, so Vt at ff_hot sets compression:
* 2 Vt peak into 50 ohm is (2 Vt)^2/100 W, +5 dBm for Vt = 0.28 V. Printed: switch_vt_v.
* Also the on-resistance of the cells' two device sizes, gate at {vdd}, Vds = 10 mV, source and
* body at 0 (as in the cells at DC): series_ron_ohm (120 um) and shunt_ron_ohm (40 um). A series
* R alone between 50 ohm planes reflects R/(100 + R): the floor of a block's return loss.
.param vg=0
XM d g 0 0 sg13_lv_nmos w=10u l=0.13u ng=4
Vd d 0 dc 0.05
Vg g 0 dc {vg}
XMS ds gon 0 0 sg13_lv_nmos w=120u l=0.13u ng=48 as=23.55p ad=22.8p ps=143.84u pd=138.24u ; series device of both cells
XMH dh gon 0 0 sg13_lv_nmos w=40u l=0.13u ng=16 as=8.35p ad=7.6p ps=51.68u pd=46.08u ; shunt device of both cells
Vds ds 0 dc 0.01
Vdh dh 0 dc 0.01
Vgon gon 0 dc {vdd}
.control
dc vg 0 0.9 0.001
let ith = -100n*10/0.13
meas dc switch_vt_v when i(vd)=$&ith
let series_ron_ohm = -0.01/i(vds)[0]
let shunt_ron_ohm = -0.01/i(vdh)[0]
echo "series_ron_ohm = $&series_ron_ohm"
echo "shunt_ron_ohm = $&shunt_ron_ohm"
.endc
