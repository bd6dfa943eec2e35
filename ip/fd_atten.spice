* fd_atten: the amplitude-trim attenuator block, the cell fd_atten_sw between its matching coils.
* Each bridged T sits between two half-sections of a lumped 50 ohm line: coil, node capacitance
* (the bypass's side, its bridge, its arm), so that it sees the image impedance on both sides
* (real, within 3% of 50 ohm to 18 GHz: with about 42 fF a node the sections cut off near
* 75 GHz) and its delay does not change with its state. p - 100 pH - [1 dB] - 220 pH - [0.5 dB, 2 dB] - 110 pH - q.
* Each coil starts from its nodes' capacitance in the extracted cell (a half-section's coil is
* 50^2 x C) and was swept on it (docs/failures.md 40): larger coils match better and add loss
* (Q = 10) and delay spread.
* Needs fd_coil (fd_coil.spice); the cell fd_atten_sw comes from the sign-off netlist.
.subckt fd_atten p q t0 t1 t2 vdd vss
XLP p pi fd_coil l=100p                     ; p's half-section: 41.5 fF gives 104 pH; 100 pH swept
XLM pm qm fd_coil l=220p                    ; the two half-sections between the bridged Ts: 43.3 + 57.0 fF give 251 pH; 220 pH swept
XLQ q qi fd_coil l=110p                     ; q's half-section: 41.0 fF gives 102 pH; 110 pH swept
XSW pi pm qm qi t0 t1 t2 vdd vss fd_atten_sw
.ends fd_atten
