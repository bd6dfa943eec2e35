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

Every figure names its run. **Extracted** (the signed-off view): both switch cells drawn
(`layout/switch_cells.py`) and extracted with klayout-pex (devices and wiring capacitance;
`layout/extract.sh`; the wiring is extracted once, on the kit's typical stack: klayout-pex has
no corner option, so the cap corners scale only the kit's own devices), placed back between
the lumped coils and lines. "Full run" is the clean-clone CI run of commit 6e86c3d
(2026-12-23: `make test` in a fresh clone with an empty HOME, five corners, 30 mismatch samples,
the model, flow and gate-level benches, the planted faults), figures copied from its
`build/signoff/faithfuldelay/spec/values.csv`; this issue's DPDT redraw and 3/3 um gate drivers
are in it. **Model**: the real-number model fed by block runs of the extracted cells at the same
corner. **Schematic**: the earlier schematic cells (1/2 um drivers) with the coils tuned for them
(105 pH SPDT, 190 pH DPDT), `signoff sim signoff/faithfuldelay.toml sparams --corner C
--schematic` of 2026-12-22, the S-parameter rows only; not rerun on the present schematic.

| row | limit | schematic tt | schematic worst | extracted tt | extracted worst | marked |
|---|---|---|---|---|---|---|
| relative group delay at 10 GHz, code 31 against code 0 | >= 90 ps | 96.57 ps | 91.70 ps (ff_cold) | 98.04 ps | 92.82 ps (ff_cold) | extracted |
| group-delay residual, RMS over 32 states, worst frequency | <= 1.5 ps | 0.455 ps | 1.117 ps (ss_hot) | 0.502 ps | 0.807 ps (ff_hot) | extracted |
| insertion loss, any state, 5-18 GHz | <= 18 dB | 10.69 dB | 12.35 dB (ss_hot) | 13.44 dB | 15.22 dB (ss_hot) | extracted |
| S11, any state, 5-18 GHz | <= -10 dB | -16.03 dB | -13.48 dB (ss_hot) | -15.52 dB | -13.24 dB (ss_hot) | extracted |
| S22, any state, 5-18 GHz | <= -10 dB | -16.04 dB | -13.50 dB (ss_hot) | -17.04 dB | -15.58 dB (ss_hot) | extracted |
| input P1dB at 10 GHz, code 15 (specified on the schematic) | >= +5 dBm | | | 10.49 dBm | 6.94 dBm (ff_hot) | extracted |
| latch strobe to S21 phase within 3 degrees at 5 GHz | <= 10 ns | | | 2.236 ns | 2.515 ns (ff_hot) | extracted |
| supply current (tt, 27 C only) | <= 1 uA | | | 0.0801 uA | (tt only; 2.63 uA at ff_hot, below) | extracted |
| whole-circuit tone: phase-delay change against .ac | <= 1 ps | | | 0.0567 ps | 0.0687 ps (ss_hot) | extracted |
| RMS amplitude error (stretch) | <= 2 dB | 1.452 dB | 1.521 dB (ss_hot, ss_cold) | 1.525 dB | 1.619 dB (ss_hot) | extracted |
| model against transistors, group delay at 10 GHz, 32 states | <= 0.5 ps | | | 4.8e-5 ps | 8.0e-5 ps (ff_hot) | model |
| model against transistors off the tables' grid (project) | <= 0.02 ps | | | 2.0e-4 ps | 2.7e-4 ps (ss_hot) | model |
| model against transistors, settling time of the ten switching changes (project) | <= 0.5 ns | | | 0.087 ns | 0.343 ns (ss_cold) | model |

Mismatch, 30 seeded samples at tt, extracted (full run): relative delay 98.02-98.07 ps, residual at
most 0.506 ps, loss at most 13.45 dB, S11 at most -15.47 dB, S22 at most -16.98 dB: all within
the limits. Every row of the specification is met at every corner (extracted; the model's row
by the model against the extracted chain). The bodies sit at +69 to +117 nV at every operating
point of every corner (rows `chain_body_voltage`, `spdt_body_voltage`, `dpdt_body_voltage`,
limit 50 mV; full run). The slowest gate of both cells is 1.039 ns at ss_hot (DPDT g2 falling;
row `gate_time_constant`, budget 1.2 ns, met since the 3/3 um drivers of review R4-1).
Supply current at every corner (row `supply_current_corners`, stretch, full run): 0.080 uA tt,
0.160 ss_hot, 0.021 ss_cold, 0.296 ff_cold, 2.63 uA ff_hot: the switches draw no static current
by design, but at 1.32 V and 125 C the thin-oxide drivers and RF gates leak (docs/failures.md 30).
Budget rows of the drawn DPDT (return loss -18.02 dB, loss at 18 GHz 1.81 dB, node 103.5 fF, all
at ss_hot; P1dB 7.90 dBm at ff_hot) and the idle 8-unit lane (-34.85 dB at ss_hot) are open in
`signoff/pending` with their attempts. The state table and group-delay plot of the main job are
in `docs/sim/` (made by `make sim`, extracted cells, tt; not remade for the redrawn cells in this
issue). The datasheet, `docs/datasheet.md`, carries the pins, the serial interface's timing and
the model; its per-corner tables, mismatch table and plots are still those of the earlier full
run of commit ce26574 (landed cells) except where it says otherwise.

Control logic (full run): fd_ctrl through the OpenROAD flow (bench `flow`): worst slack setup
0.831 ns and hold 0.779 ns at the slow stdcell corner, 1.390 and 0.300 ns at the fast one, on
the routed layout with OpenRCX parasitics and the switch cells' control loads; 0 DRC violations
(the flow's KLayout deck; its 15 density and coverage items are chip-level), 0 router violations,
0 antenna nets, 45 cells. Gate-level bench: 0 failures in 346 cases on the flow's routed netlist
(45 cells) with the routed design's delays at the slow and fast stdcell corners (SDF; Icarus
runs no timing checks, so timing rests on the flow's). RTL bench: 0 failures in 346 cases.

The full run's three `signoff run`s end SIGNOFF OPEN (main spec: 54 of 59 items passed, the five
failures all open in signoff/pending; faults: 5 of 5 caught). The macro is not signed off: only
`SIGNOFF PASS` is.

## Set-up and use

The machine needs ngspice 45, Icarus Verilog, Yosys, OpenSTA, OpenROAD with the OpenROAD flow
scripts at `$FLOW_HOME`, KLayout (with its Python module at
`$PYTHON_EXE`), the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.13 with venv (`/usr/bin/python3`,
for klayout-pex, which `layout/extract.sh` installs into `build/venv-kpex` from
`layout/requirements-kpex.txt`), and **`signoff`**, the project's sign-off command, which this
project needs and does not contain. Python packages: `python3 -m pip install -r requirements.txt`.

- `make sim` — the main job: draws and extracts the switch cells (`make layout`), then the
  S-parameter bench at typical (32 codes, 4.95-18.05 GHz) on them, its figures, the state table
  `docs/sim/state_table.md` and the plot `docs/sim/group_delay.png`. The 32 Touchstone files
  land in `build/sim/spec/sparams/tt/`.
- `make test` — the tests: `make layout` (GDS, klayout-pex netlists, LVS of both cells on the
  kit's deck), then side by side: pytest (the extraction module, the model on ideal blocks, the
  plot script), `signoff run` of `signoff/fd_spdt_sw.toml` and `signoff/fd_dpdt_sw.toml` (each
  drawn cell alone: DRC, LVS, extraction, its block's return loss at five corners), and
  `signoff run` of `signoff/faithfuldelay.toml` (every bench at the five corners and 30
  mismatch samples on the extracted cells, the model, flow and gate-level benches, the planted
  faults); each one's output is printed whole when it ends.
- `make model` — the real-number model's bench at tt: block tables and the model's 32 states in
  `build/model/spec/model/tt/`. `make flow`, `make gate_level`, `make logic` — the control
  logic's flow and benches alone. `make plots` — the datasheet's plots in `docs/datasheet/`
  from the last `make test` (benches/datasheet_plots.py).
- `signoff sim` empties its output folder first: without `--out` that is
  build/signoff/faithfuldelay, the full run's figures. Give `--out` while designing.

`.ci/run` (this command, on a clean clone with an empty HOME) was green in 60 min 31 s on
commit 6e86c3d (all three `signoff run`s SIGNOFF OPEN, pytest 36 passed), over the 45-minute
target: open as `ci_time` in `signoff/pending` (docs/failures.md 27, 33).

`signoff run` ends with one verdict line. **Only `SIGNOFF PASS` is signed off.** `SIGNOFF OPEN`
means every failure is on the list of open items, `signoff/pending`, which CI prints.

## Files

| where | what |
|---|---|
| `ip/` | one block a file: fd_coil (lumped coil, Q = 10), fd_clc (CLC unit), fd_lines, fd_wire (a lane wire of the floorplan), fd_gate_bias, the drawn leaves fd_spdt_sw and fd_dpdt_sw, the blocks fd_spdt and fd_dpdt (cells with their matching coils), fd_core (the chain) |
| `layout/` | switch_cells.py (KLayout script: the two drawn cells from the kit's PCells, and their PNGs), extract.sh (klayout-pex extraction), lvs.sh with kit_lvs_isolbox_tie.patch (LVS on the kit's deck), net_caps.py (each net's wiring capacitance in an extracted netlist; tests/test_layout_symmetry.py holds the DPDT's gates and ports within 5%) |
| `rtl/fd_ctrl.sv`, `tb/` | the control logic and its self-checking bench; the model's bench (tb/fd_ttd_rnm_tb.sv) |
| `model/fd_ttd_rnm.sv` | the real-number SystemVerilog model: fd_ctrl itself for control, the chain as a cascade of block scattering matrices from block runs at a corner |
| `flow/` | fd_ctrl through the OpenROAD flow scripts: config.mk (ihp-sg13g2, slow and fast corners), fd_ctrl.sdc (serial-interface timing and the switch controls' loads), run.sh (the flow into a work folder), final.sh (the flow's final, routed netlist, shared by the gate-level and leakage benches), sta.tcl and checks.tcl (one-corner timing, antennas and cells of the final layout) |
| `benches/` | ngspice decks and command benches, one a figure group; `dcosim/` builds fd_ctrl for d_cosim; gate_step_dpdt.sp, a hand deck that times the DPDT's series gates apart from blocks_tran (R4-1) |
| `rf/ttd.py`, `tests/` | group delay, residual, loss, match and amplitude from Touchstone files (scikit-rf), and its tests |
| `signoff/` | the locked limits (copied unchanged), the three configurations, the open items |
| `docs/` | review table, design failures, the main job's state table and plot, layout pictures; the datasheet (docs/datasheet.md) and its plots (docs/datasheet/, made by benches/datasheet_plots.py) |

## Floorplan

The six switch cells sit on one spine in signal order (SPDT in, DPDT0 to DPDT3, SPDT out), each
with its lumped matching coils at its ports. Lane 0 (the reference lane) runs along the spine
from one cell's lane-0 port to the next; lane 1 of each section leaves the spine on one side:

```
          ┌u┐      ┌u u┐        ┌uu uu┐        ┌4u 4u┐         ┌8u  8u┐      u: one CLC unit (158 pH coil,
          │ │      │   │        │     │        │     │         │      │      two 31.6 fF cap_cmim)
RFA ─[SPDT]─80─[DPDT0]─120─[DPDT1]─120─[DPDT2]─120─[DPDT3]─120─[SPDT]─ RFB  lane 0 along the spine (um)
```

- Section 0: its one unit sits beside the spine between SPDT in and DPDT0, fed by 40 um of wire
  at each end; the reference lane is 80 um.
- Sections 1 to 4 fold in a U over the two switch ports: 20 um from the first cell's lane-1 port
  to a column of half the units, an 80 um turn, the other half coming back, and 20 um to the next
  cell's lane-1 port (120 um of wire); the reference lane is 120 um (80 um along the spine and a
  40 um jog).
- So both lanes of every section carry the same length of wire and each step stays its 2^i
  units (R3-4). Every lane wire is TopMetal2, 26 um wide over a Metal1 ground plane (49.5 ohm,
  5.9 fs/um), modelled in `ip/fd_wire.spice` as a lumped pi of its length and placed in
  `ip/fd_core.spice`.
- Coils (31 unit coils, 22 matching coils) are lumped models with a Q of 10, outside the drawn
  core, as the specification has them.

## Layout

`layout/switch_cells.py` draws the two leaves from the kit's PCells (nmos, pmos, rppd, rhigh,
isolbox) and writes `build/gds/CELL.gds` and the pictures below (generated by that script:
`make layout`). Each RF NMOS sits in its own row, fingers of 2.5 um across the row, in its
isolbox; sources rise and drains drop (Metal1 over the diffusion only, Metal2 beyond) into
3 um Metal5-TopMetal1 bands between the rows; gate, body and deep-n-well ties and the gate
drive sit in the device's own row, beside its box. The SPDT's two throws are mirror images
about the common band. The DPDT is two halves, mirror images in RF wiring and in gate, body and
deep-n-well wiring, each with its own bias column (review R4-4): its four series gates carry
11.17-11.18 fF of wiring and its four ports 46.3-48.0 fF (layout/net_caps.py on the extraction;
tests/test_layout_symmetry.py holds each group within 5%), and its paths' group delays at
10 GHz agree within 0.019 ps extracted (row `dpdt_path_asymmetry`, limit 0.2 ps, full run).

