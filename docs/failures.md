# Design failures

Each entry: what failed, its cause, its fix, and the run that showed it. Runs are
`signoff sim signoff/faithfuldelay.toml BENCH --corner C --samples 0` unless said otherwise.

## 1. isolbox bodies settled at -7.9 V (false operating point)
- **Seen:** the first SPDT cell lost 2.5 dB at 100 MHz; the operating point put each floated
  body at -7.9 V with a diode of the kit's isolbox model in breakdown (hand run of the cell).
- **Cause:** Newton from zero finds a false solution of the isolbox diode model (p-well to deep
  n-well edge diode with breakdown at 9.7 V) when the body is tied to vss through 10 kohm.
- **Fix:** a `.nodeset` of every body at 0 V inside each switch cell. The true solution (body at
  +70 nV) then comes at once. An extracted netlist will need the same nodeset (layout step).
- **Later (entry 12):** with each deep n-well floated through 59 kohm (R3-1) the operating point
  is right at every corner without any nodeset, and the nodesets are gone; the body-voltage
  rows (R3-3) watch for the false solution.

## 2. The S-parameter bench took 69 s a code
- **Seen:** `sparams` with 263 points spent 69 s a code (37 minutes a corner), with gmin
  stepping at every frequency.
- **Cause:** the coil's loss follows `hertz`, so ngspice re-solves the operating point at every
  .ac/.sp frequency (CKTvarHertz), and each of those failed plain Newton (finding 1) before
  gmin stepping. KLU was faster but gave S-parameters 0.5 off the sparse solver's: not used.
- **Fix:** `.option noopiter gminsteps=0 srcsteps=1` (one source step, same S-parameters to
  1e-7), and 132 points 100 MHz apart, group delay at the midpoints by +-50 MHz central
  difference (the architecture's definition kept). 4 min 48 s a corner at tt.

## 3. The first DPDT block was matched to -14 dB only
- **Seen:** `blocks` at tt: dpdt_rl_db = -14.1 with 150 pH coils; `sparams` at tt gave
  gd_residual_ps = 2.76 (limit 1.5) at 18 GHz, code 12, and S11 -12.4 dB.
- **Cause:** a DPDT node carries two 120 um series devices and a shunt, about 88 fF, where the
  SPDT's carries 56 fF; the SPDT's coil value was copied.
- **Fix:** DPDT coils swept 150-400 pH at tt, ss_hot and ff_hot; 280 pH is flattest
  (-22.5 dB tt, -20.0 dB ss_hot). Then `sparams` at tt: residual 0.52 ps, S11 -14.9 dB.
  Port capacitors (20-50 fF) with 300-420 pH gained under 1 dB: not used.

## 4. Series on-resistance and node capacitance exceed the block return-loss budget
- **Seen:** no coil value brings a block under -21 dB at ss_hot (the sweep of entry 3); full run
  of 2026-12-22: SPDT -21.06 dB, DPDT -20.04 dB at ss_hot (budget -22 dB).
- **Cause:** a series R alone between 50 ohm planes reflects R/(100 + R). The 120 um series
  device measures 8.2 ohm at ss_hot (`signoff sim ... vt --corner ss_hot`: series_ron_ohm =
  8.228), which alone gives -22.4 dB: 0.4 dB inside the budget, so the node capacitance that
  the coils do not fully absorb (59 fF SPDT, 93 fF DPDT at ss_hot, same full run) takes the
  block past it. Wider devices lower Ron but add node capacitance (budget 75 fF).
- **Fix:** none yet; the block return-loss and node-capacitance rows stay open in
  `signoff/pending` with their figures. The chain's S11/S22 rows (-10 dB) are met at every
  corner run so far.
- **Later (entries 12 and 14):** the floated deep n-well met both budgets on the schematic; the
  drawn DPDT misses them again (wiring), the SPDT meets its return loss extracted.

## 5. Gate time constant over budget
- **Seen:** `blocks_tran` at tt: gate_tau_ns = 1.63 with a 6.8 kohm gate resistor, 1.31 ns with
  4 kohm (budget 1.2 ns at res wcs); 1.70 ns at ss_hot with 4 kohm, on the schematic, with the
  first 0.3/0.6 um driver.
- **Cause:** the 120 um series device's gate is about 300 fF in inversion, not the 105 fF first
  estimated from the off-state capacitance.
- **Fix (partial):** 4 kohm; a lower value costs compression (SPDT 11.9 to 11.4 dBm, DPDT 10.8
  to 10.1 dBm at tt when going from 6.8 to 4 kohm). The row stays open; the switching bench,
  not the gate time constant, decides the specification's row.
- **Third attempt (R3-5):** the driver's 0.3 um NMOS was about 2.2 kohm at tt, a third of the
  gate path. A 1.0/2.0 um driver: 0.87 ns at tt, 1.02 ns at ss_hot, 0.82 ns at ff_hot on the
  schematic (hand runs of the blocks_tran deck with the cells edited, 2026-12-22), and it
  raised the blocks' P1dB (SPDT 10.4 to 12.2 dBm, DPDT 9.5 to 10.7 dBm at ss_hot; DPDT 8.22 to
  8.41 dBm at ff_hot); idle current 5.8 and 11.6 nA a cell at tt (budget 20 nA). 2.0/4.0 um
  gained 0.03 dB and doubled the leakage at ff_hot: not used.

## 6. Operating point after .ac kept the last frequency
- **Seen:** `coil` at tt: coil_r_op_mohm = 1768 (expected 1) for an .op after an .ac.
- **Cause:** ngspice keeps `hertz` at the last .ac frequency for a later .op in the same run
  unless the circuit is reset.
- **Fix:** `reset` before the .op in the coil bench; every deck that runs .ac/.sp and then
  another analysis resets first (sparams resets for every code).

## 7. CI stopped with an error on the coil and Vt rows
- **Seen:** the project's CI of the previous submission: "the deck of bench coil never uses
  {vdd}, which this row or its corners set", for the five coil rows and switch_vt; with the
  whole-circuit bench missing, the run ended SIGNOFF FAIL.
- **Cause:** the corners set vdd, and the coil bench (an ideal coil between sources) has no
  supply; the Vt bench then had none either.
- **Fix:** each coil row's reason says that no supply enters its bench; the Vt bench now also
  prints the switch devices' on-resistance with the gate at {vdd}. The wholechip bench was
  added.

## 8. The wholechip script wrote a stray file named 0
- **Seen:** a file `0` holding "-0.0000" in the project's root after a wholechip run.
- **Cause:** in `awk '... printf "%.4f\n", g > w ? g : w'` the `>` inside printf's argument
  list is awk's output redirection, so the largest gap went to a file, not to the output.
- **Fix:** the expression in parentheses; `signoff sim ... wholechip --corner tt` then printed
  phase_delay_error_ps = 0.0442.

## 9. CI over the 45-minute target
- **Seen:** `.ci/run` on a clean clone of 2026-12-22: 46 min 55 s (360 core-minutes on 8
  cores); the full run while other jobs ran: 50 minutes.
- **Cause:** the wholechip transient (561 ns with a 5 GHz tone through every transistor) takes
  about 17 minutes a corner, beside 30 mismatch samples of the 32-code S-parameter bench.
- **Fix:** none yet (listed first so that it starts first); open as `ci_time` in
  signoff/pending.
- **Later:** the coil without `hertz` took the S-parameter bench from 4 min 48 s to about a
  minute a corner, but the wholechip transient on the extracted cells is about 25 minutes a
  corner (full run of 2026-12-23); the clean-clone `.ci/run` of 2026-12-23 on commit e3d6e44
  took 45 min 25 s, and on commit 8a4d351 41 min 48 s (green, 8 cores), inside the target: the
  row is closed.

## 10. No RL ladder held the coil's Q and inductance within 1%
- **Seen:** the fixed-element coil model (DR7), L0 + Rdc + three parallel R-L sections fitted to
  Q = 10 and Im Z/w = l over 4.9-18.1 GHz, reached 2.57% on both at best
  (`python3 benches/coil_fit.py`, "best without C"); the requirement is 1%.
- **Cause:** in an RL one-port, Im Z/w falls with frequency wherever Re Z rises: each
  section's inductance drops out as its loss comes in. A loss that grows as w over a 3.7:1
  band at Q = 10 costs more than 2% of L.
