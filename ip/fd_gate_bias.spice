* fd_gate_bias: gate drive of one RF switch device: a CMOS inverter into an rppd gate
* resistor. g = NOT in, swinging 0 to vdd; no static current (leakage only).
* The resistor lets the gate follow the RF swing (the off device's gate rides at half the
* drain-source swing, which sets compression at 2 Vt peak) and isolates the driver at RF:
* 4 kohm against the ~130 ohm of the 120 um device's gate (~240 fF) at 5 GHz.
* Gate time constant (blocks_tran: control mid-swing to 63% of the gate's swing, every gate of
* both cells, both edges). The 1.0/2.0 um driver of the landed cells gave 0.92-1.05 ns on the
* directly driven series gates at ss_hot on the extracted cells and 1.50-1.62 ns behind the
* 0.3/0.6 um local inverters (review R4-1). This 3/3 um driver at ss_hot on the extracted
* cells: 0.82-0.84 ns on the directly driven series gates; behind the local inverters (3 um N,
* 6 um P since review R5-5; 3/3 um gave 1.04 ns) 0.88-0.90 ns on the SPDT's g1 and
* 0.94-0.95 ns on the DPDT's crossed gates behind xb, which crosses the cell (31 fF of
* wiring); `signoff sim signoff/faithfuldelay.toml blocks_tran --corner ss_hot`, 2026-12-23
* (docs/failures.md 28 and 34). The first 0.3/0.6 um driver gave 1.31 ns at tt and 1.70 ns at
* ss_hot on the schematic (docs/failures.md 5).
.subckt fd_gate_bias in g vdd vss
XMN drv in vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u ; two 1.5 um fingers (drain shared): about 220 ohm pull-down at tt, a twentieth of the gate path
XMP drv in vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u ; equal to the NMOS: this gate's edges at ss_hot 0.84 ns fall, 0.82 ns rise (blocks_tran; its load is the rppd and one gate)
XRG drv g vss rppd w=0.5u l=7.5u b=0                                                   ; 3.95 kohm at tt (rppd, 260 ohm/sq over 14.8 squares plus two heads)
.ends fd_gate_bias