| cell | size | area | DRC (kit deck) | LVS | extracted |
|---|---|---|---|---|---|
| fd_spdt_sw | 67.58 x 43.00 um | 2,906 um2 | clean | matches (layout/lvs.sh); signoff's LVS cannot read the isolbox (pending, `tool:`) | 31 devices, 139.6 fF of wiring |
| fd_dpdt_sw | 135.06 x 56.25 um | 7,597 um2 | clean | matches (layout/lvs.sh); as the SPDT | 62 devices, 369.6 fF of wiring |

The six switch cells of the core (two SPDT, four DPDT) take 36,200 um2 (signoff's `area_um2` of
each cell, 2,905.9 and 7,597.1 um2, the drawn cells' configurations in the full run); the coils and lines are lumped models outside the drawn core.

![fd_spdt_sw](docs/layout/fd_spdt_sw.png)

![fd_dpdt_sw](docs/layout/fd_dpdt_sw.png)

## Port notes

- RF ports RFA, RFB: 50 ohm, at 0 V DC (each lane has a DC path to vss; do not apply DC).
  Bidirectional; RFA is the input in receive use.
- The switches are driven from the 1.2 V supply: 1.2 V gate drive raises the on-resistance and
  lowers compression against a higher drive, so the series devices are 120 um wide.
- Control: five bits enter MSB first on rising SCLK (at most 50 MHz). LE rises at least one
  SCLK period after the last SCLK edge of a frame, and no SCLK rising edge may come within
  10 ns after LE rises (else L and X can latch from different codes). SDI: 3 ns setup and 3 ns
  hold to rising SCLK. SDO changes on falling SCLK and is valid within 4 ns (flow/fd_ctrl.sdc),
  so daisy-chained channels tolerate 3 ns of SCLK skew between them. The datasheet
  (docs/datasheet.md) has the timing diagram.
- Reset: RST_N falls at any time (asynchronous: both registers to code 0, SDO low). It rises at least
  2 ns after a rising SCLK edge and at least 2 ns before the falling SCLK edge and the LE rise
  that follow: 2 to 8 ns after rising SCLK at 50 MHz, the window that flow/fd_ctrl.sdc gives
  the recovery and removal checks of every register (it places LE's rise 10 ns after rising
  SCLK) and that the routed fd_ctrl meets at both stdcell corners. A release with SCLK stopped,
  or within 12 ns after an LE rise, is not timed.

## Design notes

Figures are extracted unless they say schematic or model, and name their run: "full run" is the
run that the results table names.

- **Switch devices.** Every RF NMOS is sg13_lv at L = 0.13 um (the kit's plain NMOS, rfmode 0:
  docs/failures.md 18), its body floated in an isolbox and tied to vss through 10 kohm rppd, the
  isolbox's deep n-well tied to vdd through 59 kohm rhigh (so the body floats at RF too, R3-1),
  its gate fed through a 4 kohm rppd from a 3/3 um CMOS inverter (fd_gate_bias; review R4-1). Series devices
  are 120 um (48 fingers of 2.5 um): Ron 5.46 ohm at tt and 8.23 ohm at ss_hot (full run, bench
  `vt`, series_ron_ohm). Shunts are 40 um: an idle port sees 16.4 ohm to ground at tt (same,
  shunt_ron_ohm). No series device is stacked; a path crosses six.
- **Vt at ff_hot (DR2).** Constant-current Vt (100 nA x W/L at Vds = 50 mV) of the switch
  NMOS: 0.309 V at ff_hot (full run, bench `vt`). An off device with floated gate and body
  conducts once the peak swing passes about 2 Vt, which is why compression is worst at
  ff_hot: the chain's input P1dB is +6.92 dBm there (full run, limit +5 dBm).
- **Matching.** Coils tuned on the extracted cells (docs/failures.md 14): 150 pH at the SPDT
  ends (57 fF a node; block return loss -25.5 dB tt, -22.4 dB ss_hot), 340 pH at the DPDT ends
  (102-104 fF a node on the redrawn cell; -18.52 dB tt, -18.02 dB ss_hot, against a -22 dB budget, full run). On the schematic the
  nodes are 41.8 and 70.7 fF and 105/190 pH coils meet the budget (docs/failures.md 12). The
  chain's S11 and S22 meet -10 dB at every corner extracted (worst -13.24 dB, full run).
- **Delay unit.** One CLC pi unit is 158 pH between two 31.6 fF cap_cmim (4.54 um square), 1.1%
  longer than 3.125 ps by design (DR6, docs/failures.md 17): 3.143 ps at tt (full run, bench
  `clc_unit`). Sections hold 1, 2, 4, 8 and 16 units, with no shaping against dispersion.
- **Coil model (DR7).** A fixed network (ip/fd_coil.spice, fitted by benches/coil_fit.py):
  Q = 10 and L within 1% of its value from 4.9 to 18.1 GHz, the same model in .op, .ac, .sp
  and .tran. The S-parameter bench took 69 s at tt on the schematic cells (`signoff sim
  signoff/faithfuldelay.toml sparams --corner tt`, 2026-12-22), against 4 min 48 s with the
  former `hertz`-following resistor.
- **Operating point (R3-3).** With the deep n-wells floated the operating point of the chain
  and of the block benches is right at every corner without any .nodeset (docs/failures.md 12);
  the body-voltage rows print every body's operating point in the S-parameter, block and model
  benches, on the extracted cells. The DPDT block alone between four port sources (the model
  bench's block run) settles on the isolbox's false solution at ss_cold, bodies near -0.9 V:
  that bench's block decks start Newton at the true point (.nodeset) and its row
  `model_body_voltage` judges the result (docs/failures.md 20, with a planted fault).
- **Phase and group delay.** The whole-circuit transient and .ac agree on the phase-delay
  change within 0.057 ps at tt (full run; 0.067 ps at the worst corner, ss_hot). Phase delay at
  5 GHz and group delay at 10 GHz differ, so the two are never compared with each other.
- **Switching.** Strobe to within 3 degrees of final phase at 5 GHz: 2.236 ns at tt, worst
  2.515 ns at ff_hot over the ten code changes of DR1 (full run, bench `switching`; d_cosim's
  output delay of 1 ns stands for the logic's LE-to-L/X, 1.02 ns routed at the slow corner).
  Every gate of both cells, both edges: slowest 0.929 ns at tt and 1.039 ns at ss_hot (budget
  1.2 ns; full run, row `gate_time_constant`); the model predicts the ten changes within
  0.343 ns (row `model_switching_error`).
- **Extraction.** kpex writes each finger as a device; `layout/extract.sh` joins them into one
  device with ng fingers, as the kit's model and LVS deck mean a multi-finger device
  (docs/failures.md 15). Its 2.5D engine gives each DPDT port 11 fF to the substrate, which the
  netlist ties to vss; where that lies over an isolated p-well, whose body floats, the figure
  is pessimistic (not checked).
- **Real-number model.** `model/fd_ttd_rnm.sv` joins the block runs' scattering tables (both
  SPDT states, the four DPDT states, each section's two lanes) as lane-pair two-ports by the
  Redheffer star product; against the chain simulated in all 32 codes it agrees to 8.0e-5 ps at
  worst (full run, bench `model`), and 2.7e-4 ps off the tables' grid (row `model_gd_offgrid`), the tables' round-off: the blocks are the chain's own, so
  reflections and idle-lane paths are in the model. Dropping the reflections between blocks
  costs up to 1.06 ps (planted fault tests/faults/model_no_reflections.patch). Its switching time
  follows the gates a change moves, each class (SPDT, DPDT straight, crossed, shunt) with its
  dead time and time constant from a block transient at the corner, the threshold from a DC run,
  and a multilinear mix of the blocks' old and new states; against the ten changes of bench
  `switching` simulated in the model bench it is within 0.343 ns (ss_cold; row
  `model_switching_error`, full run; docs/failures.md 32).
- **Logic layout.** The flow's `make lvs` compares nothing as installed (the platform leaves
  KLAYOUT_LVS_FILE unset; pointed at its lvs/sg13g2.lvs, KLayout stops at "'source': No layout
  loaded"); the gate-level bench (fd_ctrl's own bench on the flow's netlist) stands in. signoff
  runs a command bench at every corner of its rows, no_corners or not, so the flow and
  gate-level rows are at tt; the flow times the slow and fast corners itself.
