# FaithfulDelay datasheet

5-bit passive true-time-delay macro for one receive channel of a 5-18 GHz phased array, IHP
SG13G2. 32 states in steps of about 3.125 ps, 50 ohm ports, 1.08-1.32 V, -40 to 125 C. The
switches draw no bias current: the idle supply current is the leakage and gate current of the
switch and attenuator cells' drivers and RF devices and of the logic's standard cells, and it
grows with supply and temperature (the row `supply_current` at tt and the idle supply current at each corner in
the corner table below; the specification states its 1 uA at tt).

Every figure below is marked **extracted** (the three drawn cells, the two switch cells and the
attenuator cell, extracted with klayout-pex, placed back between the lumped coils and lines),
**model** (the real-number model against the extracted chain), or, for the logic, RTL or routed
netlist, and names its run. The tables marked "generated" are written by
`benches/datasheet_tables.py` from one sign-off run, named in each table's first line (`make
tables`); the plots by `benches/datasheet_plots.py` from the same run (`make plots`). Wiring
capacitance is extracted once, on the kit's typical stack (klayout-pex has no corner option):
the cap corners scale only the kit's own devices. **Model** figures are the real-number model's
(model/fd_ttd_rnm.sv) fed by block runs of the extracted cells at the same corner.

## What it is

A lane-swapping series-shunt chain: an input SPDT picks one of two lanes, four DPDT switches
cross or pass the lanes between five binary delay sections of 1, 2, 4, 8 and 16 CLC units, and
an output SPDT takes the final lane; an amplitude-trim attenuator (0.5, 1 and 2 dB) follows it
before RFB. Every path crosses six series switches of the delay chain whatever the code and two
of the attenuator; the path is bidirectional (RFA is the input in receive use). A serial
register, fd_ctrl, takes an 8-bit frame (the 3-bit trim code and the 5-bit delay code) and sets
all twelve controls at once on the rising edge of LE.

```
                 lane 1 ┌ 1u ┐        ┌ 2u ┐        ┌ 4u ┐        ┌ 8u ┐        ┌ 16u ┐
RFA ─┤SPDT in├──────────┤    ├┤DPDT0├┤    ├┤DPDT1├┤    ├┤DPDT2├┤    ├┤DPDT3├┤     ├─────────┤SPDT out├─┤atten├─ RFB
                 lane 0 └ref ┘        └ref ┘        └ref ┘        └ref ┘        └ ref ┘
      sel=L0          cross X0=L0^L1  X1=L1^L2      X2=L2^L3      X3=L3^L4            sel=L4     T[2:0]
SCLK SDI LE RST_N ─┤fd_ctrl: 8-bit shift register, 12-bit holding register on LE├─ SDO, L[4:0], X[3:0], T[2:0]
```

Code D[4:0] selects lane L_i = D_i in section i (1: the delay lane of 2^i units, 0: the
reference lane); DPDT i crosses when X_i = D_i xor D_(i+1). The delay of code D relative to
code 0 is about D x LSB; the LSB at each corner is in the corner table below (the
unit is 1.1% longer than 3.125 ps by design, to keep margin on the 90 ps row at the fast
corners).

Sources: `ip/fd_core.spice` (the chain), `ip/` (one block a file), `rtl/fd_ctrl.sv` (the
logic), `rf/ttd.py` (the figures' definitions).

## Pins

| pin | direction | level | function |
|---|---|---|---|
| RFA | RF, both ways | 50 ohm, 0 V DC | RF port; the input in receive use. Each lane has a DC path to VSS: apply no DC (AC-couple a neighbour with a DC level) |
| RFB | RF, both ways | 50 ohm, 0 V DC | RF port; the output in receive use. As RFA |
| SCLK | input | CMOS, 0 / VDD | serial clock, at most 50 MHz; SDI is sampled on its rising edge |
| SDI | input | CMOS, 0 / VDD | serial data, eight bits a frame: T2 T1 T0 D4 D3 D2 D1 D0, T2 first (Serial interface) |
| LE | input | CMOS, 0 / VDD | latch enable: its rising edge loads L = D, X and T (all twelve controls at once) |
| RST_N | input | CMOS, 0 / VDD, active low | asynchronous reset: shift and holding registers to 0, so code 0 (every section on its reference lane) and trim 0, SDO low |
| SDO | output | CMOS, 0 / VDD | last stage of the shift register, re-timed on falling SCLK: daisy chain into the next channel's SDI |
| VDD | supply | 1.08-1.32 V | the logic and the switch and attenuator cells' gate drivers (one supply) |
| VSS | ground | 0 V | RF and logic ground; the RF ports' reference |

Inside the macro, fd_ctrl drives fd_core through L[4:0] (lane of each section, 1 = delay lane),
X[3:0] (DPDT i crossed when 1) and T[2:0] (attenuator bit on when 1: T0 0.5 dB, T1 1 dB, T2
2 dB), CMOS at VDD; a user of fd_core alone drives these twelve controls directly and must move
them together.

## Operating conditions

| parameter | value |
|---|---|
| supply VDD | 1.08 to 1.32 V (1.2 V typical) |
| temperature | -40 to 125 C |
| frequency band | 5 to 18 GHz |
| port impedance | 50 ohm, both ports |
| corners of every figure | tt (1.2 V, 27 C); ss_hot (1.08 V, 125 C) and ss_cold (1.08 V, -40 C), slow MOS with worst-case resistors and capacitors; ff_cold (1.32 V, -40 C) and ff_hot (1.32 V, 125 C), fast MOS with best-case resistors and capacitors |
| RF input power | linear up to the input P1dB (row `input_p1db`, at least +5 dBm at every corner; each corner's figure in the corner table below); no absolute maximum has been characterized |

## Serial interface

Eight bits enter on rising SCLK, T2 first: the trim code T[2:0] (T2 its MSB), then the delay
code D[4:0] (D4 its MSB), that is the word {T, D} from its bit 7 to its bit 0. A controller that
does not trim sends three zeros first. After the eighth bit, LE's rising edge loads the holding
register: L = D, X_i = D_i xor D_(i+1), decoded before the register, and T, so the twelve
controls (a delay and its trim) move on one edge with no decode glitch. RST_N low clears both
registers at any time (code 0, trim 0).

```
           T2 (MSB)      T1            T0            D4            D3            D2            D1            D0 (LSB)
             ______        ______        ______        ______        ______        ______        ______        ______                                   ______
