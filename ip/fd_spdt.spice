* fd_spdt: the SPDT block, the switch cell between its lumped matching coils.
* With the coils the cell becomes an L-C-R-C-L low-pass section at 50 ohm: the coils absorb
* the node capacitance (off series device, junctions, off shunt) so that the block alone is a
* matched two-port between 50 ohm planes on its active path (composition rule).
* Needs fd_coil (fd_coil.spice); the cell fd_spdt_sw comes from the sign-off netlist.
.subckt fd_spdt c t0 t1 sel vdd vss
XLC c  ci  fd_coil l=150p                   ; common port: 57 fF a node in the extracted cell (42 fF in the
*                                           schematic); 130-180 pH swept on the extracted cell: 150 pH
*                                           flattest, -25.5 dB tt, -22.4 dB ss_hot (docs/failures.md 14)
XL0 t0 t0i fd_coil l=150p                   ; throw ports: same, so the block is symmetric
XL1 t1 t1i fd_coil l=150p
XSW ci t0i t1i sel vdd vss fd_spdt_sw
.ends fd_spdt
