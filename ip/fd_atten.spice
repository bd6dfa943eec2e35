* fd_atten: the amplitude-trim attenuator block, the cell fd_atten_sw between its matching coils.
* Each bridged T sits between two half-sections of a lumped 50 ohm line: coil, node capacitance
* (the bypass's side, its bridge, its arm), so that it sees the image impedance (real, within 1%
* of 50 ohm to 18 GHz: the sections cut off near 90 GHz) on both sides and its delay does not
* change with its state. p - 75 pH - [1 dB] - 170 pH - [0.5 dB, 2 dB] - 75 pH - q.
* Coils from the node capacitances of the schematic cell at tt (35-42 fF a node: a half-section's
* coil is 50^2 x C), then swept on the schematic at tt: 65/75 pH against 150/170/190 pH, worst
* return loss -24.9 dB at p, -24.5 dB at q with 75 and 170 pH (hand runs of the block bench).
* Needs fd_coil (fd_coil.spice); the cell fd_atten_sw comes from the sign-off netlist.
.subckt fd_atten p q t0 t1 t2 vdd vss
XLP p pi fd_coil l=100p                     ; p's half-section
XLM pm qm fd_coil l=220p                    ; the two half-sections between the bridged T
XLQ q qi fd_coil l=110p                     ; q's half-section
XSW pi pm qm qi t0 t1 t2 vdd vss fd_atten_sw
.ends fd_atten
