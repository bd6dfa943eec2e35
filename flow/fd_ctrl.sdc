# fd_ctrl timing constraints (the serial interface of rtl/fd_ctrl.sv's header, at the pins).
# Read by the OpenROAD flow (flow/config.mk) and, one corner at a time, by benches/flow.sh.
# Times in ns, loads in pF (the Liberty units).
current_design fd_ctrl

# ---------------------------------------------------------------- clocks
# SCLK at 50 MHz: data in on the rising edge, SDO out on the falling edge.
create_clock -name sclk -period 20.0 -waveform {0.0 10.0} [get_ports sclk]

# LE clocks the holding register. It is modelled as a clock of SCLK's period whose rising
# edge sits 10 ns after an SCLK rising edge and 10 ns before the next one, so both LE-SCLK
# rules of the header become register checks at the holding register (D from the shift
# register, clocked by SCLK):
# - hold: data launched by the SCLK edge 10 ns after LE rises must not reach the holding
#   register before that LE edge has latched. This is the rule "no SCLK rising edge within
#   10 ns after LE rises" (design review R2-1) at its limit; a later edge only adds slack.
# - setup: the shift register, clocked 10 ns before LE rises, must have settled. The rule
#   asks for a whole SCLK period after the frame's last edge, so this check is 10 ns tighter
#   than the rule.
create_clock -name le -period 20.0 -waveform {10.0 20.0} [get_ports le]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# 5% on-chip variation on cells and nets, early and late.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---------------------------------------------------------------- drivers and loads
# Inputs come from outside the IP: a 4x buffer (drive 8 at most, the kit's fanout limit).
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {sclk le sdi rst_n}]
set_max_fanout 8 [current_design]

# Loads of the switch controls. Each control pin of a switch cell drives the cell's local
# inverter and the inverters of its gate drives (ip/fd_spdt_sw.spice, ip/fd_dpdt_sw.spice,
# ip/fd_gate_bias.spice; all sg13_lv at L = 0.13 um: the gate drives' inverters 3 um N + 3 um
# P since review R4-1, the local inverters 3 um N + 6 um P since review R5-5), gate width
# counted N + P:
#   SPDT sel: local inverter 3 + 6, two gate drives 2 x (3 + 3)       = 21 um
#   DPDT x:   local inverter 3 + 6, two gate drives 2 x (3 + 3)       = 21 um
#   DPDT la, lb: local inverter 3 + 6, one gate drive 3 + 3            = 15 um each
# Gate capacitance taken as 1.7 fF/um: the kit's sg13g2_inv_1 (0.74 + 1.12 um of the same
# devices) shows 2.70, 2.87 and 3.10 fF on pin A in its slow, typical and fast Liberty,
# 1.45 to 1.67 fF/um. Wiring inside the cells, from their klayout-pex netlists (every wiring
# capacitor on the pin's net, layout/net_caps.py on the cells with the 6 um local-inverter
# PMOS): SPDT sel 8.0 fF; DPDT x 31.4, la 30.5, lb 21.3 fF. So, a pin: SPDT sel 35.7 + 8.0 =
# 43.7 fF; DPDT x 35.7 + 31.4 = 67.1 fF, la 25.5 + 30.5 = 56.0 fF, lb 25.5 + 21.3 = 46.8 fF.
# In ip/fd_core.spice, L0 drives SPDT in (sel) and DPDT0 (la); L1 to L3 drive DPDT(i-1) (lb)
# and DPDT(i) (la); L4 drives DPDT3 (lb) and SPDT out (sel); X_i drives DPDT i (x).
# Wire: fd_ctrl's place on the floorplan is not fixed, so each control wire is taken as long
# as the whole spine of switch cells, 1,235 um (two SPDT cells of 67.6 um, four DPDT cells of
# 135.1 um, 80 + 4 x 120 um of lane wire between them), rounded up to 1,300 um, at 0.2 fF/um
# (the platform's signal-wire estimate is 0.173 fF/um): 260 fF.
#   L0:         260 + 43.7 + 56.0 = 359.7 fF
#   L1 to L3:   260 + 46.8 + 56.0 = 362.8 fF
#   L4:         260 + 46.8 + 43.7 = 350.5 fF
#   X0 to X3:   260 + 67.1        = 327.1 fF
# (The wire's resistance, not in a lumped load, is outside this check.)
set_load 0.3597 [get_ports {l[0]}]
set_load 0.3628 [get_ports {l[1] l[2] l[3]}]
set_load 0.3505 [get_ports {l[4]}]
set_load 0.3271 [get_ports {x[*]}]
# T0 to T2 drive the amplitude-trim attenuator between the output SPDT and RFB (fd_atten_sw):
# t0 its 0.5 dB bit's local inverter (3 + 6 um), t1 and t2 each a local inverter and a gate drive
# (3 + 6 + 3 + 3 um). Pin capacitance of the extracted cell with its wiring, a 100 MHz probe at tt
# with the pin at 0 V (the larger of 0 V and 1.2 V; hand run, 2026-12-24): t0 31.7 fF, t1 41.4 fF,
# t2 41.3 fF. With the spine-long wire above (260 fF): t0 291.7 fF, t1 and t2 301.4 fF.
set_load 0.2917 [get_ports {t[0]}]
set_load 0.3014 [get_ports {t[1] t[2]}]
# SDO drives the next channel's SDI: one input pin (about 3 fF, a kit buffer's input) at the
# end of a wire as long as the spine (260 fF).
set_load 0.263 [get_ports sdo]

