* fd_gate_bias: gate drive of one RF switch device: a CMOS inverter into an rppd gate
* resistor. g = NOT in, swinging 0 to vdd; no static current (leakage only).
* The resistor lets the gate follow the RF swing (the off device's gate rides at half the
* drain-source swing, which sets compression at 2 Vt peak) and isolates the driver at RF:
* 4 kohm against the ~130 ohm of the 120 um device's gate (~240 fF) at 5 GHz.
* Gate time constant (blocks_tran: control mid-swing to 63% of the gate's swing, every gate of
* the cells, both edges): at most 0.95 ns at ss_hot on the extracted cells (budget 1.2 ns);
* the earlier drivers in docs/failures.md 5, 28 and 34.
.subckt fd_gate_bias in g vdd vss
XMN drv in vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u ; two 1.5 um fingers (drain shared): about 220 ohm pull-down at tt, a twentieth of the gate path
XMP drv in vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u ; equal to the NMOS: this gate's edges at ss_hot 0.84 ns fall, 0.82 ns rise (blocks_tran; its load is the rppd and one gate)
XRG drv g vss rppd w=0.5u l=7.5u b=0                                                   ; 3.95 kohm at tt (rppd, 260 ohm/sq over 14.8 squares plus two heads)
.ends fd_gate_bias
