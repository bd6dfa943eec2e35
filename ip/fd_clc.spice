* fd_clc: one CLC pi delay unit, 3.125 ps at 50 ohm.
*   Z = sqrt(L/(2C)) = sqrt(156.25p/62.5f) = 50 ohm, tau = sqrt(L*2C) = 3.125 ps,
*   cut-off 1/(pi*tau) = 102 GHz, so dispersion over 5-18 GHz stays small and is the same
*   in every unit (the per-frequency fit of the residual absorbs it).
* MIM bottom plates go to the RF ground, node 0, which the benches tie to vss.
.subckt fd_clc a b
XL  a b fd_coil l=156.25p                  ; unit inductance, Q = 10 (lumped)
XCa a 0 cap_cmim w=4.51u l=4.51u           ; 1.5 fF/um2 * 20.34 um2 + 0.04 fF/um * 18.04 um = 31.23 fF
XCb b 0 cap_cmim w=4.51u l=4.51u           ; same at the other side, so the unit is symmetric
.ends fd_clc
