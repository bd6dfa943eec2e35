# Review table

Each finding of the design review of the plan (DR1-DR9), each case of the second review (R2-1
and R2-2), each finding of the review of the first landing (R3-1 to R3-5), of the review of the
drawn core, the model, the flow and the datasheet (R4-1 to R4-5) and of the review of the timed
gates, the model's switching and the redrawn DPDT (R5-1 to R5-5) and of the review of the
attenuator, the 8-bit frame and the sign-off time (R6-1 to R6-4, and its lesser texts), with the
test or run that covers it
and its state. "Bench" means a bench of
`signoff/faithfuldelay.toml`, run by `signoff run` at every corner unless it says otherwise;
figures quoted name their run. "Full run of 2026-12-23" is `make test` on this project's
commit of that date: `signoff run` of the three configurations, every bench on the extracted
switch cells (the README's results). Earlier states, on the schematic, name their own runs.

| id | finding | test or run that covers it | state |
|---|---|---|---|
| DR1 | the switching bench never moved a DPDT series device | `switching` bench: 0<->21, 10<->31, 0<->1, 0<->31, 15<->16, each change printed with its own settle time, at every corner; `model_switching` bench: the real-number model ranks all 992 code changes by the 3-degree test itself and names the worst, which the bench simulates on the transistors (an eleventh change when it is not one of the ten) and includes in row `model_switching_error` | ranked by the 3-degree test and the worst simulated (bench `model_switching`, which runs the model's worst change on the transistors as an eleventh change when it is not one of the ten; `signoff sim signoff/faithfuldelay.toml model_switching --corner C` for C = tt and ss_cold, 2026-12-23, cells with the 6 um local-inverter PMOS): at tt the worst is 10 -> 31, 2.217 ns (2.235 ns on the transistors), a change of bench `switching` and the slowest of the ten there; at ss_cold it is 15 -> 26, 2.396 ns (2.367 ns on the transistors), none of the ten, and not the slowest change simulated: 21 -> 0 takes 2.467 ns on the transistors against 2.220 ns in the model, whose part-on blocks lack their reflections (model header, known limit); open at ss_cold. ss_hot, ff_cold and ff_hot not run with this ranking |
| DR2 | compression without body effect and standing waves; stacked series devices | every RF NMOS floated in an isolbox, body to vss through 10 kohm rppd, deep n-well to vdd through 59 kohm rhigh (R3-1), gate through rppd; series devices single; `compression` at every corner; `blocks_tran` prints each switch block's P1dB into 1.3:1 VSWR; `vt` prints Vt at every corner | chain row met extracted at every corner: +6.92 dBm worst at ff_hot (full run of 2026-12-23), Vt 0.309 V there; SPDT block +10.19 dBm at ff_hot (met); DPDT block +7.86 dBm at ff_hot, open in signoff/pending with three attempts (docs/failures.md 5, 12, 25); linear off shunts would give only 8.61 dBm, so the cross series devices bound it |
| DR3 | -16 dB blocks cannot give -10 dB at the ports | `spdt_block` and `dpdt_block` print each block's worst pin return loss and node capacitance at every corner (and the analog configurations signoff/fd_spdt_sw.toml, fd_dpdt_sw.toml judge the return loss of each drawn cell alone); `sparams` S11/S22 rows | chain rows met extracted at every corner: S11 -13.62 dB, S22 -15.49 dB worst (full run of 2026-12-23); SPDT block met (-22.43 dB at ss_hot); DPDT block -15.53 dB at ss_hot, open with three attempts (docs/failures.md 14) |
| DR4 | reflections alone could spend the residual | `sparams` post prints the residual's worst code and frequency | met extracted at every corner: 1.126 ps worst at ff_hot, code 12, 15 GHz (full run of 2026-12-23) |
| DR5 | the idle 16-unit lane rings near 10 GHz | `idle_lane` bench: path through the idle 16- and 8-unit lanes against the main path, 5-18 GHz, every corner (rows <= -40 dB), each section with its floorplan wires as in fd_core; `relative_delay` at the ff corners | 16-unit lane met extracted at every corner (-40.18 dB worst, ss_hot); 8-unit lane missed extracted (-34.91 dB at ss_hot; -37.65 dB on the schematic), open in signoff/pending with three attempts (docs/failures.md 19); a 20 um shunt outside each DPDT coil meets it at every corner as an estimate (-42.89 dB at ss_hot) and needs the drawn DPDT cell changed; `signoff sim ... idle_lane --corner C` of 2026-12-23; relative delay met at the ff corners (92.89 ps at ff_cold, full run of 2026-12-23) |
| DR6 | relative-delay margin at cap bcs had no allowance | `relative_delay` at every corner and its mismatch row; stretch row `chain_delay_target` (>= 92 ps at the ff corners) | the fixed-element coil left 1.74 ps at ff_cold extracted, so the unit is 1.1% longer (docs/failures.md 17): 92.89 ps at ff_cold, 93.27 ps at ff_hot, mismatch 98.09-98.14 ps at tt (full run of 2026-12-23) |
| DR7 | the coil model was a zero resistor at the operating point | ip/fd_coil.spice is now a fixed network (L0, Rdc = 1.04 mOhm, three parallel R-L sections and 43.7 fF across, fitted by benches/coil_fit.py): Q = 10 and L within 1% from 4.9 to 18.1 GHz, the same in .op, .ac, .sp and .tran, with no `hertz` and no fd_fq; `coil` bench prints Q and L at 5, 10, 18 GHz, R at the operating point and the loss in a 10 GHz transient against .ac; planted fault tests/faults/coil_ladder_section.patch (one section's R doubled) must fail `coil_q_10g` | met: Q 9.94/9.96/10.04, L 157.6/155.0/157.6 pH, 1.04 mOhm, transient 48.92 against 48.91 uW (`signoff sim ... coil --corner tt`); the fault is caught in the full run's `faults` check; the fit's cost on delay: docs/failures.md 10 and 17 |
| DR8 | the model would compare phase delay with group delay | rf/ttd.py takes -dphi/domega by +-50 MHz central difference; tests/test_ttd.py (ideal 25 ps line); the model takes -arg(S21(f + 50 MHz)/S21(f - 50 MHz))/(2 pi 100 MHz) and the model bench takes the chain's the same way; tests/test_model.py feeds the model ideal lines (25 ps in every code; 25 + 3.125 c ps) | covered: tests pass; model_agreement met at all five corners (at most 8.6e-5 ps, ff_hot; the model bench, 2026-12-23) |
| DR9 | command benches could simulate schematic leaves while reporting extracted | no file above the leaves includes a leaf; command decks include $SIGNOFF_NETLIST first; benches/cell_source.py prints, in every command bench's log, whether each listed cell ran from its schematic or extracted | the `supply`, `wholechip` and (since the model bench was added) `model` logs (command.log) of the full runs of 2026-12-23 say "cell fd_spdt_sw ran extracted" and "cell fd_dpdt_sw ran extracted" at every corner; signoff's values.csv marks every row's netlist "configured" (the project's extraction) |
| R2-1 | no hold time from LE to the next SCLK edge: L and X can latch from different codes | the rule in rtl/fd_ctrl.sv's header and the README; flow/fd_ctrl.sdc models LE as a clock rising 10 ns after SCLK, so the holding register's hold check is the rule at its limit and its setup check is 10 ns (tighter than one period); bench `flow` at the slow and fast stdcell corners on the routed layout | met: LE-to-SCLK hold slack 10.26 ns slow, 10.08 ns fast; setup 9.04 / 9.49 ns (`bash benches/flow.sh`, 2026-12-23, its sta_slow.log and sta_fast.log) |
| R2-2 | SDO changes on the SCLK edge that the next channel samples | SDO re-timed by a flip-flop on falling SCLK (rtl/fd_ctrl.sv); `logic` bench: two-channel chain with channel 2's SCLK skewed -2..+2 ns; planted fault tests/faults/sdo_rising_edge.patch must make it fail; `gate_level` bench: the same chain cases on the flow's routed netlist with its delays (0 failures in 346; since R4-3), and the planted tests/faults/x_swap.patch must fail it | fixed; the fault is caught in the `faults` check |
| R3-1 | the bodies do not float at RF: the deep n-well went straight to vdd | each isolbox's deep n-well to vdd through its own 59 kohm rhigh (ip/fd_spdt_sw.spice, ip/fd_dpdt_sw.spice); `spdt_block`/`dpdt_block` node capacitance, `blocks_tran`, `compression`; the compression levels doubled to 8 ns once | done: schematic node capacitance 55.6 to 41.8 fF (SPDT), 87.8 to 70.7 fF (DPDT) at tt; chain P1dB at ff_hot 6.67 to 7.40 dBm on the schematic, 7.398 dBm with 8 ns levels (0.001 dB apart); docs/failures.md 12 |
| R3-2 | the switch devices use the kit's non-RF model | one-cell trial at tt, rfmode 1 against 0 (docs/failures.md 18) | decided: plain NMOS (rfmode 0), the model of the drawn nmos PCell and of its extraction; the loss rfmode 1 would add (about 3 dB over the chain) is inside the loss row's margin (15.60 dB worst extracted, limit 18) |
| R3-3 | nothing checks the bodies' operating point | `sparams` (40 bodies, every code), `spdt_block` and `dpdt_block` print the lowest and highest body voltage at the operating point; rows `chain_body_voltage`, `spdt_body_voltage`, `dpdt_body_voltage` (within 50 mV of 0 V) at every corner, on the extracted cells; tests/test_ttd.py checks the post script's reading of them | met extracted at every corner: +69 to +117 nV (full run of 2026-12-23). The chain and the block benches need no .nodeset (docs/failures.md 12). The model bench's DPDT block run alone needs one at ss_cold (docs/failures.md 20); its row `model_body_voltage` covers every deck of that bench, at most 1.2e-4 mV (full run of 2026-12-23, `--release`). The planted tests/faults/model_dpdt_no_nodeset.patch must fail that row: 886 mV at ss_cold (hand run on a patched copy), and it was caught in the faults check of that run |
| R3-4 | the reference lanes have no length | floorplan in the README; every reference lane and delay-lane feed is an fd_wire of its floorplan length (TopMetal2 over Metal1, per-um values and source in ip/fd_wire.spice) in ip/fd_core.spice; both lanes of each section carry the same wire | done: relative delay 92.89 ps at ff_cold extracted after the unit's re-centring (DR6; full run of 2026-12-23) |
| R3-5 | size reasons that are not true | ip/fd_gate_bias.spice's comments from the bench figures; a 1.0/2.0 um driver tried on the gate time constant | done on the schematic (0.87 ns tt, 1.02 ns ss_hot; hand runs of the blocks_tran deck, docs/failures.md 5); extracted 1.01 ns tt, 1.24 ns ss_hot (full run of 2026-12-23): the gate-time-constant row is open at ss_hot |
| R4-1 | the gate time constant was measured on one gate, one edge | `blocks_tran` times every gate of both cells (SPDT g0-g3, DPDT g0-g7) on both edges at every corner, prints each as gate_CELL_gN_EDGE_ns and names the slowest; row `gate_time_constant` is the slowest; benches/gate_step_dpdt.sp, a separate deck (the DPDT alone, a step on x only, 50 ohm ports), run by hand at ss_hot; drivers and local inverters 3/3 um (docs/failures.md 28) | met at every corner: 1.039 ns worst at ss_hot, DPDT g2 falling, on the 3/3 um local inverters (CI run of commit 6e86c3d, 2026-12-23); since R5-5 (6 um local-inverter PMOS) 0.953 ns at ss_hot and 0.878 ns at tt (clean-clone CI run of commit 0079788, 2026-12-23); the separate deck gave 1.014 ns at ss_hot on the 3/3 um cells (2.4% apart; hand run, 2026-12-23); on the landed cells the bench gave 1.621 ns (DPDT g3 falling, commit 3a880d9). `switching` reran with its DR1 changes (0<->21 and 10<->31 toggle every crossing): 2.467 ns worst (ss_cold, 21 -> 0), the run of commit 0079788 |
| R4-2 | the model's one prediction was unchecked; its switching one time constant | row `model_switching_error` (limit 0.5 ns): the model's settling time against the chain simulated on the transistors for the ten changes of bench `switching` and the model's worst change, bench `model_switching` (since R5-2; the gate-class fit of R4-2 was replaced by block transients, R5-3, docs/failures.md 35); row `model_gd_offgrid`: the chain in 32 codes at 259 points midway between the tables' points, the model interpolating (limit 0.02 ps); tests/test_model.py (ideal lines off the grid; the 992 changes ranked against a numpy reading of the model's equations) | see R5-2 and R5-3 for the switching figures; row `model_gd_offgrid` met at every corner in the clean-clone CI run of commit 0079788 (2026-12-23, `.ci/run`, empty HOME, every bench at five corners and 30 samples), 2.7e-4 ps worst (ss_hot). tests/faults/model_no_reflections.patch fails model_agreement (0.885 ps at ss_hot, hand run on a patched copy, 2026-12-23) and is caught in the faults check of the clean-clone CI run of commit 0079788 (2026-12-23, `.ci/run`, empty HOME, every bench at five corners and 30 samples) |
| R4-3 | the logic's gate-level run and leakage used the pre-layout netlist | flow/final.sh: the flow to its final stage, its routed netlist checked against the DEF (only filler cells absent); `gate_level` on it with the routed design's delays (SDF) at the slow and fast stdcell corners, printing `netlist: PATH`; leakage at the Liberty nearest each corner; the planted tests/faults/x_swap.patch | met: 0 failures in 346 cases on 45 cells, both delay corners (CI run of commit 6e86c3d (2026-12-23: `make test` in a clean clone, every bench at five corners and 30 samples on the redrawn cells)); Icarus runs no timing checks ("Timing checks are not supported"), so setup, hold, recovery and removal rest on bench `flow` (slack 0.831 / 0.779 ns slow, 1.390 / 0.300 ns fast, `bash benches/flow.sh`, 2026-12-23, with the new cells' loads); the fault is caught (282 failures on a patched copy; faults check of that run) |
| R4-4 | the DPDT was not the mirror image its script claimed | layout/switch_cells.py draws two mirror-image halves, each with its own bias column; layout/net_caps.py and tests/test_layout_symmetry.py (g0-g3 within 5%, a0 a1 b0 b1 within 5%, on the extraction `make layout` builds); `dpdt_block` rows; the compact ring as the fourth attempt on the node budget (docs/failures.md 31) | symmetry met: gates 11.17-11.18 fF, ports 46.3-48.0 fF (3.7%), path asymmetry 0.019 ps worst; node 103.5 fF, return loss -18.02 dB, loss at 18 GHz 1.81 dB at ss_hot (CI run of commit 6e86c3d (2026-12-23: `make test` in a clean clone, every bench at five corners and 30 samples on the redrawn cells)): still over the budgets, open in signoff/pending with four attempts; the ring (extracted studies only) reaches about 100 fF. The idle 8-unit lane's third attempt (shunts outside the coils) needs new RF pins on the cell and was not drawn: -34.85 dB at ss_hot, open |
| R4-5 | claims wider than their runs | supply at every corner (row `supply_current_corners`, stretch) and in the datasheet; wiring capacitance said to be extracted once on the typical stack (klayout-pex has no corner option; README and datasheet); the floating nets identified (each isolbox's NWell ring) and joined to their deep n-wells in layout/extract.sh; one RST_N release text in the README, the datasheet and flow/fd_ctrl.sdc | supply 0.080 uA at tt (specification row met), 2.63 uA at ff_hot (open, docs/failures.md 30; CI run of commit 6e86c3d (2026-12-23: `make test` in a clean clone, every bench at five corners and 30 samples on the redrawn cells)); 0 floating nets in both extracted cells (`make layout`, 2026-12-23); the RST_N text is the same in the three files (read side by side) |
| R5-1 | the whole-circuit bench played its tone for 561 ns and read 80 | benches/wholechip.sh: the tone ramps on over LE - 6 ... LE - 5 ns, stays on to the end of the DFT window (LE + 45 ns) and ramps off, 207 ns of tone in all; each window keeps the next frame's SCLK rise (LE + 35 ns) inside it; the four codes, the read-back of L and X, the steadiness test and the three gaps kept; the tone's phase before each LE printed (tone_before_le_k) | done: at tt the three gaps and phase_delay_error_ps are those of the earlier bench to every printed digit (-0.0006, 0.0272, 0.0567 ps), 545 s of CPU against 1,484 s; at ss_hot the gaps move by about +0.0005 ps (0.0692 against 0.0687 ps), 593 s against 1,532 s (`signoff sim signoff/faithfuldelay.toml wholechip --corner C`, both benches on the same extracted cells, 2026-12-23); row `tone_delay_agreement` met at every corner in the clean-clone CI run of commit 0079788 (2026-12-23, `.ci/run`, empty HOME, every bench at five corners and 30 samples), 0.0567 ps tt to 0.0686 ps ss_hot |
| R5-2 | the planted model faults reran ten chain transients that their rows do not read | the model's switching is bench `model_switching` (its own block runs and tables, the model's 992 changes, the chain transients, rows `model_switching_error` and `model_switching_body_voltage`); bench `model` keeps the states, the off-grid points and the body check, and the two planted model faults rerun only it (since R6-4 bench `model` holds the 32 states at trim 0 alone, and the nodeset fault reruns bench `model_blocks`) | done: bench `model` 91 s of CPU at tt (`signoff sim`, 2026-12-23); both faults caught on patched copies (model_no_reflections: model_agreement 0.885 ps at ss_hot; model_dpdt_no_nodeset: model_body_voltage 1105 mV at ff_cold; hand runs, 2026-12-23) and in the faults check of the clean-clone CI run of commit 0079788 (2026-12-23, `.ci/run`, empty HOME, every bench at five corners and 30 samples) (5 of 5 faults caught) |
| R5-3 | DR1's closure was untrue under the gate-class switching model: a floor made ties, and the named worst change lay outside the bench's ten | the model ranks the 992 changes by the bench's 3-degree test on its own S21 at 5 GHz (each moving block's measured old and new weights, each seen at RFB after the chain's delay from it, read as the bench reads it; no floor: docs/failures.md 35); bench `model_switching` simulates each corner's named worst change on the transistors and row `model_switching_error` includes it; tests/test_model.py checks the ranking, its ties and its ten slowest against an independent numpy reading of the model's equations | the floor is gone (the worst change ties with no other at tt and ss_cold, hand runs). the clean-clone CI run of commit 0079788 (2026-12-23, `.ci/run`, empty HOME, every bench at five corners and 30 samples): the model's worst change is 10 -> 31 (one of the ten) at tt, ss_hot, ff_cold and ff_hot and 15 -> 26 at ss_cold, simulated there as an eleventh change; row `model_switching_error` 0.105, 0.148, 0.247, 0.109 and 0.210 ns (tt, ss_hot, ss_cold, ff_cold, ff_hot), met. At ss_cold the model's worst change (15 -> 26) is not the slowest change simulated on the transistors (21 -> 0, 2.467 ns against 2.220 ns in the model; a part-on block's reflections are not in the mix): the error stays within the row's 0.5 ns and the slowest change within the specification's 10 ns, but the ranking there does not find the transistors' slowest change (open, docs/failures.md 35) |
| R5-4 | the attenuator's budgets allowed a trimmed residual over 1.5 ps | rf/atten_study.py cascades the chain's 32 Touchstone files with a block, here a synthetic one at the budgets (-22 dB at p in every code, -22 dB at q in code 0 and -18 dB in the trim codes) whose reflections turn over 16 start phases and three electrical lengths, and prints the worst residual untrimmed and trimmed; rows `atten_return_loss_p` (-22 dB, every code), `atten_return_loss_q0`, `atten_return_loss_q` (-18 dB) on the extracted block (bench `atten_ac` since R6-3, and at 30 mismatch samples); rows `trimmed_residual` and `delay_residual` on the chain with the extracted block (benches `trim`, `sparams`) | met: the study at the budgets, landed chain files at ss_hot (sparams bench, 2026-12-24): worst trimmed residual 1.254 ps, the same as untrimmed (the review's case, -18 dB at p in the trim codes, gives 1.613 ps); on the extracted block (clean-clone CI run of commit 13dd230): return loss at p -22.35 dB, at q -22.08 dB in every code (ss_hot, the worst corner); trimmed residual 0.821 ps at ss_hot, 0.855 ps at ff_hot (limit 1.5) |
| R5-5 | the local inverters' "equal edges" was untrue: the PMOS edge was the slow one | the local inverters' PMOS 6 um (NMOS 3 um) in both cells, schematic and layout (docs/failures.md 34); `blocks_tran` times every gate on both edges; the size comments give its figures | done: slowest gate 0.953 ns at ss_hot (was 1.039 ns), DPDT g2 falling; the xb stage 0.103 ns PMOS edge, 0.106 ns NMOS edge (`signoff sim signoff/faithfuldelay.toml blocks_tran --corner ss_hot`, 2026-12-23, and a hand run in its folder); row `gate_time_constant` met at every corner in the clean-clone CI run of commit 0079788 (2026-12-23, `.ci/run`, empty HOME, every bench at five corners and 30 samples): 0.878 ns tt, 0.953 ns ss_hot (DPDT g2 falling); supply at ff_hot 2.99 uA (2.63 before; stretch row open) |
| T-1 | a -15 dB attenuator breaks the locked S22 row at trim 0 | the cascade study before sizing (rf/atten_study.py, synthetic block at -22 dB, reflections over phase: worst S22 -14.5 dB at ss_hot and -13.9 dB at ff_hot, against the chain's -15.6 and -16.7 dB alone); block rows `atten_return_loss_p` and `atten_return_loss_q0` (-22 dB) on the extracted block; the locked `output_match` row measured with the block in the path at trim 0 | met (clean-clone CI run of commit 13dd230): block return loss at p -22.35 dB and at q in code 0 -22.08 dB at ss_hot, the worst corner; chain S22 with the block at trim 0 -14.62 dB at ss_hot (-15.58 dB before the block), S11 -12.60 dB (limit -10) |
| T-2 | the block's echo across the 16-unit lane adds to the residual and moves code 31's delay | the study prints residual and relative delay with the block (synthetic at the budgets: residual 1.254 ps at ss_hot against 0.759 alone, relative delay 104.27 against 103.88 ps; with the schematic block's own files, 0.913 ps and 104.17 ps); the locked `delay_residual` and `relative_delay` rows with the extracted block in the path | met (clean-clone CI run of commit 13dd230): residual with the block 0.909 ps at ss_hot (0.759 before), 0.819 ps at ff_hot (0.807); relative delay 104.10 ps at ss_hot (103.88), 93.32 ps at ff_hot (93.17) |
| T-3 | 1.0 dB of reference loss at 18 GHz is out of reach with three series devices | fd_atten_sw has two series devices in the reference path (the bridged T's bypasses; the 0.5 dB bit is a switched shunt); row `atten_loss_18g` (1.5 dB) on the extracted block; the locked `insertion_loss` row with the block | met (clean-clone CI run of commit 13dd230): block loss at 18 GHz 1.474 dB at ss_hot (1.317 at tt); chain loss 16.70 dB at ss_hot (limit 18; 15.22 before the block) |
| T-4 | the block budgets did not protect the 0.8 dB trimmed row: a drooping step adds to the states' slope | rows `atten_step_accuracy` (5%), `atten_step_rise_min` (0 dB) and `atten_step_rise_max` (+0.3 dB) on the extracted block at every corner (bench `atten_ac`; since R6-3 the rise at every band point against 5 GHz, and each row at 30 mismatch samples); row `trimmed_amplitude_error` (0.8 dB) and `tt_table_amplitude_error` (1.0 dB, the tt table at every corner) from bench `trim` | partly met (clean-clone CI run of commit 13dd230): every step rises 0.004 to 0.024 dB from 5 to 18 GHz at every corner, but taken at every band point (R6-3) the codes with the 2 dB bit dip by up to 0.00243 dB near 10 GHz, open in signoff/pending (docs/failures.md 42); trimmed amplitude error 0.586 dB at tt, 0.680 at ss_hot (limit 0.8), with the tt table 0.744 at ss_hot (limit 1.0); step accuracy missed, 7.98% at ff_hot (budget 5%), open in signoff/pending (docs/failures.md 39) |
| T-5 | one isolbox a section shared a p-well between bypass and shunts, whose junctions forward-bias at 125 C | one isolbox a device in fd_atten_sw, schematic and layout (layout/lvs.sh matches); rows `atten_p1db` (+10 dBm, codes 0, 4 and 7 since R6-3, every corner; bench `atten_block`) and `atten_body_voltage` (bench `atten_ac`, every corner and 30 mismatch samples) | met (clean-clone CI run of commit 13dd230): block P1dB at least 16 dBm (the last level of the staircase) at every corner in codes 0 and 7; body voltage 0 mV (every corner) |
| T, lesser | one logic case per trim bit, so that a planted trim-bit swap is caught; a row that applies the tt table at every corner | tb/fd_ctrl_tb.sv: one case per trim bit (T = 001, 010, 100) against the datasheet's bit order, all eight trim codes, random {T, D} words, reset to trim 0, a trim for each channel of the daisy chain; the planted tests/faults/trim_bit_swap.patch (t[0] and t[1] swapped) aimed at row `logic_failures`; row `tt_table_amplitude_error` (bench `trim`, benches/trim_table_tt.txt, row `tt_table_current` at tt) | done: the logic bench runs 613 cases with 0 failures; the planted trim-bit swap fails it (the faults check of the clean-clone CI run of commit 13dd230); tt_table_current 0 at tt |
| R6-1 | the calibrated mode's switching was never simulated, and the model gave no settling time after a trim change | bench `switching` loads the DR1 changes at trim 0 and with each code at its tt-table trim, the change between the modes and a trim-only change (15/3 to 15/4), and its log names each (settle_A_TA_B_TB_ns, code/trim); row `switching_time` reads the worst of all of them, row `model_switching_error` compares the model on every one; the model takes the attenuator's paths and its control feedthrough from a block transient through its 56 trim changes (benches/model_blocks.sh, model_tables.py) and ranks the 992 changes of each mode (tb/fd_ttd_rnm_tb.sv +trims); tests/test_model.py: the calibrated mode and trim-only changes on ideal blocks; docs/failures.md 43 | partly met (clean-clone CI runs of commits 3bd2fcc and e069941, 2026-12-24, the same figures, every corner): the worst change of either mode 2.515 ns at ff_hot (row `switching_time`, limit 10), the calibrated mode's worst 2.241 ns at tt (10/4 to 31/0, against 2.242 ns at trim 0), the trim-only change 1.381 to 1.386 ns at four corners; the model within 0.25 ns on every change at every corner but the trim-only change at ss_cold, 1.3753 ns, where the chain's feedthrough stays under 3 degrees (0 ns): row `model_switching_error` open in signoff/pending (docs/failures.md 46) |
| R6-4 | three chain transients a corner, and faults on a five-corner bench | one bench `switching` (benches/switching.sh): one transient a corner with fd_ctrl in d_cosim, 15 ns of tone a change, an .ac in the same bench; rows `switching_time`, `tone_delay_agreement` (the lock reads `switching.phase_delay_error_ps`), `model_switching_error` and `model_switching_body_voltage`; transient settings from the study in its header; docs/failures.md 43. Each planted model fault reruns the shortest bench that reads its row: bench `model` holds the 32 states at trim 0 alone, one sweep a code with its bodies read at that sweep's own operating point (model_no_reflections, row `model_agreement`); bench `model_blocks`, the model's block decks alone, reads their bodies (model_dpdt_no_nodeset, new row `model_block_body_voltage`); the eight trimmed states moved to bench `model_trim` (row `model_trim_body_voltage`); docs/failures.md 44 | partly met (clean-clone CI run of commit 3bd2fcc, 2026-12-24, and the same figures in that of e069941): at tt and ss_cold the ten DR1 changes within 0.001 ns of the former switching bench (ss_cold 2.447, 2.479, 2.085, 2.032, 2.054, 2.411, 2.377, 1.942, 1.996, 2.001, 2.003 ns against 2.447, 2.48, 2.085, 2.032, 2.054, 2.411, 2.377, 1.942, 1.996, 2.001, 2.003) and the gaps within 0.0003 ps of the former whole-circuit bench (ss_cold -0.0025, 0.0327, 0.0701 against -0.0022, 0.0328, 0.0699 ps; tt -0.0004, 0.0329, 0.0616 against -0.0006, 0.0328, 0.0612), the former benches run on commit eb12a04 the same day; the half-step study in benches/switching.sh's header (no settling time moved by more than 0.001 ns, the gaps by at most 0.050 ps); bench `switching` 8,311 s of run time over the five corners (8,930 s in the run of commit e069941) against 9,033 s for the three it replaces; faults 6 of 6 caught in 538 s (533 s) against 792 s, over the 300 s aimed at (docs/failures.md 44); the runs took 47 min 14 s with 270 CPU-minutes and 50 min 27 s with 283, over 200 (`ci_time`, open) |
| R6-2 | the trimmed states' operating points were unchecked: bench `trim` ran 3 x 32 states with no body read | benches/trim.sh reads the 45 switch bodies (chainbodies, benches/core_levels.sh) at the operating point of each of its 96 states, the .sp's own (.options keepopinfo); benches/trim_post.py prints trim_body_dev_mv with the pass, code and trim where it is largest and fails when a pass's read is missing; row `trim_body_voltage` (at most 50 mV, every corner) | met: 7.05e-05 mV at tt (pass 0, code 27, trim 0) and 6.93e-05 mV at ff_cold (pass 0, code 21, trim 0), every other figure of the bench unchanged, the Touchstone files the same to the digit (`signoff sim signoff/faithfuldelay.toml trim --corner tt --samples 0 --out build/trim_tt`, and `--corner ff_cold`, 2026-12-24) |
| R6, lesser | texts that the design no longer matches | the datasheet's trim diagram (coils 100/220/110 pH, as ip/fd_atten.spice); the three drawn cells (two switch cells and the attenuator cell) where "two cells", "six switch cells" or "both cells" stood, in the README and the datasheet, with the attenuator cell in the README's layout table, area and floorplan (25 matching coils); benches/supply.sh's header (nine delay controls both ways, trim 0 only); rf/atten_study.py's docstring (the files it cascades must be of the chain without the block); fd_core's SPDT throw comment; reset gives code 0 and trim 0 in every reset text; the tLX load range over the twelve control pins (0.29 to 0.36 pF, flow/fd_ctrl.sdc); the calibration rule's round() (half to even) stated in the datasheet and rf/trim.py; the history in ip/ comments moved to docs/failures.md (5, 28, 34, 40) with a label and a pointer beside each device | done: `bash layout/lvs.sh fd_spdt_sw fd_dpdt_sw fd_atten_sw` matches all three after the ip/ comment edits; `python3 -m pytest -q tests` (2026-12-24) |
| R6-3 | the attenuator's budgets held by hairs, no sample was run, P1dB was taken in codes 0 and 7 only, and the step's rise compared 5 and 18 GHz only | bench `atten_ac` (benches/atten_ac.sp, 2.2 CPU-seconds at tt): the 8 codes' operating points, bodies and S-parameters, rows `atten_return_loss_p`, `atten_return_loss_q0`, `atten_return_loss_q`, `atten_loss_18g`, `atten_step_accuracy`, `atten_step_rise_min`, `atten_step_rise_max`, `atten_delay_spread` and `atten_body_voltage` at every corner, and each again at 30 mismatch samples at tt (rows `..._mismatch`); the rise is each step at every band point (5.1-18.0 GHz) against 5 GHz, lowest and highest over codes 1-7 and the points; bench `atten_block` (transient): P1dB in codes 0, 4 and 7, the lowest as `atten_p1db`, each code's figure and its gain drop at 16 dBm printed, and `atten_gate_time_constant` | `signoff sim signoff/faithfuldelay.toml atten_ac --corner C --samples 0` for the five corners and `--corner tt --samples 30`, `... atten_block --corner C` for tt and ss_hot (2026-12-24): at ss_hot return loss at p -22.354 dB, at q -22.082 dB, loss at 18 GHz 1.474 dB (met, as before); over 30 samples at tt every return-loss, loss, spread and body row met (worst -24.645 dB at p, -24.199 dB at q, 1.324 dB, 0.258 ps); step error 6.92% in the worst sample (5 of 30 over 5%) and the rise's lowest negative at every corner (-0.00243 dB at ss_cold) and in every sample (-0.00286 dB): open in signoff/pending (docs/failures.md 42); P1dB at least 16 dBm in codes 0, 4 and 7 at tt and ss_hot (the staircase's last level; gain drop there 0.77, 0.37 and -0.02 dB at tt, 0.74, 0.31 and -0.08 dB at ss_hot: code 0, not code 4, compresses most) |
