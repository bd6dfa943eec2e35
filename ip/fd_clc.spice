* fd_clc: one CLC pi delay unit, 3.125 ps at 50 ohm by design, lengthened 1.1% (DR6).
*   Z = sqrt(L/(2C)), tau = sqrt(L*2C): 156.25 pH with 31.25 fF a side gives 50 ohm and
*   3.125 ps. The fixed-element coil (fd_coil, docs/failures.md 10) gave the unit 3.104 ps at
*   tt, and the extracted chain kept 1.74 ps of relative-delay margin at ff_cold, under the 2 ps
*   that DR6 asks at cap bcs; L and C are both raised 1.1%, so Z stays 50 ohm and the unit
*   is back at 3.14 ps (`signoff sim signoff/faithfuldelay.toml clc_unit --corner tt`).
*   Cut-off 1/(pi*tau) = 101 GHz, so dispersion over 5-18 GHz stays small and is the same
*   in every unit (the per-frequency fit of the residual absorbs it).
* MIM bottom plates go to the RF ground, node 0, which the benches tie to vss.
.subckt fd_clc a b
XL  a b fd_coil l=158p                     ; unit inductance, Q = 10 (lumped): 156.25 pH + 1.1%
XCa a 0 cap_cmim w=4.54u l=4.54u           ; 1.5 fF/um2 * 20.61 um2 + 0.04 fF/um * 18.16 um = 31.64 fF
XCb b 0 cap_cmim w=4.54u l=4.54u           ; same at the other side, so the unit is symmetric
.ends fd_clc