- **Fix:** C1 = 43.7 fF across the 156.25 pH coil (resonance 61 GHz, as a coil's own winding
  capacitance): 0.90% on both. d(Im Z)/dw, which sets group delay, is not held (-2.7% to +11%,
  same script): at tt the CLC unit's delay went from 3.139 to 3.104 ps (`signoff sim
  signoff/faithfuldelay.toml blocks --corner tt --samples 0`, each model) and the relative
  delay from 97.38 to 96.30 ps (`... sparams --corner tt --samples 0`).

## 11. The blocks operating point failed with one source step
- **Seen:** `blocks` at tt on the work tree of 2026-12-22, with the switch cells under edit:
  "source stepping failed", then "Transient op failed, timestep too small", and no figure;
  the same with the former coil model.
- **Cause:** `.option noopiter gminsteps=0 srcsteps=1` skips plain Newton and leaves a single
  source step as the only way to the operating point. It was set because the coils re-solved
  the operating point at each frequency (entry 2), which the fixed-element coil no longer does.
- **Fix:** the option is gone from sparams, blocks, idle_lane and wholechip's .ac deck, and
  ngspice takes its default path. With the committed cells plain Newton converges at once
  (the bodies' .nodeset, entry 1), the figures are those with the option to the last printed
  digit (blocks, idle_lane, codes 0 and 31 of sparams, wholechip's .ac phases, at tt), and
  `sparams` takes 13 to 15 s a corner at tt in place of 4 min 48 s. With the cells under
  edit, gmin stepping converges in each code (sparams: 69 s at tt).

## 12. The bodies did not float at RF (review R3-1)
- **Seen:** the review of the first landing: each isolbox's deep n-well went straight to vdd,
  so its p-well junction (about 175 fF for 33 x 7 um) held the body near RF ground; the
  bodies' junctions loaded the RF nodes.
- **Cause:** a floating body needs both of the isolbox's junctions floating: the p-well's to
  the deep n-well, and the deep n-well's to the substrate.
- **Fix:** each deep n-well to vdd through its own rhigh (w 0.5 um, l 18 um, 59 kohm). On the
  schematic at tt (`signoff sim signoff/faithfuldelay.toml spdt_block --corner tt --schematic`
  and `dpdt_block`): node capacitance 55.6 to 41.8 fF (SPDT) and 87.8 to 70.7 fF (DPDT), under
  the 75 fF budget; coils re-tuned to 105/190 pH gave -22.1 dB return loss for both blocks at
  ss_hot (budget -22, met; hand sweep of the blocks deck, 2026-12-22). Input P1dB of the chain
  at ff_hot 6.67 to 7.40 dBm (`compression --corner ff_hot` on the schematic; with every
  power level doubled to 8 ns: 7.398 dBm, 0.001 dB apart, so the levels are long against the
  bodies' time constant). Found on the way: the operating point is right at every corner
  without any .nodeset (an .op of both cells at tt, ss_cold, ff_hot, ff_cold: bodies at
  +69 to +109 nV), where the former cells without their nodesets fell to -8.0 V; the nodesets
  are gone.

## 13. The first drawn cells doubled the node capacitance
- **Seen:** first extraction (kpex, 2.5D): return loss -12.8 dB (SPDT) and -7.0 dB (DPDT) at tt
  against -25.5 and -25.2 dB on the schematic; node capacitance 81 and 157 fF; DPDT loss at
  18 GHz 2.99 dB (`spdt_block`, `dpdt_block` at tt on that extraction).
- **Cause:** each series device's source and drain strips ran on Metal1, Metal2 and Metal3
  side by side at 0.25 um over the whole diffusion: 34 fF from one side of a 120 um device to
  the other (kpex; Magic finds 69 fF across the same strips).
- **Fix:** over the diffusion only the PCell's 0.16 um Metal1 columns; sources leave upwards on
  Metal2 beyond the diffusion, drains drop to Metal2 at its lower end (layout/switch_cells.py).
  The side-to-side wiring fell to 8 to 9 fF.

## 14. The extracted DPDT stays above its block budgets
- **Seen:** with entry 13 and the fingers joined (entry 15), the DPDT node is 107 fF at tt (71 fF
  on the schematic) and no coil matches it to -22 dB up to 18 GHz: 230-420 pH swept on the
  extracted cell, best -15.9 dB at tt and -15.5 dB at ss_hot with 340 pH, loss 1.65 dB at
  18 GHz at tt (hand sweep of the dpdt_block deck on the extraction, 2026-12-23). The SPDT
  (57 fF) matches: 150 pH, -25.5 dB tt, -22.4 dB ss_hot, -25.0 dB ff_hot.
- **Cause:** kpex puts 36 fF of wiring on each DPDT port: 11 fF to the substrate (tied to vss;
  where it lies over an isolated p-well the figure is pessimistic, not checked), 8 fF to each far port
  (the series devices' strips), 3 to 4 fF to each gate (drain strips over the gate bar) and
  the rest to bodies and deep n-wells. With 107 fF a side the L-C-R-C-L section's own
  cut-off leaves -15 dB at 18 GHz whatever the coil.
- **Attempts on the block budgets (return loss -22 dB, node capacitance 75 fF, loss 1.5 dB):**
  (1) first layout: 157 fF, -7.0 dB; (2) Metal1-only strips and joined fingers: 109 fF,
  -14.6 dB with 290 pH; (3) RF bands moved from Metal3-TopMetal1 to Metal5-TopMetal1 (Metal5
  is 7.5 um over the substrate, Metal3 3.9 um): 107 fF, -15.5 dB at ss_hot with 340 pH. The
  rows stay open in signoff/pending with these figures; the chain's S11, S22 and loss rows are
  met extracted (signoff run of 2026-12-23, README).

## 15. kpex wrote each finger as a device of its own
- **Seen:** 48 one-finger devices of 2.5 um, in place of one 48-finger device of 120 um, in the
  extracted netlist; an .ac of both forms at tt: 99.6 fF at the drain against 76.2 fF (hand
  deck, 2026-12-23), 31% more.
- **Cause:** the kit's model gives a device of ng fingers its outer fringe and overlap once
  (cfrw/ng); a one-finger device gets them whole, 48 times over.
- **Fix:** layout/extract.sh joins the fingers of each MOS device (same model, gate, bulk,
  length and pair of diffusion nets) into one device with ng fingers and the summed areas and
  perimeters, as the kit's LVS deck compares them. DPDT node 124 to 109 fF, SPDT 65.5 to
  57.8 fF at tt.

## 16. Neither LVS could read the isolbox
- **Seen:** the kit's KLayout LVS deck as installed: "netlists do not match" on both cells, only
  on the deep n-well nets (and the rhigh and vss on them); signoff 1.6c's LVS: "XI0 uses
  isolbox, which is neither a defined subcircuit nor a device of the kit".
- **Cause:** the deck connects no metal to an isolbox's I terminal, so the deep n-well always
  extracts as an unnamed floating net; signoff's LVS device table has no isolbox.
- **Fix:** layout/lvs.sh runs the kit's deck on a copy under build/ with
  layout/kit_lvs_isolbox_tie.patch (the isolbox's contacted ring ties its deep n-well, as the
  fix proposed to the kit's deck upstream does): both cells match (`make layout`), and a
  planted swap of two nets in a copy of the SPDT schematic does not. signoff's lvs rows stay
  open as `tool:` rows; its pex check matches the same netlists to the schematic.

## 17. The fixed-element coil took 1% off every delay
- **Seen:** with the coil of entry 10 the CLC unit gave 3.104 ps at tt and the extracted chain
  kept 91.74 ps of relative delay at ff_cold (`sparams --corner ff_cold`), 1.74 ps of margin,
  under the 2 ps that DR6 asks at cap bcs.
- **Cause:** entry 10: the fit holds Im Z/w, not its slope, which sets group delay.
- **Fix:** the unit lengthened 1.1% (158 pH, 4.54 um cap_cmim squares: Z stays 50 ohm), as
  DR6 allows: 3.143 ps at tt (`clc_unit --corner tt`), 92.89 ps at ff_cold
  (`sparams --corner ff_cold`).

## 18. The RF model of the switch devices (review R3-2): trial and choice
- **Seen:** a one-cell trial at tt, the cells as then (coils 150/280 pH), every RF NMOS with
  rfmode = 1 against rfmode = 0: SPDT block return loss -17.9 against -24.4 dB, loss at 18 GHz
  1.31 against 0.81 dB; DPDT -17.6 against -22.7 dB, 1.83 against 1.10 dB; node capacitance
  43.9 against 55.6 fF (hand runs of the blocks deck with the cells edited, 2026-12-22).
- **Choice:** plain NMOS (nmos PCell, rfmode = 0). The kit's rfmode = 1 parameters (gate
  resistance rgo and rshg, well and junction resistances, NQS) describe its rfnmos layout, with
  its own guard ring and gate contacts; the cells draw the nmos PCell in an isolbox, which the
  extraction (kpex through the kit's deck) writes as sg13_lv_nmos with no rfmode, that is 0, so
  the simulated model is the one of the drawn device and schematic and extraction agree. The plain model lacks the p-well's spreading resistance;
  what rfmode = 1 adds at 18 GHz (about 0.5 dB a block, 3 dB over the chain's six) is inside
  the loss row's margin (15.5 dB worst extracted, limit 18 dB, README).

## 19. The idle 8-unit lane leaks above -40 dB on the extracted cells
- **Seen:** `idle_lane` on the extracted cells (full run of 2026-12-23): idle8_db = -38.7 dB
  at tt, -34.4 dB at ss_hot; met only at ff_cold (-40.7 dB); limit -40 dB (DR5). -41.9 dB
  worst on the schematic (full run of 2026-12-22). With the floorplan's wires added to the
  bench's sections, as fd_core has them (review of this change): -39.2 dB tt, -34.9 dB ss_hot,
  -37.7 dB ss_cold, -37.5 dB ff_hot, -41.2 dB ff_cold; the 16-unit lane -40.2 dB at ss_hot, met
  (`signoff sim signoff/faithfuldelay.toml idle_lane --corner C`, 2026-12-23).
  On the schematic with the wires: -37.65 dB at ss_hot, -41.96 dB at tt (`signoff sim
  signoff/faithfuldelay.toml idle_lane --corner ss_hot --schematic`, 2026-12-23).
- **Cause:** in code 0 each end of the idle lane is a DPDT node held by its on 40 um shunt
  (13.5 ohm at ss_hot) and tied to an active node by an off 120 um cross device: 80 fF in the
  extracted cell at ss_hot, 8.6 fF of it the drain strips. The lane hangs on those nodes through
  the block's 340 pH coils, so from the lane its ends are 15 + j27 ohm at 13.5 GHz, not ground
  (|Gamma| 0.63 at 120 degrees): its round trip (27.1 ps) turns 360 degrees at 12.6 GHz with a
  loop gain of 0.39, where grounded ends would put it at 18.5 GHz. At ss_hot, 13.3 GHz, the lane
  loading DPDT2's idle node alone gives -43.6 dB, DPDT3's -43.9 dB, the way through the lane
  -45.4 dB; the three add nearly in phase to -34.9 dB. The coil value does not move it (240-420
  pH: -34.7 to -35.0 dB).
- **Attempts** (hand runs of copies of the idle_lane, dpdt_block, sparams, compression and
  blocks_tran decks on the extracted cells at the signoff corners, 2026-12-23; "estimate" where
  the extracted DPDT cell was edited, scaled from its drawn shunt):
  (1) section-3 wires: the turn 80 to 600 um, the reference lane 120 to 640 um: -37.15 dB ss_hot,
  -41.51 dB tt; chain at ss_hot: loss 15.79 dB, S11 -13.89 dB, S22 -16.14 dB, residual 1.036 ps.
  (2) wider shunts inside the coils (estimate): 60 um -39.96 dB ss_hot, -44.65 dB tt; 80 um
  -43.91 dB, -48.93 dB; DPDT node 117/126 fF, return loss -12.85/-10.95 dB at ss_hot (300-460 pH
  no better than -10.9 dB at 80 um), chain residual 1.71/2.93 ps at ss_hot (limit 1.5). The whole
  shunt moved outside the coil grounds the lane's ends but leaves the coupled node behind the
  coil: -26.15 dB ss_hot.
  (3) split shunt (estimate): the drawn 40 um shunt stays at the cell's port and a 20 um shunt
  (8 fingers, same gate drive, own isolbox, body tie and deep n-well resistor) grounds each block
  port outside its coil: -51.34 dB tt, -42.89 dB ss_hot, -47.63 dB ss_cold, -49.33 dB ff_hot,
  -56.72 dB ff_cold; 16-unit lane -44.36 dB worst; on the schematic with the same devices -44.80
  dB ss_hot, -52.86 dB tt; 10 and 15 um outer shunts -39.33 and -41.19 dB at ss_hot. Costs: DPDT
  at ss_hot return loss -15.31 dB (-15.53), loss 1.94 dB (1.91), node 110.8 fF (108.7); chain at
  ss_hot S11 -14.50 dB (-13.62), S22 -16.62 dB (-16.04), loss 15.56 dB (15.60), residual 1.129 ps
  (1.018); ff_hot residual 1.188 ps (1.126), S22 -15.10 dB (-15.49); relative delay 92.86 ps at
  ff_cold (92.89); DPDT P1dB 7.63 dBm (7.86) and chain P1dB 6.885 dBm (6.920) at ff_hot; DPDT idle
  current 12.98 nA at tt (11.58). The section-3 step at 10 GHz is 26.36 ps at ss_hot against 8 x
  3.300 ps of units (26.99 ps before: the idle lane had pulled code 0).
- **Fix:** none applied. (3) meets the row at every corner with every chain row met, as an
  estimate; it needs four more shunt devices and four more RF pins on the drawn DPDT cell
  (layout/switch_cells.py, extraction, LVS) and a change of that cell's pins in the
  architecture's block table, beyond the session that tried it. The row stays open in
  signoff/pending at -34.91 dB. The trial schematic lines are not committed (scratch).

## 20. The DPDT block alone found a false operating point at ss_cold (model bench)
- **Seen:** the first model bench run at ss_cold (`signoff sim signoff/faithfuldelay.toml model
  --corner ss_cold`, 2026-12-23): gd_error_ps = 3.85 at code 30 (0.67 at code 0, 1.12 at code 16),
  where tt and ss_hot agreed to 5e-5 ps. An .op of the model's DPDT deck by hand: in the states
  with lb = 1 the deep n-wells sat at +8.1 V and the bodies at -0.88 V; with lb = 0, at vdd and
  +69 nV. The whole chain at the same corner was right (bodies +69 nV, as the sparams bench
  finds).
- **Cause:** with each deep n-well floated through its 59 kohm rhigh (R3-1), Newton from its
  default start can settle on the isolbox diodes' false solution (R3-3); which circuits do
  depends on their surroundings: the DPDT block alone between four port sources did, at -40 C.
- **Fix:** the model bench's block decks give Newton a start (.nodeset: deep n-wells at vdd,
  bodies at 0 V), and every deck of that bench, the chain's too, writes the largest |body
  voltage| at each operating point; the row model_body_voltage (at most 50 mV) judges it, and
  the planted tests/faults/model_dpdt_no_nodeset.patch must fail it. After the fix:
  gd_error_ps = 5e-5 ps and body_dev_mv = 6.9e-5 mV at ss_cold (the same command).

## 21. The flow's first floorplan stopped at the power grid
- **Seen:** flow/run.sh with CORE_UTILIZATION = 30 made a 50.88 um core, and pdngen stopped:
  "[ERROR PDN-0185] Insufficient width (50.88 um) to add straps on layer TopMetal1 in grid
  "grid" with total strap width 40.0 um and offset 13.6 um."
- **Cause:** the platform's grid needs a core over 53.6 um wide; fd_ctrl's cells take under
  1,000 um2.
- **Fix:** DIE_AREA 110 x 110 um and CORE_AREA 75 x 75 um in flow/config.mk.

## 22. The flow's DRC deck fails a bare logic block on density
- **Seen:** `make drc` (sg13g2_minimal) on fd_ctrl's final GDS: 15 items, every one a global
  density or 800 x 800 um coverage rule (M1-M5 j/k, M1Fil-M5Fil h/k, TM1/TM2 c/d, AFil, GFil).
- **Cause:** those rules judge a chip after its fill; the flow adds no Activ or GatPoly fill.
- **Fix:** benches/flow.sh splits by rule description: drc_violations (every other rule, row
  = 0) and density_violations (printed, for the integrator). With HOLD_SLACK_MARGIN 0.1 the
  shift register kept only 0.099 ns of hold slack at the fast corner in the one-corner timing;
  0.2 gives 0.325 ns worst (`bash benches/flow.sh`, 2026-12-23).

## 23. The switching waveform's first wrdata wrote rows past its vectors
- **Seen:** wrdata of vectors sliced from a transient plot (1,000 points) wrote 4,559 rows, the
  rows after the 1,000th holding zeros and 1e-320 values; with wr_singlescale set it refused
  ("Vectors ... have different lengths"). A test deck in scratch, ngspice 45, 2026-12-23.
- **Cause:** wrdata walks the plot's scale (time, 1.56 M points in benches/switching.sp), not
  the vector.
- **Fix:** benches/switching.sp copies the worst change's vectors into a new plot (setplot new),
  whose first vector becomes its scale, and writes switching_worst.txt from there.

## 24. signoff sim without --out empties the full run's tree
- **Seen:** `signoff sim --help`: "--out OUT folder for logs and reports, emptied first
  (default build/signoff/NAME)"; a one-bench run without it removes the full run's figures.
- **Cause:** a one-bench run shares the full run's default folder.
- **Fix:** every hand run gives --out (the README says so under Set-up and use).

## 25. The DPDT block compresses at +7.86 dBm at ff_hot
- **Seen:** `blocks_tran` at ff_hot on the extracted cells: dpdt_p1db_dbm = 7.86 (budget +10),
  SPDT 10.19 dBm (full run of 2026-12-23).
- **Cause:** an off device whose gate floats through its rppd conducts once the swing passes
  2 Vt (0.309 V at ff_hot). Each active DPDT node carries two such devices, the off shunt and the
  off cross series device to the grounded idle port; each active SPDT node carries one. With the
  two off shunts replaced by their small-signal capacitance (15.9 fF, linear) the block reaches
  8.61 dBm: the cross series devices, which stay single, set the rest.
- **Attempts:** (1) floated deep n-well (entry 12); (2) 1.0/2.0 um driver, 8.22 to 8.41 dBm on the
  schematic (entry 5); (3) stacked shunts (estimate on the extracted cell: each shunt two 80 um
  devices in series, each with its own 4 kohm gate resistor from the same driver, isolbox, body
  tie and deep n-well resistor, the shunt's wiring doubled): 8.58 dBm at ff_hot, 11.05 dBm at tt
  (10.44); DPDT return loss -13.79 dB at ss_hot (-15.53; 300-380 pH no better), loss 2.08 dB, node
  114.5 fF; chain residual 1.527 ps (limit 1.5) and loss 16.32 dB at ss_hot; DPDT idle current
  19.76 nA at tt (budget 20) (hand runs of copies of the blocks_tran, dpdt_block and sparams decks,
  2026-12-23).
- **Fix:** none: a shunt change gains at most 0.75 dB. The row stays open in signoff/pending; the
  chain's row is met (6.92 dBm at ff_hot, limit +5).

## 26. The flow stopped when make test ran the sign-off runs side by side
- **Seen:** the clean-clone `.ci/run` of 2026-12-23 (commit 6653227, make test running pytest and
  the three signoff runs under `make -k -j3`): bench `flow` exited 1, its flow.log opening with
  "No rule to make target .../results/ihp-sg13g2/fd_ctrl/base/2_1_floorplan.sdc" and ending
  "Target 'finish' not remade because of errors"; every ctrl_ row without a figure.
- **Cause:** the outer make's MAKEFLAGS (-k -j3) reached the flow's make through signoff and
  benches/flow.sh; the flow's Makefile, run in parallel, asked for a file before the step that
  writes it. Reproduced by hand: the former flow/run.sh with MAKEFLAGS="-k -j3" stops the same way.
- **Fix:** flow/run.sh unsets MAKEFLAGS, MFLAGS, MAKELEVEL and MAKEOVERRIDES before it calls the
  flow: with MAKEFLAGS="-k -j3" set, `bash benches/flow.sh` gives the figures of the full run
  (setup 0.7237 / hold 0.8451 ns slow, 1.3451 / 0.3248 ns fast, 45 cells).

## 27. Sixteen runs at once pushed switching and wholechip past their time-outs
- **Seen:** the same CI run, `signoff run signoff/faithfuldelay.toml -j 16`: switching "ngspice
  had not finished after 20 minutes" and wholechip "had not finished after 30 minutes" at all
  five corners; 37 min 35 s in all.
- **Cause:** signoff starts runs in the order of the rows, and the locked rows put wholechip
  (about 25 CPU-minutes a corner) ninth: with 8 at once its fast corners wait for the switching
  runs and end last (the full run: 48 min 39 s with the faults). 16 at once shared 8 cores
  between 16 ngspice runs, and the time-outs are wall-clock.
- **Fix (first):** 10 at once, so the five wholechip runs start within about three minutes,
  and time-outs of 30 min (switching) and 45 min (wholechip) for runs that share the cores (the
  time-outs guard against a hung run; no figure's limit moves). The clean-clone `.ci/run` of
  commit 63ffaa5 was green (all three signoff runs SIGNOFF OPEN, pytest 32 passed) but took
  52 min 13 s with 348 CPU-minutes: each wholechip run took over 32 CPU-minutes against about
  25 alone, ten ngspice runs sharing eight cores' caches.
- **Third try:** one run a core again (SIGNOFF_JOBS = 8), the longer time-outs kept, the tests
  and the drawn cells' runs side by side with the main run: the clean-clone `.ci/run` of commit
  7c07114 was green (all three SIGNOFF OPEN, pytest 32 passed) in 63 min 52 s with 363
  CPU-minutes; the fast corners' wholechip runs started 22 min in (after the switching runs)
  and took 35 CPU-minutes each, and the faults check took 438 s after them.
- **Fix:** 10 at once (SIGNOFF_JOBS = 10, the Makefile of 63ffaa5, 52 min 13 s). CI stays over
  the 45-minute target of that time: the main run holds about 300 to 360 CPU-minutes on 8 cores (a
  floor near 40 min before the faults), 125 to 175 of them the five whole-circuit transients,
  which signoff starts ninth. Open as ci_time in signoff/pending.

## 28. The gate time constant was one gate on one edge (review R4-1)
- **Seen:** blocks_tran timed the SPDT's g1 on its rising edge only: 1.24 ns at ss_hot. Timing
  every gate of both cells on both edges (the bench since commit 3a880d9) gave 1.621 ns at
  ss_hot on the landed cells, the DPDT's g3 falling; g2 and g3, the crossed gates, took 1.50 to
  1.62 ns and the SPDT's g1 1.35 ns, all behind the 0.3/0.6 um local inverters, while the
  directly driven series gates took 0.92-1.05 ns behind their 1.0/2.0 um drivers (`signoff sim
  signoff/faithfuldelay.toml blocks_tran --corner ss_hot`, 2026-12-23).
- **Cause:** the row measured one gate, and the gates behind a local inverter are the slow
  ones: the 0.3/0.6 um local inverters drove two 1/2 um driver inputs and 20 to 38 fF of
  wiring across the cell, so the driver saw a slow edge.
- **Fix:** the bench prints all 24 gate edges and names the slowest. Hand runs of the gate deck
  on the landed extraction with the devices resized, ss_hot: local inverters 1/2 um alone,
  1.26 ns; drivers and local inverters 2/3 um, 1.045 ns; 3/3 um, 1.005 ns with equal edges on
  the directly driven gates. Drivers and local inverters are now 3/3 um, two 1.5 um fingers
  each (ip/fd_gate_bias.spice). On the redrawn cells: 1.039 ns at ss_hot, the DPDT's g2
  falling (blocks_tran, as above); the separate deck benches/gate_step_dpdt.sp (the DPDT alone,
  a step on x only) gives 1.014 ns, 2.4% from the bench. The row is met. The wider drivers
  also raised the DPDT block's P1dB at ss_hot from 9.5 to 10.37 dBm (same run).

## 29. The gate-level bench assumed zero delay
- **Seen:** with the routed design's delays at the slow corner (SDF from OpenROAD), every check
  1 ns after LE failed (LE to L/X is 1.02 ns), the monitors flagged every L/X move, and after
  reset SDO was still high at +1 ns (reset to SDO 1.67 ns).
- **Cause:** the bench checked at 1 ns after LE, inside the logic's own delay, and OpenSTA
  writes every reset-to-Q delay as 0 unless its preset/clear arcs are enabled.
- **Fix:** checks at tLX (2 ns, the datasheet's figure), a window for the monitors in which L
  and X may move, and `sta::set_preset_clr_arcs_enabled 1` before `write_sdf`
  (benches/gate_level.sh). Icarus applies the cell and wire delays but runs no timing check
  ("Timing checks are not supported"): setup, hold, recovery and removal rest on the flow's
  static timing (bench `flow`).

## 30. Supply current beyond the typical corner (review R4-5)
- **Seen:** the supply bench at every corner (row `supply_current_corners`, the specification's
  1 uA applied beyond its tt corner): 0.080 uA at tt, 0.160 ss_hot, 0.021 ss_cold, 0.296
  ff_cold and 2.63 uA at ff_hot (clean-clone CI run of commit 6e86c3d, 2026-12-23). With the
  landed cells the review found 1.47 uA from vdd at ff_hot, and the bench 1.57 uA.
- **Cause:** at 1.32 V and 125 C the switch cells' thin-oxide devices leak: an operating-point
  probe of the landed cells at code 31 (estimates) put about 0.61 uA in gate-oxide current of
  the on RF devices (the drop across the 4 kohm gate resistors), 8 nA in the deep n-wells and
  the rest in the drivers' off devices. The 3/3 um drivers and local inverters of entry 28
  carry three times the off width of the 1/2 um ones, and the figure rose to 2.63 uA; the
  blocks_tran idle current at ff_hot is 241 nA an SPDT cell and 526 nA a DPDT cell.
- **Fix:** none yet. The specification's row (tt) is met with 0.080 uA. Longer or thick-oxide
  drivers would cut it at the cost of the gate time constant, which entry 28 just closed. The
  datasheet states the figure at each corner in place of "no static current"; the stretch row
  is open in signoff/pending.

## 31. DPDT node budget, attempt 4: mirror-symmetric redraw and a compact ring (review R4-4)
- **Tried:** bias columns on both sides, each gate resistor, driver, body and deep-n-well tie in
  its own device's row, the two halves mirror images; the b straps on TopMetal2 over the ends of
  the b bands (on TopMetal1 they gave the b ports 3 fF more than the a ports). Also, as
  extracted studies without bias (not drawn as a cell): the four series devices as a ring
  a0-b0-a1-b1 with the ports at the corners and no straps.
- **Figures:** the redraw (klayout-pex; layout/net_caps.py): ports 46.3 to 48.0 fF of wiring
  (3.7% apart), gates g0-g3 11.17 to 11.18 fF; node 102.1 fF at tt and 103.5 fF at ss_hot
  (was 108.7), return loss -18.52 dB tt and -18.02 dB ss_hot with 340 pH (was -15.53), loss at
  18 GHz 1.56 dB tt and 1.81 dB ss_hot (was 1.91); path asymmetry 0.018 ps; DRC clean, LVS
  matches (`signoff sim signoff/faithfuldelay.toml dpdt_block --corner C` and `signoff run
  signoff/fd_dpdt_sw.toml`, 2026-12-23, in the redraw's working copy). Ring study: ports 44.2 to
  46.8 fF, about 100 fF a node (estimate). Coils swept 300-440 pH on the redraw: 380 pH best at
  -18.36 dB worst corner but 1.91 dB of loss at 18 GHz at ss_hot; 340 pH kept.
- **Cause:** the node is the devices' own capacitance (70.7 fF on the schematic) plus the source
  and drain strips inside them: one series device carries 19.6 to 19.9 fF a side and a shunt
  7.5 fF, so a port carries about 47 fF whatever the arrangement; the bands and straps between
  devices are now under 1 fF a port.
- **What stays:** the mirror-symmetric redraw. The node, return-loss and loss rows stay open;
  75 fF needs less strip capacitance inside each device or other device sizes, which no
  arrangement of these devices gives.
- **Floating nets:** the 8 floating nets of 2-5 fF in the landed DPDT netlist (4 in the SPDT)
  were each isolbox's NWell ring (layer 31/0, drawn by the isolbox PCell): kpex joined the
  contacted n+ ring to the deep n-well but not the NWell ring. layout/extract.sh now joins a net
  drawn on NWell alone to the net of the nBuLay under it: 0 floating nets in both cells.

## 32. The model's switching time was 3x short (review R4-2)
- **Seen:** 0.75 ns in the model against 2.22 ns on the transistors for change 0 -> 1 at tt
  (the full run that landed the model); the model's one time constant put the large changes long and the
  one-LSB changes short.
- **Cause:** one gate time constant, and S21 moving from the first instant. It missed the
  logic's delay (1.05 ns from LE in bench `switching`: adc_bridge 50 ps and d_cosim's output
  delay, the XSPICE default of 1 ns, which that deck had left unset), the drivers' dead time and
  the threshold: an old device conducts until its gate falls to V_T, and until then the part-on
  chain distorts the phase whatever the step, so one LSB takes as long as 180 degrees.
- **Fix:** the model bench fits each gate class (SPDT, DPDT straight, crossed, shunt) with a
  dead time and time constant on each edge from a block transient, takes V_T and the
  subthreshold slope from a DC run, mixes the chain's old and new block states multilinearly,
  and simulates the ten changes of bench `switching` on the chain itself (row
  `model_switching_error`, limit 0.5 ns). The on-point kappa = 1/2 (a new device counts as on at
  half its overdrive) was chosen after the ss_cold runs showed the chain settling at 0.4-0.7;
  with turn-on at bare V_T, ss_cold was 0.47 ns off. Worst 0.343 ns (ss_cold, 31 -> 0;
  `signoff sim signoff/faithfuldelay.toml model --corner C`, 2026-12-23, redrawn cells).
  bench `switching` now sets d_cosim's delay to 1 ns explicitly (the routed fd_ctrl: 1.02 ns
  slow, 0.44 ns fast). The no-nodeset fault of entry 20 falls on the redrawn cells at ff_cold
  (1106 mV), no longer at ss_cold; signoff reruns a fault at every corner, so it is still caught.

## 33. CI over the 45-minute target again
- **Seen:** the clean-clone `.ci/run` of commit 6e86c3d (empty HOME, 2026-12-23) was green, all
  three signoff runs SIGNOFF OPEN, pytest 36 passed, but took 60 min 31 s (main spec check
  2296 s, faults 1243 s).
- **Cause:** the review repairs of R4-1 to R4-5 added work: the model bench simulates ten chain transients at each
  corner (about 5 CPU-minutes a corner more), the supply bench runs at five corners, and the
  supply and gate-level benches each run the whole flow; the planted faults rerun the model
  bench at five corners twice.
- **Fix:** none then; ci_time stayed open in signoff/pending with this figure.

## 34. The local inverters' PMOS edge was the slow one (review R5-5)
- **Seen:** the 3/3 um local inverters were sized for "equal edges", but they drive their load
  (about 51 fF for the DPDT's xb: two driver inputs and 31 fF of wiring) harder on the NMOS
  edge. On the extracted cells at ss_hot the xb stage took 0.168 ns on its PMOS edge against
  0.106 ns on its NMOS edge (x mid-swing to xb mid-swing), the SPDT's selb stage 0.081 against
  0.057 ns, and the slowest gate, DPDT g2 falling at 1.039 ns (budget 1.2 ns), sat behind that
  PMOS edge (`signoff sim signoff/faithfuldelay.toml blocks_tran --corner ss_hot`, 2026-12-23,
  on commit 5b34a6d with its own `make layout`; the stage delays from a hand run in a copy of
  that run's folder that also saves the inverters' outputs).
- **Cause:** an equal-width PMOS: the kit's sg13_lv PMOS has 0.38 of the NMOS's low-field
  mobility (uo 0.0172 against 0.0456 m2/Vs); velocity saturation at 0.13 um leaves it about
  half the NMOS's drive (on-current ratio 1.97 at tt, 1.88 at ss_hot at |vgs| = |vds| = vdd,
  3 um devices, an operating point of the kit's models run by hand).
- **Fix:** the local inverters' PMOS is 6 um (two 3 um fingers), NMOS 3 um as before, in both
  cells, schematic and layout (layout/switch_cells.py draws the local inverter's PMOS taller;
  the DPDT's halves stay mirror images, cell outlines unchanged). Same runs on the new cells:
  the xb stage 0.103 ns PMOS edge and 0.106 ns NMOS edge, the selb stage 0.058 and 0.060 ns;
  slowest gate 0.953 ns at ss_hot (DPDT g2 falling; g2 and g3 0.936 ns rising) and 0.878 ns at
  tt (was 0.929 ns); SPDT g1 falling 0.899 ns at ss_hot (was 0.935), rising 0.876 ns (was
  0.872); the directly driven series gates 0.82-0.84 ns. P1dB unchanged (SPDT
  12.33 dBm, DPDT 10.37 dBm at ss_hot; 12.26 and 10.51 dBm at tt). The cost is the PMOS's
  leakage: idle current a cell at tt 6.38 nA SPDT, 12.67 nA DPDT (was 6.33, 12.36; budget 20 nA),
  at ss_hot 8.18 and 18.63 nA (was 7.08, 15.33); bench supply 0.0808 uA at tt and 2.99 uA at
  ff_hot (2.63 uA on commit 5b34a6d, same command; the stretch row supply_current_corners stays
  missed there). Blocks at ss_hot (spdt_block, dpdt_block) as before to the printed digits:
  SPDT -22.50 dB return loss, 1.126 dB at 18 GHz, 57.99 fF a node; DPDT -18.02 dB, 1.813 dB,
  103.5 fF. `make layout`: LVS of both cells matches (kit deck); `signoff run` of each cell:
  DRC clean, the open items as before (tool: LVS; the DPDT's return loss).

## 35. The model's settling time had a floor, and its worst change lay outside the bench's ten (review R5-2, R5-3)
- **Seen:** the model bench simulated the ten changes of bench `switching` on the chain at every
  corner (about 4 of its 6 CPU-minutes), and the two planted model faults, whose rows read only
  the states, reran all of it at five corners. Its ranking of the 992 changes put seven of the
  ten bench changes at ss_cold on the same 2.3251 ns, and its named worst change (0 -> 8,
  0 -> 10, 0 -> 1, 0 -> 20, 8 -> 29 by corner) lay outside the ten at four corners; on the
  transistors 21 -> 0 was the slowest at ss_cold (2.469 ns).
- **Cause:** the settling time was the later of the 3-degree time and t_on, the moment the new
  devices reached half their overdrive: a floor that stood for the turn-on that the gate-class
  mix left out. Where the floor ruled, ties were the floor's, not the 3-degree test's. Block
  transients with a quadrature tone show what the floor stood for: the old path is cut first by
  its throw's shunt, the new one rises with the slower series gates while the old series devices
  load it, and the bench's one-period DFT of a signal whose magnitude changes carries an image
  term at 2f, which sets the 3-degree time.
- **Fix:** the switching is bench `model_switching` (its own block runs, the model's 992 changes,
  the ten chain transients and the model's worst change as an eleventh when it is not one of the
  ten; row model_switching_error covers it). The model mixes each moving block's measured old
  and new weights (complex, from the block's own transient at the corner), each seen at RFB after
  the chain's delay from that block, reads S21 at 5 GHz as the bench does (image term included)
  and takes the last 3-degree crossing, with no floor. Bench `model` keeps the states, so the
  planted faults rerun about 1.8 CPU-minutes a corner. Runs (`signoff sim
  signoff/faithfuldelay.toml model_switching --corner C`, 2026-12-23, cells with the 6 um
  local-inverter PMOS): tt, error 0.105 ns (1 -> 0), worst 10 -> 31 (2.217 ns model, 2.235 ns
  transistors), one of the ten, no tie; ss_cold, error 0.247 ns (21 -> 0), worst 15 -> 26
  (2.396 ns model, 2.367 ns transistors), no tie.
- **Still open:** at ss_cold the model's worst change is not the slowest change simulated on the
  transistors: 21 -> 0 takes 2.467 ns there against 2.220 ns in the model. A block part on is
  only a mix of its two states, so what it reflects while its series devices turn on is missing
  from the chain's standing waves; where the turn-on is slow that sets the time. The error is
  within the row's 0.5 ns, and the slowest change on the transistors is 2.5 ns against the
  specification's 10 ns.
- **Cost:** the model's 992 changes take about 3.6 CPU-minutes a corner in Icarus Verilog and
  about 1 s in Verilator, whose build takes about 3.5 CPU-minutes once: `make model_build`
  (model/build.sh) builds the model with Verilator beside `make layout`, and bench
  model_switching runs that build, checked against its sources; bench `model`, which the planted
  faults patch, compiles the model in Icarus in each run. The two gave the same lines, every
  printed digit, on the tables of one tt block run (hand run, 2026-12-23). The model's `$abs`,
  an Icarus extension, became a function of its own.

## 36. CI over the 30-minute aim and 200 CPU-minutes (review R5-1, R5-2, the flow built once)
- **Seen:** the clean-clone `.ci/run` of commit 5b34a6d took 62 min 6 s on 8 cores (2,500 s of
  main rows, 1,123 s of planted faults), over 330 CPU-minutes of rows alone: on a 2-core machine
  it would not finish inside CI's 120 minutes.
- **Cause:** cost follows the time that an RF tone runs through the chain (the whole-circuit
  tone on for 561 ns, about 25 CPU-minutes a corner; the switching deck's eleven 24.5 ns windows,
  about 13); the model bench's ten chain transients, rerun by both planted model faults at five
  corners; fd_ctrl's flow run seven times (supply at five corners, gate level, flow); a fixed
  SIGNOFF_JOBS.
- **Attempts this round** (each measured by `signoff sim ... --corner C` on one core, 2026-12-23):
  (1) the whole-circuit tone gated around each LE and its window: 545 s of CPU at tt against
  1,484 s, 593 against 1,532 at ss_hot, gaps unchanged (R5-1); (2) the model's switching a bench
  of its own, so the faults rerun about 1.5 CPU-minutes a corner (R5-2); (3) fd_ctrl built once
  beside `make layout` (supply bench 49 s at tt against 128 s); (4) the model's 992 changes in a
  Verilator build made once beside `make layout` (bench model_switching 381 s at tt against 555 s
  with Icarus); (5) jobs from `nproc`. Tried and dropped: KLU in the S-parameter deck (128 s
  against 43 s at tt) and `alter` of the control sources in place of `alterparam` and `reset`
  (47 s against 43 s). The switching deck's cost is its tone windows, not the idle spans (a
  290 ns copy: 114 s with the tone, 8 s without).
- **Result:** the clean-clone `.ci/run` of commit 0079788 (empty HOME, 8 cores) was green in
  37 min 52 s with 232 CPU-minutes (user 13,739 s, system 189 s; main rows 1,676 s, planted
  faults 415 s, these run two or three at a time after the rows). By the one-core runs of each
  bench at one corner, about 65 CPU-minutes are the
  switching bench, 48 the whole-circuit bench, 32 the model_switching bench, 29 the 35
  S-parameter runs (five corners and 30 samples), about 15 the planted faults. What is left is
  transistor-level transient time that the rows read; no check is shortened and no tolerance
  changed to save time. The clean-clone `.ci/run` of commit 99101a7 (the command benches' include
  list shared, no figure changed at any corner) took 35 min 42 s and 217 CPU-minutes (main rows
  1,556 s, faults 427 s). `ci_time` stays open in signoff/pending with these figures.

## 37. The whole-circuit bench failed in a folder whose path held a capital letter
- **Seen:** run with `--out build/A_old` (and from a work tree named with capitals), the
  whole-circuit bench stopped at "load 1 did not set L to code 1" (hand runs, 2026-12-23).
- **Cause:** ngspice lowercases the netlist line of the d_cosim model, so the absolute path to
  fd_ctrl.vvp in `sim_args` named a file that does not exist; d_cosim then drove no outputs. The
  message pointed at the logic, not at the path.
- **Fix:** ngspice runs in the run folder and d_cosim loads `fd_ctrl.vvp` by its bare name, as
  benches/switching.sp does; the log check also fails on "unable to open" and "mismatched".
  benches/dcosim/build.sh still writes an absolute path (not changed; noted).

## 38. The attenuator's first cut changed its group delay by 0.93 ps over the trim codes
- **Seen:** the first schematic cut of fd_atten_sw (1 and 2 dB bridged T between p and q with
  the 0.5 dB shunt at their common node, each shunt device at the vss end of its resistor, two
  150 pH coils) gave 0.93 ps of group-delay spread over the 8 codes at tt (budget 0.3 ps), every
  attenuating bit lowering the delay (hand runs of benches/atten_block.sp, 2026-12-24).
- **Cause:** the block's delay follows its node capacitance (50 ohm x 1 fF / 2 = 0.025 ps a fF),
  and that capacitance changed with the state: an off shunt device's capacitance was seen through
  its resistor and vanished when the device turned on (the 0.5 dB shunt's node lost 10 fF), and
  a bypass that turns off loses about 4.6 fF on each side. A 2 GHz probe of the cell's node
  capacitances gave 146 fF in all at code 0 and 110 fF at code 7.
- **Fix:** the shunt devices moved to the RF side of their resistors (0.37 ps); each bridged T
  between two half-sections of a lumped line (coils 75, 170, 75 pH; the cell gets the ports pm
  and qm), so that it sees a real image impedance; a MIM capacitor across each bridged T's
  shunt resistor (2 x 2 and 3 x 3 um) that joins the node only in the attenuating state. Spread
  0.16 ps at tt on the schematic, 0.17 ps at ss_hot, 0.20 ps at ff_hot (hand runs).

## 39. The attenuator's steps leave 5% at the process corners
- **Seen:** the block's steps at 10 GHz, schematic cell, hand runs of benches/atten_block.sp at
  the five corners (2026-12-24): the 0.5 dB step 0.499 dB at tt, 0.450 at ss_hot, 0.459 at
  ss_cold, 0.548 at ff_cold, 0.538 at ff_hot; the 1 dB step 0.994, 0.902, 0.956, 1.049, 0.987;
  the 2 dB step 2.033, 1.888, 1.980, 2.114, 2.009. Worst 10.6% (ss_hot) against the 5% budget.
- **Cause:** two spreads that the topology cannot cancel. (a) The 0.5 dB bit is a switched shunt:
  its step is its conductance against 50 ohm, so it follows the rppd corner (234 and 286
  ohm/sq against 260, +-10%) to first order; a matched 0.5 dB section would need a series
  resistance in its attenuating state, so a third series device in the reference path, which
  the budget forbids (review T-3). (b) Each bridged T's step is its matched loss less the loss
  its bypass adds in code 0 (R1 || 2 Ra || Ron): the bypass's on-resistance moves by about
  +-50% over the corners (5.5 ohm at tt, 8.2 at ss_hot) and the shunt arm's with it, 0.06 to
  0.1 dB of each step. A larger bypass lowers that change little (R1 || 2 Ra bounds it: 0.69
  against 0.84 ohm of change for twice the width) and adds node capacitance, which the block's
  delay spread follows (38).
- **Attempts:** (1) the first cut above, centred at tt: 10.6% (schematic), 11.7% at ss_hot on the
  extracted cell. (2) Every resistor 0.5 um long, so that a third of each is head resistance,
  which does not follow the rppd sheet corner (its own temperature coefficient is -950 ppm/K),
  and each bit centred between its corner extremes: extracted cell, hand runs at the five corners
  (2026-12-24), 0.5 dB step 0.467 (ss_hot) to 0.540 dB (ff_hot), 1 dB step 0.931 (ss_hot) to
  1.072 dB (ff_cold), 2 dB step 1.889 to 2.107 dB: worst 7.97% (ff_hot).
- **State:** the row `atten_step_accuracy` stays open in signoff/pending with its figure. The trim
  bench calibrates at each corner, so the trimmed rows do not rest on the steps' accuracy. The
  two-bit fallback of 1 and 2 dB steps would not close the row either: its 1 dB bit alone spreads
  -6.9% to +7.2% over the corners above.

## 40. The attenuator's first drawn cell carried 2.5 times its schematic's node capacitance
- **Seen:** the first layout of fd_atten_sw, extracted at tt: p 86.6 fF against 32.9 fF on the
  schematic (pm 87.3, qm 83.4, q 68.3 fF); the block then reached -8.7 dB return loss (budget
  -22), 2.15 dB of loss at 18 GHz (budget 1.5) and 0.49 ps of delay spread (budget 0.3).
- **Cause:** the 1 dB bridge resistor R1 was rppd 2 um long and 78.7 um wide, laid along the
  node's Metal5-TopMetal1 band: 34 fF of p's 46.7 fF of wiring was that band over the resistor,
  and kpex put the resistor heads' capacitance in the wiring while the kit's model (postsim=0)
  counted it again.
- **Fix:** every resistor 0.5 um long (R1 25.95 and 13 um wide), drawn across the gap between
  its two nodes' bands with no metal over its body; the extracted rppd take the kit's postsim=1
  (no head capacitance in the model) with rzspec raised by the rqrc that postsim removes (the
  extraction carries no resistance; layout/extract.sh). Redrawn cell at tt: p 41.5, pm 43.3,
  qm 57.0, q 41.0 fF (code 0, a 2 GHz probe); coils and capacitors retuned on it: each coil from
  its nodes (a half-section's coil is 50^2 x C: 104, 251 and 102 pH), then swept (75-110 pH at p
  and q, 170-280 pH between) to 100, 220 and 110 pH (ip/fd_atten.spice); the three MIM
  capacitors swept at tt (1 to 1.6, 1.6 to 2 and 3.3 to 3.6 um squares) to 1.15, 1.8 and 3.4 um.
  Return loss at worst -22.35 dB at p and -22.08 dB at q (ss_hot), loss at 18 GHz 1.47 dB
  (ss_hot), delay spread 0.18-0.26 ps, every step rising 0.004-0.024 dB from 5 to 18 GHz (hand
  runs of benches/atten_block.sp at the five corners, 2026-12-24).

## 41. The attenuator and the 8-bit frame took the sign-off run from 36 to 57 minutes
- **Seen:** the clean-clone `.ci/run` of commit 13dd230 (2026-12-24, empty HOME, 8 cores) was
  green in 57 min 12 s with 324 CPU-minutes (user 19,206 s, system 235 s): main rows 2,226 s,
  planted faults 1,033 s, against 1,556 s and 427 s for commit 99101a7 (35 min 42 s, 217
  CPU-minutes).
- **Cause, by the run folders' first and last file times (wall seconds summed over the five
  corners, eight runs sharing the cores):** switching 4,830, wholechip 3,557, sparams 2,483 (35
  runs), model_switching 1,975, model 910, compression 893, blocks_tran 882, the new bench trim
  757 and atten_block 274, supply 270. The new benches are about 17 CPU-minutes of one-core runs
  (trim 105 s a corner at tt, atten_block about 60 s); the frames of the switching and
  whole-circuit decks are 8 bits long, so their transients are longer (2,110 and 760 ns against
  1,560 and 560), though the tone still plays only around each LE; bench `model`, which
  the two planted model faults rerun at every corner, now also runs the attenuator's block deck
  and eight trimmed chain states; and every chain deck has five more RF devices and their
  drivers. The one-core costs of the changed benches were not measured apart.
- **Again:** the clean-clone `.ci/run` of commit 6dbe027 (the same design, every corner figure the
  same but input P1dB at ss_cold, 12.0981 against 12.098 dBm; comments and docs since) took 1 h 8 min 29 s and 414 CPU-minutes (main rows 2,895 s,
  faults 926 s); its pytest alone took 496 s against 379 s, so the machine ran slower then.
- **Fix:** none yet; `ci_time` stays open in signoff/pending with these figures. Cuts not yet
  tried: the whole-circuit and switching decks' idle spans between frames; the trim bench's
  tt-table pass at tt, which repeats its trimmed pass when the table is current.

## 42. The attenuator's steps dip in mid-band, and its 0.5 dB step leaves 5% under mismatch
- **Seen:** bench `atten_ac` (review R6-3: the block's S-parameter rows at every corner and at
  30 mismatch samples at tt; the step's rise taken at every band point, 5.1-18.0 GHz, against 5
  GHz, where it was taken at 18 GHz only), `signoff sim` at each corner and with `--samples 30`
  (2026-12-24): the lowest rise is negative at every corner, -0.00243 dB at ss_cold (code 7,
  9.9 GHz), -0.00155 dB at tt (code 5, 10.7 GHz), and in all 30 samples (worst -0.00286 dB);
  the step error at 10 GHz passes 5% in 5 of 30 samples at tt (worst 6.92%, nominal 2.25%).
  Every other row of the block holds in every sample (return loss at p -24.65 dB, at q -24.20
  dB, loss at 18 GHz 1.324 dB, delay spread 0.258 ps at worst).
- **Cause:** (a) the codes with the 2 dB bit (4-7) lose a little step from 5 GHz to about 10 GHz
  before it rises (code 4 alone -0.46 mdB at 9 GHz, code 5 with the 0.5 dB shunt -1.55 mdB at tt,
  then +0.012 to +0.024 dB at 18 GHz): the capacitors across the shunt resistors were swept for
  the 5 and 18 GHz points only (ip/fd_atten_sw.spice). (b) The 0.5 dB step is a switched shunt on
  the kit's narrowest rppd (0.5 um), whose mismatch moves the step by sigma 0.0147 dB (2.9%):
  0.465 to 0.527 dB over the samples, on top of its corner spread (39).
- **State:** no attempt yet; rows `atten_step_rise_min`, `atten_step_rise_min_mismatch` and
  `atten_step_accuracy_mismatch` stay open in signoff/pending with these figures. The dip is a
  few thousandths of a dB against the trimmed row's 0.8 dB; a retune of the capacitors on the
  every-point rise, and a wider 0.5 dB shunt resistor (lower mismatch, more node capacitance:
  38), are the attempts to make.

## 43. Three chain transients a corner, and the model blind to the attenuator's switching (review R6-4, R6-1)
- **Seen:** the switching, whole-circuit and model-switching benches each simulated the same chain,
  tone and logic at every corner (4,301, 3,027 and 1,705 s of the rows' run time in the
  clean-clone CI run that review R6 read), while no transient ever loaded a state with its trim,
  and the model gave no settling time (NaN) after a frame that changed the trim.
- **Cause:** the three benches grew apart (switching time, whole-circuit gaps, the model's ten
  changes); the trimmed mode came later (the attenuator) and joined none of them. A transient with
  the logic in d_cosim also costs more than the same chain with its controls as sources: with any
  XSPICE device in the deck ngspice sets trtol to 1 ("Reducing trtol to 1 for xspice 'A'
  devices", also over an explicit `.option trtol=7` and an `option trtol=7` before `tran`), so
  the step is about half and a 50 ns stretch of tone took 167 s against 61 s (two loads, tt, hand
  runs in /tmp, 2026-12-24). A looser reltol (1e-3) gave 2.2 times fewer time points but moved
  the absolute phase at 5 GHz by up to 2 degrees (1.1 ps), so reltol stays 1e-4.
- **Fix:** one bench `switching` (benches/switching.sh, switching.py): one transient a corner loads
  the DR1 changes at trim 0, the change into the calibrated mode, the same changes with each code
  at its tt-table trim, a trim-only change (15/3 to 15/4, every attenuator bit) and the model's
  worst change of either mode; every load is a measured change. The tone plays 15 ns a change
  (LE - 4 ... LE + 11 ns) instead of 25: the final phase is read over LE + 8 ... 10 ns, where the
  slowest change of the former benches was within 0.003 degrees of its value at LE + 15 ... 19 ns;
  the whole-circuit phases come from the same windows of the trim-0 loads of codes 0, 1, 16 and
  31, against an .ac in the same bench. At tt the ten DR1 changes gave the former switching
  bench's times to the printed picosecond and the gaps within 0.0004 ps (-0.0004, 0.0329,
  0.0616 against -0.0006, 0.0328, 0.0612 ps; `signoff sim ... switching --corner tt`,
  2026-12-24, against the former benches' runs of commit eb12a04 that day); 1,446 CPU-s at tt
  against about 1,800 for the three.
- **Then:** the model, given the attenuator's paths from a block transient through its 56 trim
  changes (H = (1 - a) H_old + a H_new), still gave 0 ns for the trim-only change, which took
  1.386 ns on the transistors: the trim pins' edges put a pulse on RFB that the bench's
  one-period DFT reads as up to 4 degrees of phase on a state of |S21| 0.2 at 5 GHz (-4.1 and
  +3.1 degrees at LE + 1.15 and 1.35 ns). The model now adds the attenuator's feedthrough, its
  block deck's tone-free copy read by the same DFT against the incident wave and turned to the
  chain's edge time: 1.388 ns against 1.386. The switch blocks' own feedthrough is not modelled
  (their changes move the phase by far more); it is the likely part of the 0.1 ns by which the
  model reads 1 to 0, 1/6 to 0/6 and 15/3 to 16/3 early.

## 44. The planted model faults took 770 s: the chain's operating point, solved three times a code (review R6-4)
- **Seen:** each of the two planted model faults reran bench `model` at five corners, about
  770 s of the 792 s fault phase of the clean-clone CI run that review R6 read, though the
  reflections fault reads only the 32 states at trim 0 and the nodeset fault only the DPDT
  block deck.
- **Cause:** bench `model` also held the eight trimmed states of the chain and the attenuator's
  trims, and its chain deck solved the operating point three times a code: an explicit `op`
  for the bodies, then one for each of its two sweeps (9.95-10.05 GHz and off the grid). After
  each `reset` that solve is most of a code's time: 3 codes took 11.5 s for the three
  operating points alone and 28.5 s in all (hand runs of the tt deck, 2026-12-24).
- **Fix:** one sweep a code, 5.025-18.025 GHz in 25 MHz steps (521 points), holds 9.95 and
  10.05 GHz and the 261 off-grid points, and its own operating point gives the bodies
  (.options keepopinfo); the written S are the same to the digit (3 codes: 11.3 s). The
  trimmed states are bench `model_trim` (row `model_trim_body_voltage`), and the model's block
  decks alone are bench `model_blocks` (row `model_block_body_voltage`, 8 s a corner), at which
  the nodeset fault is aimed: 1105.35 mV at ff_cold on a patched copy. Bench `model` at tt: 149
  CPU-s against 344 s, every figure the same (`signoff sim signoff/faithfuldelay.toml model
  --corner tt -j 1`, before and after, 2026-12-24, beside other runs). Bench `sparams` had the
  same explicit operating point before each code's .sp: without it 48 CPU-s at tt (about 91 s
  in the CI run of the branch before), its printed figures the same and its Touchstone files
  the same but for one value in the seventh digit (`signoff sim ... sparams --corner tt
  --samples 0`, 2026-12-24).

- **Still open:** in the clean-clone CI run of commit 3bd2fcc (2026-12-24) the fault phase took
  538 s (6 of 6 caught), against 792 s before and the 300 s aimed at: signoff reruns a fault's
  row with one job, its five corners one after another, and bench `model` took 82 to 142 s a
  corner there (the reflections fault: 532 s; the nodeset fault on bench `model_blocks`: 25 s).
  Most of a corner is the chain's 32 operating points, each through ngspice's dynamic gmin
  stepping (model_chain.log); setting the controls by `alter` without a reset was no faster
  (104 s for the 32 codes at tt, hand run). A start point for the chain's Newton (the block
  decks' .nodeset) is the next thing to try; docs/failures.md 11 and 12 say why the chain decks
  have none.

## 45. Bench switching read 4 of the 45 bodies
- **Seen:** the first runs of bench `switching` (tt, 2026-12-24) printed body_dev_mv with 576
  lines "xdut.xsout.xsw.b0: no such command available in ngspice" in switching_tran.log, and
  passed.
- **Cause:** the deck's `foreach node` took the body names from `chainbodies`, which writes one
  line a cell; in the deck's here-document the names after the first line became commands of
  their own, so only the input SPDT's four bodies were read. The ngspice wrapper
  (benches/core_levels.sh) did not take "no such command" for an error.
- **Fix:** the names joined on one line (`$(echo $(chainbodies xdut))`), and the wrapper fails a
  deck on "no such command". No other bench's log held the line (the branch's CI run folders,
  2026-12-24).

## 46. The model reads a trim-only change as settling at 1.375 ns where the chain, at ss_cold, never leaves the 3-degree line
- **Seen:** row `model_switching_error` at ss_cold: 1.3753 ns (limit 0.5) for the trim-only change
  15/3 to 15/4, which the chain settles in 0 ns there; at tt, ss_hot, ff_cold and ff_hot the
  same change agrees within 0.006 ns (1.386 ns at tt on the transistors, 1.388 ns in the
  model), and every other change at every corner within 0.25 ns (clean-clone CI run of commit
  3bd2fcc, 2026-12-24).
- **Cause:** a trim-only change moves the phase by 0.2 degrees; its settling time is the trim
  pins' feedthrough pulse on RFB, a state of |S21| about 0.4 at 5 GHz. The change re-run with
  its controls as sources (50 ps edges, hand runs on the CI run's cells, 2026-12-24) puts
  +4.15 and -3.01 degrees on the output at tt (1.374 ns over the line), but +2.41 and -2.61
  degrees at ss_cold, where the attenuator's drivers are slowest: under the 3-degree line, so
  0 ns. The model takes the pulse from the attenuator block between 50 ohm ports (its
  feedthrough F, docs/failures.md 43) and reads it over the line at ss_cold as well. Near the
  line the time is a step of 1.4 ns for a few tenths of a degree, so the model's pulse must be
  right within about 10% there; it is not, and where in the chain the block's pulse differs
  (the chain's output SPDT and lines at the attenuator's p port instead of 50 ohm) is not yet
  found.
- **Where:** the block's pulse, added to the chain's S21 as the model adds it, gives +4.37 and
  -3.41 degrees at tt and +2.59 and -3.07 degrees at ss_cold, against the chain's +4.15 and
  -3.01, +2.41 and -2.61 (the CI run's block waves and the hand runs above, one-period DFT at
  5 GHz): the block's pulse is 5 to 18% larger than the chain's. The block has 50 ohm at the
  attenuator's p port, where the chain has its output SPDT and lines, so part of the pulse
  that leaves p comes back from the chain in another phase. The next attempt: the block deck
  writes the pulse at p as well, and the model adds it through the chain's reflection at p
  (which its cascade holds) and the attenuator's transmission.
- **Fix:** none yet; open in signoff/pending with its figure. The comparison keeps the change
  (the row covers every change loaded, trimmed ones included).

## 47. The datasheet's plots stopped at bench switching
- **Seen:** `make plots` on the clean-clone CI run of commit e069941 (2026-12-24) stopped at
  "build/signoff/faithfuldelay/spec/switching/tt/run.sp: no such file"; the plots in docs/ were
  still those of the former deck bench.
- **Cause:** bench switching became a command bench (docs/failures.md 43), which writes no run.sp,
  and benches/datasheet_plots.py still read its folder as a deck bench's. Its test made up a deck
  bench's folder for switching, so pytest passed.
- **Fix:** the generator reads switching as a command bench (its header.spice names the corner,
  as for bench trim), and the test's made-up folder is a command bench's; the plots were then
  remade from that run.


## 48. Rows taken in one mode or on one path, named for all of them
- **Seen:** reading each row's bench against its name (2026-12-25). Bench supply ran four
  codes, all at trim 0: the attenuator's drivers never saw a trim control high, though the
  calibrated mode runs each code at its tt-table trim. The trimmed rows (residual, loss, S11,
  S22) read this corner's own table only, while a channel calibrated once at 27 C runs the tt
  table at every corner. No row read the relative delay or the model's error in the calibrated
  mode, though bench trim holds the states and bench model_trim prints the error. Block P1dB
  (spdt_p1db, dpdt_p1db) was taken on one path of each block (SPDT c-t1, DPDT a0-b0).
- **Cause:** each bench was written before the calibrated mode (supply, blocks_tran), or for
  one table (trim), and its row's name was not read against it again.
- **Fix:** bench supply runs eight states, four at trim 0 and four at their tt-table trims,
  each trim control high in one of them at least (it stops otherwise). The trimmed rows are the
  worse of both tables. New rows trimmed_relative_delay and model_trim_agreement. Bench
  blocks_tran takes P1dB on all six paths, and each row takes the least of its block's paths.
  Rows still taken at trim 0 say so. The calibrated mode's P1dB and mismatch are open in
  signoff/pending (input_p1db_calibrated, mismatch_calibrated). Clean-clone CI run of commit
  d5bba87:
  - supply at ff_hot at least 3.378 uA (code 21 at trim 2), against at least 3.370 uA at trim
    0 only in the run of commit 3e53242 (both lower bounds: the logic's share from the slow
    1.35 V, 125 C Liberty);
  - supply at tt unchanged, 0.09559 uA (code 0 at trim 0);
  - trimmed residual at ff_hot 0.8641 ps (tt table), against 0.8545 ps with the corner's own
    table alone in the run of commit 3e53242;
  - DPDT P1dB at ff_hot 7.8995 dBm (crossed a0-b1), against 7.9001 dBm on a0-b0; the paths lie
    within 0.02 dB at every corner, and SPDT's within 0.01 dB.
  The cost: supply took 1,584 s of run time over the five corners against 475 s, blocks_tran
  3,767 s against 2,255 s (row ci_time).
