* fd_dpdt: the DPDT block, the switch cell between its lumped matching coils, one a port.
* As in fd_spdt: the coils absorb each node's capacitance (one on and one off series device,
* one off shunt) into a 50 ohm low-pass section, so the block is matched alone.
* Needs fd_coil (fd_coil.spice); the cell fd_dpdt_sw comes from the sign-off netlist.
.subckt fd_dpdt a0 a1 b0 b1 x la lb vdd vss
XLA0 a0 a0i fd_coil l=280p                  ; ~88 fF a node (two 120 um series devices, one 40 um
XLA1 a1 a1i fd_coil l=280p                  ; shunt, floated): 280 pH gave the flattest match over
XLB0 b0 b0i fd_coil l=280p                  ; 5-18 GHz (-22.5 dB tt, -20.0 dB ss_hot, where Ron alone
XLB1 b1 b1i fd_coil l=280p                  ; gives -22.4 dB); 150-400 pH swept
XSW a0i a1i b0i b1i x la lb vdd vss fd_dpdt_sw
.ends fd_dpdt
