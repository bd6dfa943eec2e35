* fd_dpdt: the DPDT block, the switch cell between its lumped matching coils, one a port.
* As in fd_spdt: the coils absorb each node's capacitance (one on and one off series device,
* one off shunt) into a 50 ohm low-pass section, so the block is matched alone.
* Needs fd_coil (fd_coil.spice); the cell fd_dpdt_sw comes from the sign-off netlist.
.subckt fd_dpdt a0 a1 b0 b1 x la lb vdd vss
XLA0 a0 a0i fd_coil l=190p                  ; ~71 fF a node (two 120 um series devices, one 40 um
XLA1 a1 a1i fd_coil l=190p                  ; shunt, bodies and deep n-wells floated): 175-230 pH swept,
XLB0 b0 b0i fd_coil l=190p                  ; 190 pH flattest over 5-18 GHz (-24.6 dB tt, -22.2 dB
XLB1 b1 b1i fd_coil l=190p                  ; ss_hot, docs/failures.md 10)
XSW a0i a1i b0i b1i x la lb vdd vss fd_dpdt_sw
.ends fd_dpdt
