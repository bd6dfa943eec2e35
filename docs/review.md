# Review table

Each finding of the design review of the plan (DR1-DR9), and each case of the second review
(issue 4, R2-1 and R2-2), with the test or run that covers it and its state. "Bench" means a
bench of `signoff/faithfuldelay.toml`, run by `signoff run` at every corner unless it says
otherwise; figures quoted name their run. The state is that of the schematic (no layout yet).

| id | finding | test or run that covers it | state |
|---|---|---|---|
| DR1 | the switching bench never moved a DPDT series device | `switching` bench: 0<->21, 10<->31, 0<->1, 0<->31, 15<->16, each change printed with its own settle time, at every corner | covered by the bench; the 992-change ranking is the model's (third step, pending) |
| DR2 | compression without body effect and standing waves; stacked series devices | every RF NMOS floated in an isolbox, body to vss through 10 kohm rppd, gate through rppd (ip/fd_spdt_sw.spice, ip/fd_dpdt_sw.spice); series devices single; `compression` at every corner; `blocks_tran` prints each switch block's P1dB into 1.3:1 VSWR; `vt` prints Vt at every corner (0.309 V at ff_hot, `signoff sim ... vt --corner ff_hot`) | chain row met at the corners run (6.67 dBm at ff_hot, `signoff sim ... compression --corner ff_hot`); block P1dB rows (>= +10 dBm) open where missed, see signoff/pending |
| DR3 | -16 dB blocks cannot give -10 dB at the ports | `blocks` prints each block's worst pin return loss and node capacitance at every corner; `sparams` S11/S22 rows | chain rows met at tt, ss_hot, ff_hot, ff_cold (worst -12.7 dB at ss_hot, full run of 2026-12-22); block rows at -22 dB open: Ron alone gives -22.4 dB at ss_hot and the node capacitance the rest, see docs/failures.md 4 |
| DR4 | reflections alone could spend the residual | `sparams` post prints the residual's worst code and frequency | met at the corners run (worst 1.06 ps at ss_hot, code 8, 5 GHz, full run of 2026-12-22) |
| DR5 | the idle 16-unit lane rings near 10 GHz | `idle_lane` bench: path through the idle 16- and 8-unit lanes against the main path, 5-18 GHz, every corner (rows <= -40 dB); `relative_delay` at the ff corners | met at every corner: worst -50.2 dB (16-unit lane) and -41.9 dB (8-unit lane) at ss_hot (full run of 2026-12-22) |
| DR6 | relative-delay margin at cap bcs had no allowance | `relative_delay` at every corner and its mismatch row; stretch row `chain_delay_target` (>= 92 ps at the ff corners) | 92.46 ps at ff_cold, 92.67 at ff_hot (`signoff sim ... sparams --corner ff_hot,ss_hot,ff_cold`): margin above 2 ps, unit not lengthened |
| DR7 | the coil model was a zero resistor at the operating point | ip/fd_coil.spice: R = rdc + 2 pi (hertz + fd_fq) L/Q, rdc = 1 mOhm; every .ac/.sp deck sets fd_fq = 0, every .tran deck the tone; `coil` bench prints Q at 5, 10, 18 GHz, R at the operating point and R in a transient | met at tt: Q 9.98/9.99/9.99, 1 mOhm, 0.983 ohm (`signoff sim ... coil --corner tt`); found on the way: .op after .ac keeps hertz (docs/failures.md 6) |
| DR8 | the model would compare phase delay with group delay | rf/ttd.py takes -dphi/domega by +-50 MHz central difference; tests/test_ttd.py (ideal 25 ps line) | extraction covered; the model bench and its ideal-line test are the third step (pending) |
| DR9 | command benches could simulate schematic leaves while reporting extracted | no file above the leaves includes a leaf; command decks include $SIGNOFF_NETLIST first; benches/cell_source.py prints, in every command bench's log, whether each listed cell ran from its schematic or extracted | printed in the `supply` and `wholechip` logs (command.log): both cells ran from their schematics (full run of 2026-12-22); wholechip met, 0.049 ps worst at ss_hot |
| R2-1 | no hold time from LE to the next SCLK edge: L and X can latch from different codes | the rule "no SCLK rising edge for at least 10 ns after LE rises" in rtl/fd_ctrl.sv's header and the README's port notes | rule written; the flow's SCLK-to-LE setup and hold constraint is not built (fd_ctrl flow, third step): open in signoff/pending |
| R2-2 | SDO changes on the SCLK edge that the next channel samples | SDO re-timed by a flip-flop on falling SCLK (rtl/fd_ctrl.sv); `logic` bench: two-channel chain with channel 2's SCLK skewed -2..+2 ns; planted fault tests/faults/sdo_rising_edge.patch must make it fail | fixed; the fault is caught in the `faults` check |
