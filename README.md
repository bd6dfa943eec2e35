# FaithfulDelay

FaithfulDelay is a 5-bit passive true-time-delay macro for each receive channel of a
5-18 GHz phased array, on IHP SG13G2: 32 states in 3.125 ps steps up to 96.9 ps of relative
delay, 50 ohm ports, 1.08-1.32 V, -40 to 125 C, no static current. A lane-swapping
series-shunt chain: an input SPDT picks one of two lanes, four DPDT switches cross or pass the
lanes between five binary delay sections of 1, 2, 4, 8 and 16 CLC units, and an output SPDT
takes the final lane. Every path crosses six series switches; the path is bidirectional.
A serial register (fd_ctrl) sets all nine switch controls at once on a latch strobe.

```
                 lane 1 ┌ 1u ┐        ┌ 2u ┐        ┌ 4u ┐        ┌ 8u ┐        ┌ 16u ┐
RFA ─┤SPDT in├──────────┤    ├┤DPDT0├┤    ├┤DPDT1├┤    ├┤DPDT2├┤    ├┤DPDT3├┤     ├─────────┤SPDT out├─ RFB
                 lane 0 └ref ┘        └ref ┘        └ref ┘        └ref ┘        └ ref ┘
      sel=L0          cross X0=L0^L1  X1=L1^L2      X2=L2^L3      X3=L3^L4            sel=L4
SCLK SDI LE RST_N ─┤fd_ctrl: 5-bit shift register, 9-bit holding register on LE├─ SDO, L[4:0], X[3:0]
```

## Results

Every figure is **schematic** (transistors and kit devices, ideal coils; no layout is drawn
yet, so nothing is extracted) and comes from the run `signoff run signoff/faithfuldelay.toml`
of 2026-12-22 on this project's commit of that date (five corners, 30 mismatch samples),
copied from its `spec/values.csv`. The specification asks the S-parameter rows on the
extracted netlist: they are open until the layout exists (see `signoff/pending`).

| row | limit | tt | worst corner | marked |
|---|---|---|---|---|
| relative group delay at 10 GHz, code 31 against code 0 | >= 90 ps | 97.38 ps | 92.46 ps (ff_cold) | schematic |
| group-delay residual, RMS over 32 states, worst frequency | <= 1.5 ps | 0.518 ps | 1.06 ps (ss_hot) | schematic |
| insertion loss, any state, 5-18 GHz | <= 18 dB | 11.01 dB | 12.62 dB (ss_hot) | schematic |
| S11, any state, 5-18 GHz | <= -10 dB | -14.9 dB | -12.7 dB (ss_hot) | schematic |
| S22, any state, 5-18 GHz | <= -10 dB | -15.39 dB | -13.93 dB (ss_hot) | schematic |
| input P1dB at 10 GHz, code 15 | >= +5 dBm | 9.85 dBm | 6.67 dBm (ff_hot) | schematic |
| latch strobe to S21 phase within 3 degrees at 5 GHz | <= 10 ns | 3.005 ns | 3.76 ns (ss_cold) | schematic |
| supply current (tt, 27 C only) | <= 1 uA | 0.063 uA | (tt only) | schematic |
| whole-circuit tone: phase-delay change against .ac | <= 1 ps | 0.0442 ps | 0.0486 ps (ss_hot) | schematic |
| RMS amplitude error (stretch) | <= 2 dB | 1.46 dB | 1.54 dB (ss_hot) | schematic |
| model against transistors, group delay at 10 GHz | <= 0.5 ps | not built (model, third step) | | pending |

Mismatch, 30 seeded samples at tt (same run): relative delay 97.35-97.43 ps, residual at most
0.529 ps, loss at most 11.03 dB, S11 at most -14.87 dB, S22 at most -15.35 dB: all within the
limits. The state table and group-delay plot of the main job are in `docs/sim/`
(made by `make sim`).


## Set-up and use

The machine needs ngspice 45, Icarus Verilog, Yosys, OpenSTA, the IHP SG13G2 kit under
`$PDK_ROOT`, and **`signoff`**, the project's sign-off command, which this project needs and
does not contain. Python packages: `python3 -m pip install -r requirements.txt`.

- `make sim` — the main job: the S-parameter bench at typical (32 codes, 4.95-18.05 GHz),
  its figures, the state table `docs/sim/state_table.md` and the plot `docs/sim/group_delay.png`.
- `make test` — the tests: pytest on the extraction module, then `signoff run
  signoff/faithfuldelay.toml` (every bench at the five corners and 30 mismatch samples).

`signoff run` ends with one verdict line. **Only `SIGNOFF PASS` is signed off.** `SIGNOFF OPEN`
means every failure is on the list of open items, `signoff/pending`, which CI prints.

## Files

