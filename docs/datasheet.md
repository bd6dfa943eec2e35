# FaithfulDelay datasheet

5-bit passive true-time-delay macro for one receive channel of a 5-18 GHz phased array, IHP
SG13G2. 32 states in steps of about 3.125 ps, 50 ohm ports, 1.08-1.32 V, -40 to 125 C, no
static current by design: the idle supply current is leakage and gate current, 0.080 uA at tt
and up to 2.63 uA at ff_hot (1.32 V, 125 C; extracted, full run, below).

Every figure below is marked **extracted** (the two drawn switch cells extracted with
klayout-pex, placed back between the lumped coils and lines), **schematic** or **model**, and
names its run (for the logic: its RTL is its schematic view, and its routed netlist with
parasitics its extracted one). "Full run" is the clean-clone CI run of commit 6e86c3d
(2026-12-23: `make test` in a fresh clone with an empty HOME; every bench at five corners and
30 mismatch samples on the extracted cells as redrawn in review R4-4 with the 3/3 um gate
drivers of R4-1, the model, flow and gate-level benches and the planted faults), its figures
from that clone's `build/signoff/faithfuldelay/spec/values.csv`; the drawn cells' own checks and
area are from the same run. The specification rows, the model and the logic below carry that
run's figures. **The per-corner table, the mismatch table and the plots are still those of the
earlier full run of commit ce26574 on the landed cells** (`signoff run signoff/faithfuldelay.toml
--release`, 2026-12-23), marked so; they were not remade for the redrawn cells. Wiring
capacitance is extracted once, on the kit's typical stack (klayout-pex has no corner option):
the cap corners scale only the kit's own devices. **Model** figures are the real-number model's
(model/fd_ttd_rnm.sv) fed by block runs of the extracted cells at the same corner.

## What it is

A lane-swapping series-shunt chain: an input SPDT picks one of two lanes, four DPDT switches
cross or pass the lanes between five binary delay sections of 1, 2, 4, 8 and 16 CLC units, and
an output SPDT takes the final lane. Every path crosses six series switches whatever the code;
the path is bidirectional (RFA is the input in receive use). A serial register, fd_ctrl, takes
a 5-bit code and sets all nine switch controls at once on the rising edge of LE.

```
                 lane 1 ┌ 1u ┐        ┌ 2u ┐        ┌ 4u ┐        ┌ 8u ┐        ┌ 16u ┐
RFA ─┤SPDT in├──────────┤    ├┤DPDT0├┤    ├┤DPDT1├┤    ├┤DPDT2├┤    ├┤DPDT3├┤     ├─────────┤SPDT out├─ RFB
                 lane 0 └ref ┘        └ref ┘        └ref ┘        └ref ┘        └ ref ┘
      sel=L0          cross X0=L0^L1  X1=L1^L2      X2=L2^L3      X3=L3^L4            sel=L4
SCLK SDI LE RST_N ─┤fd_ctrl: 5-bit shift register, 9-bit holding register on LE├─ SDO, L[4:0], X[3:0]
```

Code D[4:0] selects lane L_i = D_i in section i (1: the delay lane of 2^i units, 0: the
reference lane); DPDT i crosses when X_i = D_i xor D_(i+1). The delay of code D relative to
code 0 is about D x LSB; the LSB at each corner is in the corner table below (3.165 ps at tt:
the unit is 1.1% longer than 3.125 ps by design, to keep margin on the 90 ps row at the fast
corners).

