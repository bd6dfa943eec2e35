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

## 5. Gate time constant over budget
- **Seen:** `blocks_tran` at tt: gate_tau_ns = 1.63 with a 6.8 kohm gate resistor, 1.31 ns with
  4 kohm (budget 1.2 ns at res wcs).
- **Cause:** the 120 um series device's gate is about 300 fF in inversion, not the 105 fF first
  estimated from the off-state capacitance.
- **Fix (partial):** 4 kohm; a lower value costs compression (SPDT 11.9 to 11.4 dBm, DPDT 10.8
  to 10.1 dBm at tt when going from 6.8 to 4 kohm). The row stays open; the switching bench,
  not the gate time constant, decides the specification's row.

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
