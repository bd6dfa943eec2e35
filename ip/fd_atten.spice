* fd_atten: the amplitude-trim attenuator block, the cell fd_atten_sw between its matching coils.
* Each bridged T sits between two half-sections of a lumped 50 ohm line: coil, node capacitance
* (the bypass's side, its bridge, its arm), so that it sees the image impedance on both sides
* (real, within 3% of 50 ohm to 18 GHz: with about 42 fF a node the sections cut off near
* 75 GHz) and its delay does not change with its state. p - 100 pH - [1 dB] - 220 pH - [0.5 dB, 2 dB] - 110 pH - q.
* Coils from the node capacitances of the extracted cell at tt, drawn with the earlier capacitors (p 41.5, pm 43.3, qm 57.0, q 41.0 fF
* in code 0, 2 GHz probe: a half-section's coil is 50^2 x C, so 104, 251 and 102 pH), then swept
* on the extracted cell (75-110 pH at p and q, 170-280 pH between): 100, 220 and 110 pH give
* return loss -22.35 dB at p and -22.08 dB at q at ss_hot, the worst corner, and 1.47 dB of
* loss at 18 GHz there (hand runs of benches/atten_block.sp, 2026-12-24). Larger coils match
* better and add loss (Q = 10) and delay spread.
* Needs fd_coil (fd_coil.spice); the cell fd_atten_sw comes from the sign-off netlist.
.subckt fd_atten p q t0 t1 t2 vdd vss
XLP p pi fd_coil l=100p                     ; p's half-section
XLM pm qm fd_coil l=220p                    ; the two half-sections between the bridged T
XLQ q qi fd_coil l=110p                     ; q's half-section
XSW pi pm qm qi t0 t1 t2 vdd vss fd_atten_sw
.ends fd_atten
