* fd_dpdt: the DPDT block, the switch cell between its lumped matching coils, one a port.
* As in fd_spdt: the coils absorb each node's capacitance (one on and one off series device,
* one off shunt) into a 50 ohm low-pass section, so the block is matched alone.
* Needs fd_coil (fd_coil.spice); the cell fd_dpdt_sw comes from the sign-off netlist.
.subckt fd_dpdt a0 a1 b0 b1 x la lb vdd vss
XLA0 a0 a0i fd_coil l=340p                  ; 102 fF a node in the extracted cell at tt, 103.5 fF at ss_hot
XLA1 a1 a1i fd_coil l=340p                  ; (71 fF in the schematic: two 120 um series devices, one 40 um
XLB0 b0 b0i fd_coil l=340p                  ; shunt, their strips). Swept 300-440 pH on the redrawn cell: 340 pH
XLB1 b1 b1i fd_coil l=340p                  ; gives -18.5 dB tt, -18.0 dB ss_hot; 380 pH would gain 0.3 dB of
*                                             match for 0.1 dB more loss at 18 GHz (docs/failures.md 14, 31)
XSW a0i a1i b0i b1i x la lb vdd vss fd_dpdt_sw
.ends fd_dpdt
