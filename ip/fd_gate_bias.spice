* fd_gate_bias: gate drive of one RF switch device: a CMOS inverter into an rppd gate
* resistor. g = NOT in, swinging 0 to vdd; no static current (leakage only).
* The resistor lets the gate follow the RF swing (the off device's gate rides at half the
* drain-source swing, which sets compression at 2 Vt peak) and isolates the driver at RF:
* 4 kohm against the ~130 ohm of the 120 um device's gate (~240 fF) at 5 GHz. The gate time
* constant was 1.63 ns with 6.8 kohm (blocks_tran at tt): 4 kohm gives ~0.96 ns, under the
* 1.2 ns budget at res wcs (+10%).
.subckt fd_gate_bias in g vdd vss
XMN drv in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 0.3u: ~1 kohm pull-down, far below the 6.8 kohm gate resistor; minimal leakage
XMP drv in vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the NMOS width for equal edges
XRG drv g vss rppd w=0.5u l=7.5u b=0                                                      ; 260 ohm/sq * 7.5/0.506 + 2 heads of ~70 ohm = ~4.0 kohm
.ends fd_gate_bias
