* fd_dpdt: the DPDT block, the switch cell between its lumped matching coils, one a port.
* As in fd_spdt: the coils absorb each node's capacitance (one on and one off series device,
* one off shunt) into a 50 ohm low-pass section, so the block is matched alone.
* Needs fd_coil (fd_coil.spice); the cell fd_dpdt_sw comes from the sign-off netlist.
.subckt fd_dpdt a0 a1 b0 b1 x la lb vdd vss
XLA0 a0 a0i fd_coil l=340p                  ; 107 fF a node in the extracted cell (71 fF in the schematic:
XLA1 a1 a1i fd_coil l=340p                  ; two 120 um series devices, one 40 um shunt, the bands):
XLB0 b0 b0i fd_coil l=340p                  ; 230-420 pH swept on the extracted cell, 340 pH best with the
XLB1 b1 b1i fd_coil l=340p                  ; loss: -15.9 dB tt, -15.5 dB ss_hot (docs/failures.md 14)
XSW a0i a1i b0i b1i x la lb vdd vss fd_dpdt_sw
.ends fd_dpdt