Sources: `ip/fd_core.spice` (the chain), `ip/` (one block a file), `rtl/fd_ctrl.sv` (the
logic), `rf/ttd.py` (the figures' definitions).

## Pins

| pin | direction | level | function |
|---|---|---|---|
| RFA | RF, both ways | 50 ohm, 0 V DC | RF port; the input in receive use. Each lane has a DC path to VSS: apply no DC (AC-couple a neighbour with a DC level) |
| RFB | RF, both ways | 50 ohm, 0 V DC | RF port; the output in receive use. As RFA |
| SCLK | input | CMOS, 0 / VDD | serial clock, at most 50 MHz; SDI is sampled on its rising edge |
| SDI | input | CMOS, 0 / VDD | serial data, five bits a frame, D4 (MSB) first |
| LE | input | CMOS, 0 / VDD | latch enable: its rising edge loads L = D and X (all nine switch controls at once) |
| RST_N | input | CMOS, 0 / VDD, active low | asynchronous reset: shift and holding registers to 0, so code 0 (every section on its reference lane), SDO low |
| SDO | output | CMOS, 0 / VDD | last stage of the shift register, re-timed on falling SCLK: daisy chain into the next channel's SDI |
| VDD | supply | 1.08-1.32 V | the logic and the switch cells' gate drivers (one supply) |
| VSS | ground | 0 V | RF and logic ground; the RF ports' reference |

Inside the macro, fd_ctrl drives fd_core through L[4:0] (lane of each section, 1 = delay lane)
and X[3:0] (DPDT i crossed when 1), CMOS at VDD; a user of fd_core alone drives these nine
controls directly and must move them together.

## Operating conditions

| parameter | value |
|---|---|
| supply VDD | 1.08 to 1.32 V (1.2 V typical) |
| temperature | -40 to 125 C |
| frequency band | 5 to 18 GHz |
| port impedance | 50 ohm, both ports |
| corners of every figure | tt (1.2 V, 27 C); ss_hot (1.08 V, 125 C) and ss_cold (1.08 V, -40 C), slow MOS with worst-case resistors and capacitors; ff_cold (1.32 V, -40 C) and ff_hot (1.32 V, 125 C), fast MOS with best-case resistors and capacitors |
| RF input power | linear up to the input P1dB (+6.92 dBm at the worst corner, below); no absolute maximum has been characterized |

## Serial interface

Five bits enter D4 (MSB) first on rising SCLK. After the fifth bit, LE's rising edge loads the
holding register: L = D, X_i = D_i xor D_(i+1), decoded before the register, so the nine switch
controls move on one edge with no decode glitch. RST_N low clears both registers at any time.

```
           D4 (MSB)      D3            D2            D1            D0 (LSB)
             ______        ______        ______        ______        ______                                   ______
SCLK  ______|      |______|      |______|      |______|      |______|      |_________________________________|      |_______
      __ _____________ _____________ _____________ _____________ _____________ _____________________________________________
SDI   __X_____D4______X_____D3______X_____D2______X_____D1______X_____D0______X_____________________________________________
            ^ SDI sampled (tSU before, tH after)
                                                                                             ______
LE    ______________________________________________________________________________________|      |________________________
                                                                           |----- tLS ------|----- tLH ------|
      _____________ _____________ _____________ _____________ _____________ ________________________________________________
SDO   _____q4______X_____q3______X_____q2______X_____q1______X_____q0______X______________________D4________________________
```

One frame at 50 MHz, drawn to scale (14 characters a 20 ns SCLK period), as the switching
bench runs it: SDI changes 5 ns before rising SCLK, LE rises 25 ns after the last SCLK edge
and the next rising SCLK comes 25 ns after LE. q4 ... q0 is the code this channel's shift register held
before the frame, which SDO passes to the next channel (each bit on falling SCLK, sampled
there on rising SCLK); after the fifth falling edge SDO holds this frame's D4.

| symbol | rule | value | basis |
|---|---|---|---|
| fSCLK | SCLK frequency | at most 50 MHz (tSCLK at least 20 ns) | architecture; the logic and switching benches run at 50 MHz |
| tSU, tH | SDI setup before and hold after rising SCLK, at the pins | at least 3 ns each | the constraint of flow/fd_ctrl.sdc; every setup and hold check of the routed fd_ctrl with OpenRCX parasitics (extracted) met at the slow and fast Liberty corners: worst slack setup 0.724 / 1.345 ns, hold 0.845 / 0.325 ns (slow / fast; full run, bench `flow`; SDI's own checks keep at least 2.78 ns). The RTL benches change SDI 5 ns before rising SCLK and hold it 15 ns after |
| tLS | last SCLK edge (falling edge of the fifth bit) to LE rising | at least one SCLK period | rtl/fd_ctrl.sv header; the benches use 25 ns |
| tLH | LE rising to the next rising SCLK | at least 10 ns; else L and X can latch from different codes (review finding R2-1) | rtl/fd_ctrl.sv header; constrained in flow/fd_ctrl.sdc (LE modelled as a clock 10 ns after SCLK, so this rule is the holding register's hold check) |
| tRST | RST_N release | RST_N falls at any time (asynchronous: both registers to code 0, SDO low). It rises at least 2 ns after a rising SCLK edge and at least 2 ns before the falling SCLK edge and the LE rise that follow: 2 to 8 ns after rising SCLK at 50 MHz, the window that flow/fd_ctrl.sdc gives the recovery and removal checks of every register (it places LE's rise 10 ns after rising SCLK) and that the routed fd_ctrl meets at both stdcell corners. A release with SCLK stopped, or within 12 ns after an LE rise, is not timed. | flow/fd_ctrl.sdc (recovery and removal checks of the routed fd_ctrl at the slow and fast stdcell corners, bench `flow`) |
| tLX | LE rising to L and X settled at the switch cells' control pins | at most 2 ns, into the control wires' load (about 0.27 pF) | flow/fd_ctrl.sdc (a share of the 10 ns switching limit) |
| SDO | changes on falling SCLK, valid at most 4 ns after it, into about 0.26 pF | the next channel keeps 3 ns of setup with 3 ns to spare for SCLK skew between channels | flow/fd_ctrl.sdc; logic bench on the RTL (the logic's schematic view): two-channel chain with SCLK skew of -2 to +2 ns between channels, 0 failures in 346 cases (full run, row `logic_failures`) |
| reset | RST_N low, asynchronous | code 0 (all reference lanes), SDO low; LE ignored while RST_N is low | logic bench on the RTL (reset at power-up, during a frame, while LE is high), full run |
| tSW | LE rising to S21 phase at 5 GHz within 3 degrees of final | at most 10 ns; 3.042 ns worst, extracted | row below |

Daisy chain: SDO into the next channel's SDI, five bits a channel, the last channel's code
sent first, one LE for all channels.

## Port note

The switches are driven from the 1.2 V supply (1.08 V at the slow corners). 1.2 V gate drive
raises the on-resistance and lowers compression against a higher drive, so the switch widths
are sized for it: every series NMOS (sg13_lv, L = 0.13 um, body floated in an isolbox) is
120 um wide, 48 fingers of 2.5 um, and shunts are 40 um. Series on-resistance 5.46 ohm at tt
and 8.23 ohm at ss_hot (extracted, full run, bench `vt`, figure series_ron_ohm). Compression is
worst fast and hot, where Vt is lowest (0.309 V at ff_hot, extracted, full run, row
`switch_vt`): the chain's input P1dB is +6.92 dBm there against the +5 dBm limit.

## Specification rows

Typical is the tt corner; worst is the worst of the five corners, with its corner, and where
the sparams post script names them, the code and frequency. Loss and match are taken at every
sweep point from 4.95 to 18.05 GHz (50 MHz beyond each band edge), group-delay figures at the
midpoints from 5.0 to 18.0 GHz (rf/ttd.py).

| row | limit | typical (tt) | worst corner | view | run |
|---|---|---|---|---|---|
| relative group delay at 10 GHz, code 31 against code 0 | at least 90 ps | 98.04 ps | 92.82 ps (ff_cold) | extracted | full run, bench `sparams`, row `relative_delay` |
| group-delay residual about the best straight line through code 0, fitted at each frequency, RMS over the 32 states, worst frequency 5-18 GHz | at most 1.5 ps | 0.502 ps | 0.807 ps (ff_hot) | extracted | full run, `sparams`, `delay_residual` |
| insertion loss, any state, 5-18 GHz | at most 18 dB | 13.44 dB | 15.22 dB (ss_hot, code 31, 18.05 GHz) | extracted | full run, `sparams`, `insertion_loss` |
| S11, any state, 5-18 GHz | at most -10 dB | -15.52 dB | -13.24 dB (ss_hot, code 16, 4.95 GHz) | extracted | full run, `sparams`, `input_match` |
| S22, any state, 5-18 GHz | at most -10 dB | -17.04 dB | -15.58 dB (ss_hot, code 0, 4.95 GHz) | extracted | full run, `sparams`, `output_match` |
| input 1 dB compression at 10 GHz, code 15 | at least +5 dBm (specified on a schematic transient) | +10.49 dBm | +6.94 dBm (ff_hot) | extracted: the transient runs on the drawn cells | full run, `compression`, `input_p1db` |
| latch strobe to S21 phase at 5 GHz within 3 degrees of final, worst of the ten code changes of review finding DR1, logic in d_cosim | at most 10 ns | 2.236 ns | 2.515 ns (ff_hot) | extracted, fd_ctrl RTL in d_cosim with a 1 ns output delay (the routed logic: 1.02 ns slow, 0.44 ns fast) | full run, `switching`, `switching_time` |
| supply current at tt, 27 C: transistors plus the standard-cell leakage figure | at most 1 uA | 0.0801 uA | tt as specified; at every corner (stretch row `supply_current_corners`): 0.160 ss_hot, 0.021 ss_cold, 0.296 ff_cold, 2.63 uA ff_hot (missed, open) | extracted (transistors); leakage by OpenSTA of the flow's routed netlist (45 cells) at the Liberty nearest the corner (benches/leakage.sh) | full run, `supply`, `supply_current` |
| stretch: RMS amplitude error about the 32-state mean, 5-18 GHz | at most 2 dB | 1.525 dB | 1.619 dB (ss_hot) | extracted | full run, `sparams`, `amplitude_error` (stretch: gates nothing) |
| whole-circuit tone: each phase-delay change (codes 0, 1, 16, 31 loaded by the logic) against the .ac phase delay at 5 GHz | at most 1 ps | 0.0567 ps | 0.0687 ps (ss_hot) | extracted, fd_ctrl RTL in d_cosim | full run, `wholechip`, `tone_delay_agreement` |
| model against the transistors: group delay at 10 GHz, all 32 states | at most 0.5 ps | 4.8e-5 ps | 8.0e-5 ps (ff_hot) | model (blocks extracted) against extracted | full run, bench `model`, row `model_agreement` |

Every row of the specification is met at every corner. The full run's main `signoff run`
ended `SIGNOFF OPEN faithfuldelay (not signed off)`: spec 54 of 59 items passed, the five
failures being the DPDT block's return loss, loss at 18 GHz, node capacitance and P1dB (ff_hot)
and the idle 8-unit lane, each open in `signoff/pending` with its figure and attempts; planted
faults 5 of 5 caught. The slowest switch gate is 1.039 ns at ss_hot (row `gate_time_constant`,
budget 1.2 ns, met).

### Figures at each corner (extracted, earlier full run of commit ce26574, landed cells)

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| supply, temperature | 1.2 V, 27 C | 1.08 V, 125 C | 1.08 V, -40 C | 1.32 V, -40 C | 1.32 V, 125 C |
| relative delay at 10 GHz, code 31 against 0 (ps) | 98.109 | 103.848 | 103.274 | 92.893 | 93.272 |
| LSB = relative delay / 31 (ps) | 3.165 | 3.350 | 3.331 | 2.997 | 3.009 |
| residual (ps) | 0.7206 | 1.0182 | 0.7868 | 0.9896 | 1.1255 |
| insertion loss (dB) | 13.806 | 15.601 | 14.359 | 13.130 | 14.276 |
| S11 (dB) | -16.088 | -13.623 | -14.364 | -15.883 | -16.855 |
| S22 (dB) | -17.859 | -16.039 | -17.089 | -15.895 | -15.488 |
| input P1dB, 10 GHz, code 15 (dBm) | +10.44 | +10.01 | +11.92 | +10.22 | +6.92 |
| gain at 10 GHz, code 15, -10 dBm, transient (dB) | -6.64 | -8.01 | -7.15 | -6.10 | -6.91 |
| switching time (ns), worst change | 2.634 (10 to 31) | 2.951 (0 to 21) | 3.042 (0 to 21) | 2.522 (10 to 31) | 2.827 (10 to 31) |
| tone agreement (ps) | 0.0572 | 0.0672 | 0.0662 | 0.0549 | 0.0588 |
| amplitude error (dB) | 1.551 | 1.640 | 1.610 | 1.492 | 1.518 |

Rows of values.csv, except the LSB (the relative delay divided by 31), the gain at -10 dBm
(gss_db in each corner's compression log) and the worst change of the switching time (the
largest settle_A_B_ns in each corner's switching log). The state of each code at tt (delay,
error against k x 3.125 ps, |S21|, worst S11 and S22) is in `docs/sim/state_table.md`
(`make sim`, extracted, tt).

## Mismatch

Full run (redrawn cells): relative delay 98.02-98.07 ps, residual at most 0.506 ps, loss at most
13.45 dB, S11 at most -15.47 dB, S22 at most -16.98 dB. The table below is the earlier full run's
(commit ce26574, landed cells).

30 seeded mismatch samples at tt, the S-parameter rows, extracted (earlier full run; every sample must
hold, and every sample does). Mean and sample standard deviation are computed from the 30 rows
of each in values.csv.

| figure | least | greatest | mean | sigma | limit |
|---|---|---|---|---|---|
| relative delay (ps) | 98.087 | 98.140 | 98.109 | 0.013 | at least 90 |
| residual (ps) | 0.7114 | 0.7302 | 0.7213 | 0.0048 | at most 1.5 |
| insertion loss (dB) | 13.782 | 13.826 | 13.803 | 0.009 | at most 18 |
| S11 (dB) | -16.134 | -16.042 | -16.089 | 0.024 | at most -10 |
| S22 (dB) | -17.918 | -17.789 | -17.858 | 0.031 | at most -10 |

All errors are untrimmed.

## Real-number model

`model/fd_ttd_rnm.sv` (with `rtl/fd_ctrl.sv`) is a SystemVerilog model for array-level
simulation: the same pins as the macro's control (SCLK, SDI, LE, RST_N, SDO), fd_ctrl itself
inside, and for the held code: `gd_ps` (group delay at 10 GHz), `s21_db` and `s21_deg` (S21 at
10 GHz) and `settle_ns` (after the last LE, the time for S21's phase at 5 GHz to come within 3
degrees of final). Its functions give every state's S21, S11 and S22 at each table frequency
and its group delay at each 100 MHz point from 5.0 to 18.0 GHz.

- **Blocks.** It reads scattering tables (plusarg `+blocks=DIR`) of the SPDT block (both
  states), the DPDT block (the four states x = la xor lb), each section's two lanes and the gate
  time constant, written by the `model` bench from block runs of the extracted cells at one
  corner, 4.95-18.05 GHz in 50 MHz steps. `make model` writes them at tt to
  `build/model/spec/model/tt/blocks/`, with the model's 32 states in `model_states.txt` (code,
  frequency, group delay, |S21|, arg S21, |S11|, |S22|).
- **Cascade.** The eleven blocks of a state are joined as two-ports whose ports are lane pairs
  (Redheffer star product, equivalent to the product of transfer matrices without inverting a
  nearly singular DPDT transmission), so the reflections between blocks and the idle lanes'
  paths are in the model; nothing is fitted per state. Group delay is -d(phase)/d(omega) from
  the points 50 MHz either side, as the extraction takes it (review finding DR8).
- **Agreement.** Against the whole chain simulated in all 32 codes at 9.95 and 10.05 GHz at
  the same corner, the largest group-delay difference at 10 GHz is 4.5e-5 ps at tt and 8.6e-5 ps
  at worst (ff_hot), the round-off of the tables (full run, row `model_agreement`, limit 0.5 ps).
  A model that drops the reflections between blocks is off by 0.49 ps at tt and 1.06 ps at
  ss_hot (the planted fault tests/faults/model_no_reflections.patch, which the row catches).
- **Switching.** After LE the logic moves L and X (1.075 ns to their mid-swing, as bench
  `switching` has it). Each moving switch block leaves its old state when its slowest old gate
  falls to the device threshold V_T; the model bench takes each gate class's dead time and time
  constant (SPDT; DPDT straight, crossed and shunt) from a block transient at the corner, and
  V_T and the subthreshold slope from a DC run. The old state then fades with the subthreshold
  time constant; the new devices count as on at half their overdrive. S21 at 5 GHz is the
  multilinear mix of the chain's old and new block states, read over one 200 ps period as the
  bench reads it; the change has settled when that stays within 3 degrees. Against the chain
  simulated in the model bench for the ten changes of bench `switching`, the largest difference
  is 0.087 ns at tt and 0.343 ns at worst (ss_cold, change 31 to 0); row
  `model_switching_error`, limit 0.5 ns (full run). Off the tables' grid, with the blocks
  interpolated midway between points, group delay agrees to 2.7e-4 ps at worst (row
  `model_gd_offgrid`, limit 0.02 ps, full run).

The table below is the earlier full run's (commit ce26574), with the former one-time-constant
switching model; the full run's model figures are in the two bullets above.

| model figure (full run, bench `model`) | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| largest group-delay difference at 10 GHz against the chain (ps), code | 4.5e-5, 30 | 4.9e-5, 5 | 5.0e-5, 10 | 5.9e-5, 26 | 8.6e-5, 11 |
| relative delay, code 31 against 0, model = chain (ps) | 98.109 | 103.848 | 103.273 | 92.893 | 93.272 |
| gate time constant tau_g, larger of rising and falling (ns) | 1.116 | 1.352 | 1.297 | 0.992 | 1.039 |
| worst change of the 992 (model), its phase step at 5 GHz | 0 to 31, -178.0 deg | 0 to 31, 173.6 deg | 0 to 31, 173.3 deg | 0 to 31, -168.8 deg | 0 to 31, -168.8 deg |
| its settling time (model, ns) | 4.167 | 5.068 | 4.854 | 3.689 | 3.866 |
| largest body voltage of the block runs and the chain (mV, row `model_body_voltage`, at most 50) | 7.0e-5 | 1.2e-4 | 6.9e-5 | 6.9e-5 | 1.1e-4 |

## Control logic: flow and gate level

fd_ctrl runs through the OpenROAD flow scripts on sg13g2_stdcell (`flow/`, bench `flow`, full
run): 45 cells on a 110 x 110 um block; every check of flow/fd_ctrl.sdc met on the routed
layout with OpenRCX parasitics (extracted), one corner a session: worst setup slack 0.724 ns and
hold slack 0.845 ns at the slow corner (1.08 V, 125 C), 1.345 and 0.325 ns at the fast corner
(1.32 V, -40 C); no check_setup warning, no slew, capacitance or fanout violation, 0 DRC
violations on the flow's KLayout deck (its density and fill-coverage rules are the chip's), 0
router violations, 0 antenna nets. The flow's `make lvs` compares nothing as installed; in its
place fd_ctrl's own bench runs on the flow's routed netlist (45 cells) with the kit's standard-cell
models and the routed design's delays at the slow and fast corners (bench `gate_level`, full run;
Icarus runs no timing checks): 0 failures in 346 cases, the two-channel daisy chain included; a
planted swap of two X outputs in the RTL (tests/faults/x_swap.patch) makes it fail. The R2-1
rule (no SCLK rise within 10 ns after LE rises) is the holding register's hold check in the SDC.

## Area and layout

The drawn core is the six switch cells with their drivers and gate resistors
(`layout/switch_cells.py`, the kit's PCells); the coils (Q = 10), CLC units and lane wires
are lumped models outside it, as the specification has them, so the macro's whole outline is
not drawn (the README's floorplan places them).

| cell | size | area | in the core | DRC (kit deck) | LVS | extracted |
|---|---|---|---|---|---|---|
| fd_spdt_sw | 67.58 x 43.00 um | 2,905.9 um2 | 2 | clean | matches (layout/lvs.sh, the kit's KLayout deck with the isolbox tie) | 31 devices, 139.6 fF of wiring |
| fd_dpdt_sw | 135.06 x 56.25 um | 7,597.1 um2 | 4 | clean | as the SPDT | 62 devices, 369.6 fF of wiring |

The six cells take 36,200 um2 (2 x 2,905.9 + 4 x 7,597.1; signoff's `area_um2` of each cell in
the full run, the drawn cells' own configurations).

![fd_spdt_sw layout](layout/fd_spdt_sw.png)

![fd_dpdt_sw layout](layout/fd_dpdt_sw.png)

## Plots

Made by `benches/datasheet_plots.py` (the generator; the PNG files carry its name in their
footer and metadata) from the full run's Touchstone files and logs, the switching waveform
from the run its caption names; each title names the corner and says extracted.

![group delay of the 32 states](datasheet/group_delay.png)

Group delay -d(arg S21)/d(omega) of the 32 states, 5-18 GHz, tt, extracted (full run,
`sparams/tt`).

![group-delay residual](datasheet/residual.png)

Residual about the best line through code 0 at each frequency, RMS over the 32 states, at the
five corners, extracted (full run, `sparams`): rf/ttd.py's definition, whose worst frequency is
the `delay_residual` row.

![S21 of the 32 states](datasheet/s21.png)

|S21| of the 32 states over the sweep, 4.95-18.05 GHz, tt, extracted (full run).

![S11 and S22](datasheet/match.png)

S11 and S22 of the 32 states, tt, extracted (full run).

![compression at code 15](datasheet/compression.png)

Gain at 10 GHz in code 15 against available input power, five corners, extracted (full run,
bench `compression`: a stepped-power transient, the fundamental by a DFT over the last 1 ns of
each level).

![switching waveform](datasheet/switching.png)

S21 phase at 5 GHz after LE for the worst of the ten code changes at tt (10 to 31, a -120.5
degree step), and its offset from the final phase (a sliding one-period DFT: each point ends
its 200 ps window), extracted, fd_ctrl in d_cosim (full run, bench `switching`, which writes
the worst change's waveform to switching_worst.txt).

## Regenerating

- The 32 Touchstone files at tt: `make sim` (draws and extracts the switch cells, then
  `signoff sim signoff/faithfuldelay.toml sparams --corner tt --samples 0 --out build/sim`);
  they land in `build/sim/spec/sparams/tt/code00.s2p` ... `code31.s2p` (`# Hz S RI R 50`,
  132 points from 4.95 to 18.05 GHz, 100 MHz apart), with the state table and group-delay plot
  in `docs/sim/`. `make test` leaves every corner's files in
  `build/signoff/faithfuldelay/spec/sparams/CORNER/`.
- The plots: after `make test`,
  `python3 benches/datasheet_plots.py` (reads `build/signoff/faithfuldelay/spec`, writes
  `docs/datasheet/`; `--run`, `--out`, `--corner`, `--corners` and `--take BENCH=SPEC_DIR`
  choose other inputs; `make plots` runs it). It stops with a message naming the file when an
  input is missing or cannot be read. The committed plots were made from the full run.
- The model's tables at tt: `make model` (`signoff sim signoff/faithfuldelay.toml model --corner
  tt --out build/model`); at another corner, the same with `--corner C`. See Real-number model.
