* fd_gate_bias: gate drive of one RF switch device: a CMOS inverter into an rppd gate
* resistor. g = NOT in, swinging 0 to vdd; no static current (leakage only).
* The resistor lets the gate follow the RF swing (the off device's gate rides at half the
* drain-source swing, which sets compression at 2 Vt peak) and isolates the driver at RF:
* 4 kohm against the ~130 ohm of the 120 um device's gate (~240 fF) at 5 GHz.
* Gate time constant (blocks_tran, control mid-swing to 63% of the gate swing), this 1.0/2.0 um
* driver: 0.87 ns at tt, 1.02 ns at ss_hot, 0.82 ns at ff_hot on the schematic; 1.01 ns at tt and
* 1.24 ns at ss_hot on the extracted cells (full run of 2026-12-23). The first 0.3/0.6 um driver
* (about 2.2 kohm pull-down at tt, a third of the gate path) gave 1.31 ns at tt and 1.70 ns at
* ss_hot. The wider driver also raised the blocks' P1dB (docs/failures.md 5).
.subckt fd_gate_bias in g vdd vss
XMN drv in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; about 650 ohm pull-down at tt (655 ohm um), a seventh of the gate path
XMP drv in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; twice the NMOS width for equal edges
XRG drv g vss rppd w=0.5u l=7.5u b=0                                                   ; 3.95 kohm at tt (rppd, 260 ohm/sq over 14.8 squares plus two heads)
.ends fd_gate_bias