| where | what |
|---|---|
| `ip/` | one block a file: fd_coil (lumped coil, Q = 10), fd_clc (CLC unit), fd_lines, fd_gate_bias, the drawn leaves fd_spdt_sw and fd_dpdt_sw, the blocks fd_spdt and fd_dpdt (cells with their matching coils), fd_core (the chain) |
| `rtl/fd_ctrl.sv`, `tb/` | the control logic and its self-checking bench |
| `benches/` | ngspice decks and command benches, one a figure group; `dcosim/` builds fd_ctrl for d_cosim |
| `rf/ttd.py`, `tests/` | group delay, residual, loss, match and amplitude from Touchstone files (scikit-rf), and its tests |
| `signoff/` | the locked limits (copied unchanged), the configuration, the open items |
| `docs/` | review table, design failures, the main job's state table and plot |

## Port notes

- RF ports RFA, RFB: 50 ohm, at 0 V DC (each lane has a DC path to vss; do not apply DC).
  Bidirectional; RFA is the input in receive use.
- The switches are driven from the 1.2 V supply: 1.2 V gate drive raises the on-resistance and
  lowers compression against a higher drive, so the series devices are 120 um wide.
- Control: five bits enter MSB first on rising SCLK (at most 50 MHz). LE rises at least one
  SCLK period after the last SCLK edge of a frame, and no SCLK rising edge may come within
  10 ns after LE rises (else L and X can latch from different codes). SDO changes on falling
  SCLK, so channels can be daisy-chained with SCLK skew of up to half a period.
  RST_N (asynchronous, low) sets code 0.

## Design notes

Figures here are schematic (no layout is drawn yet) and name their run: "full run" is
the `signoff run signoff/faithfuldelay.toml` of 2026-12-22 that the results table names.

- **Switch devices.** Every RF NMOS is sg13_lv at L = 0.13 um, its body floated in an
  isolbox and tied to vss through 10 kohm rppd, its gate fed through a 4 kohm rppd from a
  CMOS inverter (fd_gate_bias). Series devices are 120 um (48 fingers of 2.5 um): Ron 5.46 ohm
  at tt and 8.23 ohm at ss_hot (`signoff sim signoff/faithfuldelay.toml vt --corner C`,
  series_ron_ohm). Shunts are 40 um: an idle port sees 16.4 ohm to ground at tt (same run,
  shunt_ron_ohm). No series device is stacked; a path crosses six.
- **Vt at ff_hot (DR2).** Constant-current Vt (100 nA x W/L at Vds = 50 mV) of the switch
  NMOS: 0.309 V at ff_hot (full run, bench `vt`). An off device with floated gate and body
  conducts once the peak swing passes about 2 Vt, which is why compression is worst at
  ff_hot: the chain's input P1dB is +6.67 dBm there (full run, limit +5 dBm).
- **Matching.** The SPDT ends carry 150 pH coils, the DPDT ends 280 pH (swept 150-400 pH at
  tt, ss_hot and ff_hot; docs/failures.md 3). A series Ron alone between 50 ohm planes
  reflects R/(100 + R): -22.4 dB for 8.23 ohm at ss_hot, which leaves 0.4 dB of the -22 dB
  block budget for the node capacitance; the budget is not met there (docs/failures.md 4), while the chain's S11 and S22
  meet the -10 dB limit at every corner.
- **Delay unit.** One CLC pi unit is 156.25 pH between two 31 fF cap_cmim (4.51 um square);
  3.139 ps at tt (full run). Sections hold 1, 2, 4, 8 and 16 units in series, with
  no shaping against dispersion.
- **Coil model (DR7).** R = Rdc + 2 pi (hertz + fd_fq) L / Q with Rdc = 1 mOhm and Q = 10;
  every .ac/.sp deck sets fd_fq = 0 and every transient the tone's frequency, so the coil has
  its loss at the tone in a transient and at each frequency in .ac.
- **Operating point.** The kit's isolbox diode gives Newton a false operating point with the
  bodies at -7.9 V; each switch cell sets its bodies with a `.nodeset` at 0 V
  (docs/failures.md 1).
- **Phase and group delay.** The whole-circuit transient and .ac agree on the phase-delay
  change within 0.044 ps at tt (full run; 0.049 ps at the worst corner, ss_hot). Phase delay at 5 GHz and group
  delay at 10 GHz differ (full run, tt, code 31: 97.34 ps phase-delay change at 5 GHz in .ac, 97.38 ps
  group delay at 10 GHz), so the two are never compared with each other.
- **Switching.** Strobe to within 3 degrees of final phase at 5 GHz: 3.005 ns at tt,
  worst over the five code changes of DR1 (full run, bench `switching`). The gate time
  constant is over its 1.2 ns budget (1.31 ns at tt, 1.70 ns at ss_hot); the specification's
  switching row is met with wide margin.