SCLK  ______|      |______|      |______|      |______|      |______|      |______|      |______|      |______|      |_________________________________|      |_______
      __ _____________ _____________ _____________ _____________ _____________ _____________ _____________ _____________ _____________________________________________
SDI   __X_____T2______X_____T1______X_____T0______X_____D4______X_____D3______X_____D2______X_____D1______X_____D0______X_____________________________________________
            ^ SDI sampled (tSU before, tH after)
                                                                                                                                       ______
LE    ________________________________________________________________________________________________________________________________|      |________________________
                                                                                                                     |----- tLS ------|----- tLH ------|
      _____________ _____________ _____________ _____________ _____________ _____________ _____________ _____________ ________________________________________________
SDO   _____q7______X_____q6______X_____q5______X_____q4______X_____q3______X_____q2______X_____q1______X_____q0______X_______________________T2_______________________
```

One frame at 50 MHz, drawn to scale (14 characters a 20 ns SCLK period), as the switching
bench runs it: SDI changes 5 ns before rising SCLK, LE rises 25 ns after the last SCLK edge
and the next rising SCLK comes 25 ns after LE. q7 ... q0 is the word this channel's shift
register held before the frame, which SDO passes to the next channel (each bit on falling SCLK,
sampled there on rising SCLK); after the eighth falling edge SDO holds this frame's T2.

| symbol | rule | value | basis |
|---|---|---|---|
| fSCLK | SCLK frequency | at most 50 MHz (tSCLK at least 20 ns) | architecture; the logic and switching benches run at 50 MHz |
| tSU, tH | SDI setup before and hold after rising SCLK, at the pins | at least 3 ns each | the constraint of flow/fd_ctrl.sdc; every setup and hold check of the routed fd_ctrl with OpenRCX parasitics (extracted) met at the slow and fast Liberty corners (bench `flow`; its slacks in the control-logic table below). The RTL benches change SDI 5 ns before rising SCLK and hold it 15 ns after |
| tLS | last SCLK edge (falling edge of the eighth bit) to LE rising | at least one SCLK period | rtl/fd_ctrl.sv header; the benches use 25 ns |
| tLH | LE rising to the next rising SCLK | at least 10 ns; else L, X and T can latch from different frames (review finding R2-1) | rtl/fd_ctrl.sv header; constrained in flow/fd_ctrl.sdc (LE modelled as a clock 10 ns after SCLK, so this rule is the holding register's hold check) |
| tRST | RST_N release | RST_N falls at any time (asynchronous: both registers to code 0 and trim 0, SDO low). It rises at least 2 ns after a rising SCLK edge and at least 2 ns before the falling SCLK edge and the LE rise that follow: 2 to 8 ns after rising SCLK at 50 MHz, the window that flow/fd_ctrl.sdc gives the recovery and removal checks of every register (it places LE's rise 10 ns after rising SCLK) and that the routed fd_ctrl meets at both stdcell corners. A release with SCLK stopped, or within 12 ns after an LE rise, is not timed. | flow/fd_ctrl.sdc (recovery and removal checks of the routed fd_ctrl at the slow and fast stdcell corners, bench `flow`) |
| tLX | LE rising to L, X and T settled at the switch and attenuator cells' control pins | at most 2 ns, into the control wires' load (0.29 to 0.36 pF over the twelve control pins: T 0.29-0.30, X 0.33, L 0.35-0.36 pF; flow/fd_ctrl.sdc) | flow/fd_ctrl.sdc (a share of the 10 ns switching limit) |
| SDO | changes on falling SCLK, valid at most 4 ns after it, into about 0.26 pF | the next channel keeps 3 ns of setup with 3 ns to spare for SCLK skew between channels | flow/fd_ctrl.sdc; logic bench on the RTL (the logic's schematic view): two-channel chain with SCLK skew of -2 to +2 ns between channels (row `logic_failures`, control-logic table below) |
| reset | RST_N low, asynchronous | code 0 (all reference lanes), trim 0, SDO low; LE ignored while RST_N is low | logic bench on the RTL (reset at power-up, during a frame, while LE is high) |
| tSW | LE rising to S21 phase at 5 GHz within 3 degrees of final, a delay change, a trim change or both | at most 10 ns (row `switching_time`: each corner's worst change, at trim 0 and with each code at its tt-table trim, in the corner table below), extracted | specification rows below |

Daisy chain: SDO into the next channel's SDI, eight bits a channel, the last channel's word
sent first, one LE for all channels.

## Port note

The switches are driven from the 1.2 V supply (1.08 V at the slow corners). 1.2 V gate drive
raises the on-resistance and lowers compression against a higher drive, so the switch widths
are sized for it: every series NMOS (sg13_lv, L = 0.13 um, body floated in an isolbox) is
120 um wide, 48 fingers of 2.5 um, and shunts are 40 um. The series on-resistance and the
switch threshold at each corner are in the corner table below (bench `vt`). Compression is
worst fast and hot, where the threshold is lowest.

## Amplitude trim

An attenuator of three bits, 0.5, 1 and 2 dB (trim code T[2:0], 0.5 dB a code, 0 to 3.5 dB), sits
inside the macro between the output SPDT and RFB. Its reference state (T = 0) is in the path in
every delay state: the specification's rows above are untrimmed, measured at T = 0 with the
block in the path. Trimming a delay state by the loss it has more or less than the others
takes out most of the states' amplitude spread; what is left is each state's slope over the
band.

```
... SPDT out ─ 100 pH ─┤1 dB bridged T├─ 220 pH ─┤0.5 dB shunt, 2 dB bridged T├─ 110 pH ─ RFB
                          T1                         T0            T2