# ---------------------------------------------------------------- inputs
# SDI: valid from 3 ns before to 3 ns after each rising SCLK edge at the pins (setup 3 ns,
# hold 3 ns). A daisy-chained SDI is the previous channel's SDO, which moves on falling SCLK.
set_input_delay -clock sclk -max 17.0 [get_ports sdi]
set_input_delay -clock sclk -min 3.0  [get_ports sdi]

# RST_N, the rule (README and datasheet carry the same text):
#   RST_N falls at any time (asynchronous: both registers to code 0 and trim 0, SDO low). It
#   rises at least 2 ns after a rising SCLK edge and at least 2 ns before the falling SCLK
#   edge and the LE rise that follow: 2 to 8 ns after rising SCLK at 50 MHz, the window that
#   flow/fd_ctrl.sdc gives the recovery and removal checks of every register (it places LE's
#   rise 10 ns after rising SCLK) and that the routed fd_ctrl meets at both stdcell corners.
#   A release with SCLK stopped, or within 12 ns after an LE rise, is not timed.
# How these two lines check it: the release arrives 2 (min) to 8 (max) ns after rising SCLK.
# The 2 ns is the shift register's removal check against that rising edge; the 8 ns is the
# SDO register's recovery check against the falling edge at 10 ns and the holding register's
# against LE at 10 ns. The other checks see edges 12 ns away (the SDO and holding registers'
# removal against the falling edge and LE a period earlier, the shift register's recovery
# against the next rising edge).
set_input_delay -clock sclk -max 8.0 [get_ports rst_n]
set_input_delay -clock sclk -min 2.0 [get_ports rst_n]

# ---------------------------------------------------------------- outputs
# SDO moves on falling SCLK; the next channel samples it on its rising edge, half a period
# later. Output delay 6 ns: SDO is valid at most 4 ns after SCLK falls, so the next channel
# gets its 3 ns of setup with 3 ns to spare for SCLK skew between channels. The -min of -3 ns
# is that channel's 3 ns of hold.
set_output_delay -clock sclk -max 6.0  [get_ports sdo]
set_output_delay -clock sclk -min -3.0 [get_ports sdo]

# L, X and t: every switch and trim control settles within 2 ns after LE rises, pin to pin,
# into its load above: a share of the 10 ns switching-time limit (strobe to phase within 3
# degrees) set here for the logic, ahead of the switches' gate time constant. A zero output
# delay against LE makes the outputs endpoints; the max delay is the check. Its hold side
# (-min 0) asks only that they move after LE's edge, not before.
set_output_delay -clock le 0.0 [get_ports {l[*] x[*] t[*]}]
# Exception: LE-to-output paths are held to 2 ns, LE pin to output pin, in place of a period.
set_max_delay 2.0 -from [get_clocks le] -to [get_ports {l[*] x[*] t[*]}]