```

The cell (`ip/fd_atten_sw.spice`, drawn) holds two bridged-T bits, each a 120 um bypass in
the path with its bridge and arms of rppd and a shunt arm switched by an NMOS, and a switched
0.5 dB shunt; the reference path crosses two series devices. The block (`ip/fd_atten.spice`)
adds three lumped coils, so that each bridged T sits between two half-sections of a 50 ohm
lumped line and its delay does not follow its state. Every RF device is in its own isolbox,
driven through fd_gate_bias as in the switch cells.

**Calibration rule** (rf/trim.py; the trim bench applies it at each corner). Measure each
delay state k at T = 0 from 5 to 18 GHz and take its mean loss L_k, the mean of
-20 log10 |S21| over the band's points in dB. Its trim code is

    T_k = min(7, max(0, round((max_j L_j - L_k) / 0.5 dB)))

where round takes the nearest integer and an exact half the even one (round half to even, as
Python's round() in rf/trim.py: 2.5 gives 2, 3.5 gives 4); that is, every state is brought
toward the lossiest one in 0.5 dB steps. Load each state with
its own T_k in the frame (Serial interface). A channel calibrated once at 27 C may keep its
table over temperature: the row `tt_table_amplitude_error` applies the tt table at every
corner.

<!-- generated: atten (benches/datasheet_tables.py) -->
*Generated by `benches/datasheet_tables.py` from the clean-clone CI run of commit d5bba87 (2026-12-25, .ci/run with an empty HOME, 93 min 34 s; five corners, 30 mismatch samples, every drawn cell extracted) (`build/signoff/faithfuldelay`); do not edit by hand.*

| attenuator block alone, extracted | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| worst return loss at p, every code (dB) | -24.69 | -22.35 | -23.48 | -23.68 | -22.96 |
| worst return loss at q, code 0 (dB) | -24.25 | -22.08 | -23.16 | -25.85 | -24.27 |
| worst return loss at q, every code (dB) | -24.25 | -22.08 | -23.16 | -24.33 | -23.63 |
| loss at 18 GHz, code 0 (dB) | 1.317 | 1.474 | 1.383 | 1.251 | 1.347 |
| step at 10 GHz, code 1 / 2 / 4 (dB) | 0.4997 / 1.022 / 2.036 | 0.4667 / 0.9307 / 1.889 | 0.4627 / 0.9835 / 1.983 | 0.5318 / 1.072 / 2.107 | 0.5399 / 1.015 / 2.012 |
| step at 10 GHz, code 7 (dB) | 3.512 | 3.244 | 3.397 | 3.657 | 3.497 |
| worst step error at 10 GHz, codes 1-7 (%) | 2.250 | 7.780 | 7.450 | 7.220 | 7.980 |
| step rise against 5 GHz over the band, codes 1-7, least / most (dB) | -0.0015 / 0.0185 | -0.0018 / 0.0241 | -0.0024 / 0.0236 | -0.0023 / 0.0136 | -0.0006 / 0.0210 |
| group-delay spread over the codes (ps) | 0.2430 | 0.2120 | 0.2640 | 0.2210 | 0.1750 |
| input P1dB at 10 GHz, lowest of codes 0, 4 and 7 (dBm; 16 is the staircase's last level, a lower bound) | 16 | 16 | 16 | 16 | 16 |
| slowest gate (ns) | 0.8128 | 0.8512 | 0.8210 | 0.7837 | 0.7899 |
<!-- end generated: atten -->

Untrimmed (T = 0, the specification's rows) and trimmed (bench `trim`), each extracted. The
trimmed amplitude error puts each state at its own corner's trim code; the trimmed relative
delay, residual, loss and match are the worse of that table and the tt table:

<!-- generated: trim (benches/datasheet_tables.py) -->
*Generated by `benches/datasheet_tables.py` from the clean-clone CI run of commit d5bba87 (2026-12-25, .ci/run with an empty HOME, 93 min 34 s; five corners, 30 mismatch samples, every drawn cell extracted) (`build/signoff/faithfuldelay`); do not edit by hand.*

| figure (extracted) | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| RMS amplitude error (dB), untrimmed / trimmed | 1.529 / 0.5860 | 1.622 / 0.6800 | 1.594 / 0.6050 | 1.466 / 0.5910 | 1.491 / 0.5990 |
| RMS amplitude error with the tt table (dB) | 0.5860 | 0.7440 | 0.6670 | 0.6390 | 0.5860 |
| relative delay at 10 GHz, code 31 against 0 (ps), untrimmed / trimmed | 98.29 / 98.30 | 104.1 / 104.0 | 103.6 / 103.5 | 92.92 / 92.96 | 93.32 / 93.38 |
| group-delay residual (ps), untrimmed / trimmed | 0.5182 / 0.5233 | 0.9090 / 0.8212 | 0.7301 / 0.6891 | 0.6777 / 0.7544 | 0.8192 / 0.8641 |
| insertion loss, largest (dB), untrimmed / trimmed | 14.74 / 14.74 | 16.70 / 16.70 | 15.39 / 15.39 | 13.99 / 13.99 | 15.21 / 15.21 |
| S11, largest (dB), untrimmed / trimmed | -14.66 / -15.86 | -12.60 / -12.88 | -13.20 / -13.96 | -16.73 / -16.92 | -15.48 / -16.19 |
| S22, largest (dB), untrimmed / trimmed | -16.57 / -19.37 | -14.62 / -17.01 | -15.39 / -18.01 | -17.23 / -18.80 | -16.52 / -18.67 |
| codes whose trim differs from the tt table | 0 | 7 | 6 | 4 | 3 |

Trim table at tt (the trim bench's, extracted): delay code and its trim code.

| delay code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| 0-7 | 6 | 6 | 6 | 6 | 6 | 5 | 5 | 5 |
| 8-15 | 5 | 5 | 4 | 4 | 4 | 4 | 3 | 3 |
| 16-23 | 3 | 3 | 3 | 3 | 2 | 2 | 2 | 2 |
| 24-31 | 1 | 1 | 1 | 1 | 1 | 0 | 0 | 0 |
<!-- end generated: trim -->

![S21 of the 32 states, untrimmed and trimmed](datasheet/trim.png)

## Specification rows

Typical is the tt corner; worst is the corner whose figure lies nearest the limit, with the code
and frequency where the sparams post script names them. Loss and match are taken at every sweep
point from 4.95 to 18.05 GHz (50 MHz beyond each band edge), group-delay figures at the
midpoints from 5.0 to 18.0 GHz (rf/ttd.py). Status is signoff's, from the run's own table.
All errors are untrimmed.

<!-- generated: spec (benches/datasheet_tables.py) -->
*Generated by `benches/datasheet_tables.py` from the clean-clone CI run of commit d5bba87 (2026-12-25, .ci/run with an empty HOME, 93 min 34 s; five corners, 30 mismatch samples, every drawn cell extracted) (`build/signoff/faithfuldelay`); do not edit by hand.*

| row | limit | typical (tt) | worst corner | status (signoff) | view |
|---|---|---|---|---|---|
| group delay at 10 GHz, code 31 against code 0 | at least 90 ps | 98.29 ps | 92.92 ps (ff_cold) | met | extracted |
| RMS over the 32 states of the group-delay residual about the best straight line through code 0, fitted at each frequency; worst frequency from 5 to 18 GHz | at most 1.5 ps | 0.5182 ps | 0.9090 ps (ss_hot, code 24, 6.30 GHz) | met | extracted |
| largest loss, -20 log\|S21\|, in any state from 5 to 18 GHz | at most 18 dB | 14.74 dB | 16.70 dB (ss_hot, code 31, 18.05 GHz) | met | extracted |
| largest S11 in any state from 5 to 18 GHz | at most -10 dB | -14.66 dB | -12.60 dB (ss_hot, code 16, 4.95 GHz) | met | extracted |
| largest S22 in any state from 5 to 18 GHz | at most -10 dB | -16.57 dB | -14.62 dB (ss_hot, code 6, 7.25 GHz) | met | extracted |
| input 1 dB compression point at 10 GHz in code 15, from a transient (specified on the schematic; signoff runs the extracted cells once drawn) | at least 5 dBm | 10.44 dBm | 6.892 dBm (ff_hot) | met | extracted |
| latch strobe to S21 phase at 5 GHz within 3 degrees of final, worst code change at trim 0 and with each code at its tt-table trim, on transistors with the logic in d_cosim | at most 10 ns | 2.242 ns | 2.515 ns (ff_hot) | met | extracted |
| idle current of the transistors from a transient, plus the standard-cell leakage figure divided by vdd | at most 1 uA | 0.09559 uA | tt only | met | extracted |
| whole-circuit transient (bench switching's one chain transient): a 5 GHz tone from 50 ohm while the logic loads codes 0, 1, 16 and 31; largest gap between each phase-delay change and the .ac phase delay at 5 GHz | at most 1 ps | 0.06160 ps | 0.07440 ps (ss_hot) | met | extracted |
| real-number model against the transistors, group delay at 10 GHz, all 32 states, model fed from block runs at the same corner | at most 0.5 ps | 5.3e-05 ps | 9.9e-05 ps (ff_hot) | met | model against extracted |
| stretch: RMS amplitude error about the 32-state mean, worst frequency from 5 to 18 GHz | at most 2 dB | 1.529 dB | 1.622 dB (ss_hot, code 31, 18.05 GHz) | met (stretch) | extracted |
<!-- end generated: spec -->

### Figures at each corner

Rows of values.csv, and from the benches' logs: the LSB (the relative delay divided by 31), the
gain at -10 dBm (gss_db in each corner's compression log), the worst change of the switching
time (the largest settle_A_B_ns in each corner's switching log), the series on-resistance
(series_ron_ohm, bench `vt`) and the idle supply current (idd_ua, bench `supply`: transistors,
the worst of four states at trim 0 and four at their tt-table trims, plus the standard-cell
leakage at the Liberty nearest the corner, benches/leakage.sh). At ff_hot the kit has no
fast-process Liberty at 125 C, so the standard-cell share is read from the slow 1.35 V, 125 C
Liberty. That leaves out the fast process's leakage, so the ff_hot figure is a lower bound. The
state of each code at tt (delay, error against k x 3.125 ps, |S21|, worst S11 and S22) is in
`docs/sim/state_table.md` (`make sim`, extracted, tt).

<!-- generated: corners (benches/datasheet_tables.py) -->
*Generated by `benches/datasheet_tables.py` from the clean-clone CI run of commit d5bba87 (2026-12-25, .ci/run with an empty HOME, 93 min 34 s; five corners, 30 mismatch samples, every drawn cell extracted) (`build/signoff/faithfuldelay`); do not edit by hand.*

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| supply, temperature | 1.2 V, 27 C | 1.08 V, 125 C | 1.08 V, -40 C | 1.32 V, -40 C | 1.32 V, 125 C |
| relative delay at 10 GHz, code 31 against 0 (ps) | 98.29 | 104.1 | 103.6 | 92.92 | 93.32 |
| LSB = relative delay / 31 (ps) | 3.171 | 3.358 | 3.342 | 2.997 | 3.010 |
| group-delay residual (ps) | 0.5182 | 0.9090 | 0.7301 | 0.6777 | 0.8192 |
| insertion loss, largest (dB) | 14.74 | 16.70 | 15.39 | 13.99 | 15.21 |
| S11, largest (dB) | -14.66 | -12.60 | -13.20 | -16.73 | -15.48 |
| S22, largest (dB) | -16.57 | -14.62 | -15.39 | -17.23 | -16.52 |
| RMS amplitude error (dB) | 1.529 | 1.622 | 1.594 | 1.466 | 1.491 |
| input P1dB, 10 GHz, code 15 (dBm) | 10.44 | 10.10 | 12.10 | 10.19 | 6.892 |
| gain at 10 GHz, code 15, -10 dBm, transient (dB) | -7.655 | -9.173 | -8.222 | -7.059 | -7.968 |
| switching time (ns), worst change | 2.242 (10/0 to 31/0) | 2.391 (21/0 to 0/0) | 2.479 (21/0 to 0/0) | 2.236 (10/0 to 31/0) | 2.515 (10/4 to 31/0) |
| whole-circuit tone agreement (ps) | 0.06160 | 0.07440 | 0.07010 | 0.05970 | 0.06380 |
| slowest switch gate (ns) | 0.8765 | 0.9520 | 0.9206 | 0.8276 | 0.8371 |
| idle supply current (uA; ff_hot a lower bound) | 0.09559 | 0.2078 | 0.02741 | 0.3481 | 3.378 |
<!-- end generated: corners -->

## Mismatch

30 seeded mismatch samples at tt, the S-parameter rows, extracted; every sample must hold. Mean
and sample standard deviation are computed from the 30 rows of each in values.csv.

<!-- generated: mismatch (benches/datasheet_tables.py) -->
*Generated by `benches/datasheet_tables.py` from the clean-clone CI run of commit d5bba87 (2026-12-25, .ci/run with an empty HOME, 93 min 34 s; five corners, 30 mismatch samples, every drawn cell extracted) (`build/signoff/faithfuldelay`); do not edit by hand.*

| figure | least | greatest | mean | sigma | limit | status (signoff) |
|---|---|---|---|---|---|---|
| relative delay (ps) | 98.27 | 98.31 | 98.29 | 0.013 | at least 90 ps | met |
| delay residual (ps) | 0.5091 | 0.5251 | 0.5176 | 0.0044 | at most 1.5 ps | met |
| insertion loss (dB) | 14.73 | 14.76 | 14.74 | 0.0073 | at most 18 dB | met |
| input match (dB) | -14.70 | -14.62 | -14.66 | 0.021 | at most -10 dB | met |
| output match (dB) | -16.62 | -16.52 | -16.57 | 0.027 | at most -10 dB | met |
| atten return loss p (dB) | -24.76 | -24.64 | -24.69 | 0.033 | at most -22 dB | met |
| atten return loss q0 (dB) | -24.32 | -24.20 | -24.25 | 0.034 | at most -22 dB | met |
| atten return loss q (dB) | -24.32 | -24.20 | -24.25 | 0.034 | at most -18 dB | met |
| atten loss 18g (dB) | 1.314 | 1.324 | 1.319 | 0.0026 | at most 1.5 dB | met |
| atten step accuracy (%) | 1.540 | 6.920 | 3.214 | 1.6 | at most 5 % | missed |
| atten step rise min (dB) | -0.002850 | -0.001320 | -0.002147 | 4.5e-04 | at least 0 dB | missed |
| atten step rise max (dB) | 0.01570 | 0.01820 | 0.01703 | 7.4e-04 | at most 0.3 dB | met |
| atten delay spread (ps) | 0.2320 | 0.2570 | 0.2473 | 0.0070 | at most 0.3 ps | met |
| atten body voltage (mV) | 0 | 0 | 0 | 0 | at most 50 mV | met |
<!-- end generated: mismatch -->

## Block budgets and project rows

The project's own rows: the architecture's block budgets (each switch block alone, the CLC unit,
the coil model, the idle lanes, the gate drive), the model's agreement, the control logic's flow
and benches, and the whole chain's stretch targets (printed, gating nothing). A budget row that
is missed is open in `signoff/pending` with its figure and attempts.

<!-- generated: project (benches/datasheet_tables.py) -->
*Generated by `benches/datasheet_tables.py` from the clean-clone CI run of commit d5bba87 (2026-12-25, .ci/run with an empty HOME, 93 min 34 s; five corners, 30 mismatch samples, every drawn cell extracted) (`build/signoff/faithfuldelay`); do not edit by hand.*

| row | limit | typical (tt) | worst corner | status (signoff) | view |
|---|---|---|---|---|---|
| `logic_failures` | at most 0 | 0 | 0 (tt) | met | RTL |
| `logic_cases` | at least 300 | 613 | 613 (tt) | met | RTL |
| `spdt_return_loss` | at most -22 dB | -25.56 dB | -22.49 dB (ss_hot) | met | extracted |
| `dpdt_return_loss` | at most -22 dB | -18.67 dB | -18.16 dB (ss_hot) | missed | extracted |
| `spdt_loss_18g` | at most 1.5 dB | 0.9004 dB | 1.125 dB (ss_hot) | met | extracted |
| `dpdt_loss_18g` | at most 1.5 dB | 1.554 dB | 1.810 dB (ss_hot) | missed | extracted |
| `spdt_node_capacitance` | at most 75 fF | 56.96 fF | 57.69 fF (ss_hot) | met | extracted |
| `dpdt_node_capacitance` | at most 75 fF | 101.9 fF | 103.2 fF (ss_hot) | missed | extracted |
| `spdt_throw_asymmetry` | at most 0.2 ps | 1.5e-04 ps | 2.8e-04 ps (ss_hot) | met | extracted |
| `dpdt_path_asymmetry` | at most 0.2 ps | 0.01906 ps | 0.01906 ps (tt) | met | extracted |
| `spdt_body_voltage` | at most 50 mV | 7.0e-05 mV | 1.2e-04 mV (ss_hot) | met | extracted |
| `dpdt_body_voltage` | at most 50 mV | 7.0e-05 mV | 1.2e-04 mV (ss_hot) | met | extracted |
| `model_body_voltage` | at most 50 mV | 7.0e-05 mV | 1.2e-04 mV (ss_hot) | met | model against extracted |
| `model_block_body_voltage` | at most 50 mV | 7.0e-05 mV | 1.2e-04 mV (ss_hot) | met | model against extracted |
| `model_trim_body_voltage` | at most 50 mV | 7.0e-05 mV | 1.2e-04 mV (ss_hot) | met | model against extracted |
| `model_trim_agreement` | at most 0.5 ps | 7.0e-06 ps | 5.6e-05 ps (ff_hot) | met | model against extracted |
| `model_switching_body_voltage` | at most 50 mV | 7.0e-05 mV | 1.2e-04 mV (ss_hot) | met | model against extracted |
| `model_switching_error` | at most 0.5 ns | 0.1107 ns | 1.375 ns (ss_cold) | missed | model against extracted |
| `model_gd_offgrid` | at most 0.02 ps | 2.2e-04 ps | 3.0e-04 ps (ss_hot) | met | model against extracted |
| `chain_body_voltage` | at most 50 mV | 7.0e-05 mV | 1.2e-04 mV (ss_hot) | met | extracted |
| `unit_return_loss` | at most -25 dB | -34.20 dB | -30.63 dB (ff_cold) | met | extracted |
| `unit_delay` | at least 3.09 ps and at most 3.19 ps | 3.143 ps | tt only | met | extracted |
| `spdt_p1db` | at least 10 dBm | 12.26 dBm | 10.23 dBm (ff_hot) | met | extracted |
| `dpdt_p1db` | at least 10 dBm | 10.51 dBm | 7.900 dBm (ff_hot) | missed | extracted |
| `gate_time_constant` | at most 1.2 ns | 0.8765 ns | 0.9520 ns (ss_hot) | met | extracted |
| `spdt_idle_current` | at most 20 nA | 6.378 nA | tt only | met | extracted |
| `dpdt_idle_current` | at most 20 nA | 12.67 nA | tt only | met | extracted |
| `idle_lane_16` | at most -40 dB | -45.28 dB | -40.46 dB (ss_hot) | met | extracted |
| `idle_lane_8` | at most -40 dB | -39.11 dB | -34.80 dB (ss_hot) | missed | extracted |
| `coil_q_5g` | at least 9.9 and at most 10.1 | 9.935 | 9.935 (tt) | met | coil model |
| `coil_q_10g` | at least 9.9 and at most 10.1 | 9.959 | 9.959 (tt) | met | coil model |
| `coil_q_18g` | at least 9.9 and at most 10.1 | 10.04 | 10.04 (tt) | met | coil model |
| `coil_r_operating_point` | at least 0.5 mOhm and at most 2 mOhm | 1.042 mOhm | 1.042 mOhm (tt) | met | coil model |
| `coil_l_5g` | at least 154.69 pH and at most 157.81 pH | 157.6 pH | 157.6 pH (tt) | met | coil model |
| `coil_l_10g` | at least 154.69 pH and at most 157.81 pH | 155.0 pH | 155.0 pH (tt) | met | coil model |
| `coil_l_18g` | at least 154.69 pH and at most 157.81 pH | 157.6 pH | 157.6 pH (tt) | met | coil model |
| `atten_return_loss_p` | at most -22 dB | -24.69 dB | -22.35 dB (ss_hot) | met | extracted |
| `atten_return_loss_q0` | at most -22 dB | -24.25 dB | -22.08 dB (ss_hot) | met | extracted |
| `atten_return_loss_q` | at most -18 dB | -24.25 dB | -22.08 dB (ss_hot) | met | extracted |
| `atten_loss_18g` | at most 1.5 dB | 1.317 dB | 1.474 dB (ss_hot) | met | extracted |
| `atten_step_accuracy` | at most 5 % | 2.250 % | 7.980 % (ff_hot) | missed | extracted |
| `atten_step_rise_min` | at least 0 dB | -0.001550 dB | -0.002430 dB (ss_cold) | missed | extracted |
| `atten_step_rise_max` | at most 0.3 dB | 0.01852 dB | 0.02412 dB (ss_hot) | met | extracted |
| `atten_delay_spread` | at most 0.3 ps | 0.2430 ps | 0.2640 ps (ss_cold) | met | extracted |
| `atten_p1db` | at least 10 dBm | 16 dBm | 16 dBm (tt) | met | extracted |
| `atten_gate_time_constant` | at most 1.2 ns | 0.8128 ns | 0.8512 ns (ss_hot) | met | extracted |
| `atten_body_voltage` | at most 50 mV | 0 mV | 0 mV (tt) | met | extracted |
| `trimmed_amplitude_error` | at most 0.8 dB | 0.5860 dB | 0.6800 dB (ss_hot) | met | extracted |
| `tt_table_amplitude_error` | at most 1 dB | 0.5860 dB | 0.7440 dB (ss_hot) | met | extracted |
| `trimmed_residual` | at most 1.5 ps | 0.5233 ps | 0.8641 ps (ff_hot) | met | extracted |
| `trimmed_loss` | at most 18 dB | 14.74 dB | 16.70 dB (ss_hot) | met | extracted |
| `trimmed_input_match` | at most -10 dB | -15.86 dB | -12.88 dB (ss_hot) | met | extracted |
| `trimmed_output_match` | at most -10 dB | -19.37 dB | -17.01 dB (ss_hot) | met | extracted |
| `trimmed_relative_delay` | at least 90 ps | 98.30 ps | 92.96 ps (ff_cold) | met | extracted |
| `tt_table_current` | at most 0 | 0 | tt only | met | extracted |
| `trim_body_voltage` | at most 50 mV | 7.1e-05 mV | 1.2e-04 mV (ss_hot) | met | extracted |
| `chain_loss_target` | at most 15 dB | 14.74 dB | 16.70 dB (ss_hot, code 31, 18.05 GHz) | missed (stretch) | extracted |
| `chain_input_match_target` | at most -14 dB | -14.66 dB | -12.60 dB (ss_hot, code 16, 4.95 GHz) | missed (stretch) | extracted |
| `chain_output_match_target` | at most -14 dB | -16.57 dB | -14.62 dB (ss_hot, code 6, 7.25 GHz) | met (stretch) | extracted |
| `chain_p1db_target` | at least 7 dBm | 10.44 dBm | 6.892 dBm (ff_hot) | missed (stretch) | extracted |
| `chain_delay_target` | at least 92 ps | (not at tt) | 92.92 ps (ff_cold) | met (stretch) | extracted |
| `chain_supply_target` | at most 0.25 uA | 0.09559 uA | tt only | met (stretch) | extracted |
| `supply_current_corners` | at most 1 uA | 0.09559 uA | at least 3.378 uA (ff_hot) | missed (stretch) | extracted |
| `chain_switching_target` | at most 8 ns | 2.242 ns | 2.515 ns (ff_hot) | met (stretch) | extracted |
| `switch_vt` | at least 0.28 V | 0.4390 V | 0.3092 V (ff_hot) | met | extracted |
| `ctrl_setup_slack_slow` | at least 0 ns | 0.6967 ns | tt only | met | routed fd_ctrl |
| `ctrl_hold_slack_slow` | at least 0 ns | 0.7883 ns | tt only | met | routed fd_ctrl |
| `ctrl_setup_slack_fast` | at least 0 ns | 1.341 ns | tt only | met | routed fd_ctrl |
| `ctrl_hold_slack_fast` | at least 0 ns | 0.3033 ns | tt only | met | routed fd_ctrl |
| `ctrl_sdc_warnings` | at most 0 | 0 | tt only | met | routed fd_ctrl |
| `ctrl_electrical_violations` | at most 0 | 0 | tt only | met | routed fd_ctrl |
| `ctrl_drc` | at most 0 | 0 | tt only | met | routed fd_ctrl |
| `ctrl_route_drc` | at most 0 | 0 | tt only | met | routed fd_ctrl |
| `ctrl_antenna` | at most 0 | 0 | tt only | met | routed fd_ctrl |
| `ctrl_cells` | at most 60 | 58 | tt only | met (stretch) | routed fd_ctrl |
| `gate_level_failures` | at most 0 | 0 | tt only | met | routed fd_ctrl |
| `gate_level_cases` | at least 613 | 613 | tt only | met | routed fd_ctrl |
<!-- end generated: project -->

## Real-number model

`model/fd_ttd_rnm.sv` (with `rtl/fd_ctrl.sv`) is a SystemVerilog model for array-level
simulation: the same pins as the macro's control (SCLK, SDI, LE, RST_N, SDO), fd_ctrl itself
inside, and for the held code and trim (`code`, `trim`): `gd_ps` (group delay at 10 GHz),
`s21_db` and `s21_deg` (S21 at 10 GHz) and `settle_ns` (after the last LE, the time for S21's
phase at 5 GHz to come within 3 degrees of final, after every frame: a delay change, a trim
change or both). Its functions give every state's S21, S11 and S22 at each table frequency
and its group delay at each 100 MHz point from 5.0 to 18.0 GHz.

- **Blocks.** It reads scattering tables (plusarg `+blocks=DIR`) of the SPDT block (both
  states), the DPDT block (the four states x = la xor lb) and each section's two lanes, written
  by the `model` bench from block runs of the extracted cells at one corner, 4.95-18.05 GHz in
  50 MHz steps; for its switching, the table switch.tab of each block change (bench
  `switching`). `make model` writes the tables at tt to
  `build/model/spec/model/tt/blocks/`, with the model's 32 states in `model_states.txt` (code,
  frequency, group delay, |S21|, arg S21, |S11|, |S22|).
- **Attenuator.** The attenuator block's table in each of its 8 trim codes (bench `model`, the
  extracted cell between its coils) is joined after the output SPDT at the held trim; the 32
  states are formed at trim 0, as the specification's rows are measured, and a trimmed state
  when it is held. Bench `model_trim` simulates eight trimmed states of the chain and prints the
  model's largest group-delay, |S21| and phase errors on them (`trim_gd_error_ps`,
  `trim_s21_error_db`, `trim_phase_error_deg`; printed, no row; its bodies are row
  `model_trim_body_voltage`).
- **Cascade.** The twelve blocks of a state are joined as two-ports whose ports are lane pairs
  (Redheffer star product, equivalent to the product of transfer matrices without inverting a
  nearly singular DPDT transmission), so the reflections between blocks and the idle lanes'
  paths are in the model; nothing is fitted per state. Group delay is -d(phase)/d(omega) from
  the points 50 MHz either side, as the extraction takes it (review finding DR8).
- **Agreement.** Against the whole chain simulated in all 32 codes at 9.95 and 10.05 GHz at the
  same corner (row `model_agreement`, limit 0.5 ps), and off the tables' grid with the blocks
  interpolated midway between points (row `model_gd_offgrid`, limit 0.02 ps): the table below.
  A model that drops the reflections between blocks is off by about 0.9 ps at ss_hot (the
  planted fault tests/faults/model_no_reflections.patch, which the row catches).
- **Switching.** After LE the logic moves L and X (1.075 ns to their mid-swing, as bench
  `switching` has it). Each moving switch block follows its change as a mix of its old and new
  states, H(t) = e(t) H_old + n(t) H_new, with complex weights measured at the corner: the block
  alone in 50 ohm goes through the change with a 5 GHz tone in quadrature (bench
  `switching`). The attenuator is the seventh such block: it goes through all 56 changes of its
  trim code, and since its one path is never cut, its weights are e = 1 - a, n = a with
  H(t) = (1 - a) H_old + a H_new. In the chain each block's weights reach RFB after the chain's delay from
  that block, and S21 at 5 GHz is the multilinear mix of the chain's old and new block states. The
  model reads it as the switching bench reads the transistors (a one-period DFT against the
  source, its image term included), and a change has settled when its phase stays within 3
  degrees; the 992 code changes at trim 0 and the 992 in the calibrated mode (each code at its
  trim from the tt table) are ranked by that test. Against the chain simulated on the
  transistors in bench `switching`'s one transient, every change it loads: the DR1 changes at
  trim 0 and calibrated, the change between the modes, a trim-only change and the model's worst
  change of either mode (row `model_switching_error`, limit 0.5 ns): the table below. The
  blocks' delays to RFB are taken at trim 0 (the attenuator's group delay moves by 0.25 ps over
  its codes, under the model's 10 ps grid). Known limit: a block part on is only a
  mix of its two states, so what it reflects while its series devices turn on is missing; where
  the turn-on is slow (the slow cold corner) the model's worst change need not be the slowest
  on the transistors (docs/review.md, DR1).

<!-- generated: model (benches/datasheet_tables.py) -->
*Generated by `benches/datasheet_tables.py` from the clean-clone CI run of commit d5bba87 (2026-12-25, .ci/run with an empty HOME, 93 min 34 s; five corners, 30 mismatch samples, every drawn cell extracted) (`build/signoff/faithfuldelay`); do not edit by hand.*

| model figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| largest group-delay difference at 10 GHz against the chain (ps), code | 5.3e-05, 0 | 5.0e-05, 25 | 5.0e-05, 18 | 6.2e-05, 5 | 9.9e-05, 26 |
| the same off the tables' grid (ps), code, frequency | 2.2e-04, 30, 17.975 GHz | 3.0e-04, 24, 6.525 GHz | 2.8e-04, 24, 6.825 GHz | 1.9e-04, 22, 17.975 GHz | 1.8e-04, 6, 17.975 GHz |
| largest body voltage of the model bench's operating points (mV) | 7.0e-05 | 1.2e-04 | 6.9e-05 | 6.9e-05 | 1.1e-04 |
| settling time, largest model-transistor difference (ns), change (code/trim) | 0.1107, 15/0 to 0/6 | 0.1541, 21/0 to 0/0 | 1.375, 15/3 to 15/4 | 0.1909, 31/0 to 0/6 | 0.2094, 1/6 to 0/6 |
| model's worst change of the 1,984 (992 at trim 0, 992 calibrated) | 10/0 to 31/0 | 24/1 to 13/4 | 0/0 to 21/0 | 10/0 to 31/0 | 10/4 to 31/0 |
| its settling time, model / transistors (ns) | 2.226 / 2.242 | 2.366 / 2.317 | 2.398 / 2.447 | 2.273 / 2.236 | 2.465 / 2.515 |
<!-- end generated: model -->

## Control logic: flow and gate level

fd_ctrl is built once by the OpenROAD flow scripts on sg13g2_stdcell (`flow/build.sh`, `make
flow_build`: 110 x 110 um block) and checked on its routed layout with OpenRCX parasitics, one
stdcell corner a session (bench `flow`: slow 1.08 V 125 C, fast 1.32 V -40 C, flow/fd_ctrl.sdc).
The flow's `make lvs` compares nothing as installed; in its place fd_ctrl's own bench runs on the
build's routed netlist with the kit's standard-cell models and the routed design's delays at the
slow and fast corners (bench `gate_level`; Icarus runs no timing checks, so timing rests on the
flow bench). The R2-1 rule (no SCLK rise within 10 ns after LE rises) is the holding register's
hold check in the SDC. A planted swap of two X outputs in the RTL (tests/faults/x_swap.patch) is
caught by the RTL bench (row `logic_failures`).

<!-- generated: logic (benches/datasheet_tables.py) -->
*Generated by `benches/datasheet_tables.py` from the clean-clone CI run of commit d5bba87 (2026-12-25, .ci/run with an empty HOME, 93 min 34 s; five corners, 30 mismatch samples, every drawn cell extracted) (`build/signoff/faithfuldelay`); do not edit by hand.*

| figure | value |
|---|---|
| setup slack, slow stdcell corner (ns) | 0.6967 |
| hold slack, slow (ns) | 0.7883 |
| setup slack, fast stdcell corner (ns) | 1.341 |
| hold slack, fast (ns) | 0.3033 |
| check_setup warnings | 0 |
| slew, capacitance, fanout violations | 0 |
| DRC violations (flow's KLayout deck, density and coverage aside) | 0 |
| density and fill-coverage items (chip-level rules) | 15 |
| router violations | 0 |
| antenna nets | 0 |
| cells | 58 |
| RTL bench: failures, cases | 0 in 613 |
| gate-level bench (routed netlist, slow and fast delays): failures, cases | 0 in 613 |
<!-- end generated: logic -->

## Area and layout

The drawn core is the six switch cells and the attenuator cell with their drivers and gate
resistors (`layout/switch_cells.py` and `layout/atten_cell.py`, the kit's PCells); the coils (Q
= 10), CLC units and lane wires are lumped models outside it, as the specification has them, so
the macro's whole outline is not drawn (the README's floorplan places them). Each cell has its
own sign-off run (kind analog: DRC, LVS, extraction and its block's return loss at five
corners). Signoff's LVS stops at the isolbox, which its device table lacks: that item is open as
a `tool:` row in `signoff/pending`, and layout/lvs.sh (the kit's KLayout deck with the isolbox
tie) stands in and matches for all three cells (`make layout`). The DPDT's block row (return
loss) is open with its attempts. The seven cells of the core, two SPDT, four DPDT and the
attenuator, take two, four and one times the areas below: 46,957 um2.

<!-- generated: area (benches/datasheet_tables.py) -->
*Generated by `benches/datasheet_tables.py` from the clean-clone CI run of commit d5bba87 (2026-12-25, .ci/run with an empty HOME, 93 min 34 s; five corners, 30 mismatch samples, every drawn cell extracted) (`build/signoff/faithfuldelay`); do not edit by hand.*

| cell | area | wiring capacitance | DRC | LVS | extraction | block row | verdict of its own run |
|---|---|---|---|---|---|---|---|
| fd_spdt_sw | 2,905.9 um2 | 140.0 fF | pass | open | pass | pass | OPEN |
| fd_dpdt_sw | 7,597.1 um2 | 370.7 fF | pass | open | pass | open | OPEN |
| fd_atten_sw | 10,757.0 um2 | 318.3 fF | pass | open | pass | pass | OPEN |
<!-- end generated: area -->

![fd_spdt_sw layout](layout/fd_spdt_sw.png)

![fd_dpdt_sw layout](layout/fd_dpdt_sw.png)

![fd_atten_sw layout](layout/fd_atten_sw.png)

## Plots

Made by `benches/datasheet_plots.py` (the generator; the PNG files carry its name in their
footer and metadata) from the Touchstone files and logs of the run that the generated tables
name ("full run" below); each title names the corner and says extracted.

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

S21 phase at 5 GHz after LE for the worst of the ten code changes at tt (10 to 31, a -120.8
degree step), and its offset from the final phase (a sliding one-period DFT: each point ends
its 200 ps window), extracted, fd_ctrl in d_cosim (full run, bench `switching`, which writes
the worst change's waveform to switching_worst.txt).

The amplitude trim's plot (|S21| of the 32 states at trim 0 and each at its trim code, tt,
extracted; full run, bench `trim`) is in the section Amplitude trim above.

## Regenerating

- The 32 Touchstone files at tt: `make sim` (draws and extracts the three drawn cells, then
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
