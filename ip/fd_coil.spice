* fd_coil: lumped model of an on-chip coil, L = l and Q = 10 from 4.9 to 18.1 GHz (DR7).
* Never drawn: the specification takes coils as lumped models outside the drawn core.
* Fixed elements (no `hertz`): the same model holds in .op, .ac, .sp and .tran, and ngspice
* solves the operating point once, not at each frequency. Constants fitted by
* benches/coil_fit.py (its generator; `python3 benches/coil_fit.py` prints them and these
* device lines) to
*   Zs = j w L0 + Rdc + sum_k (R_k * j w L_k)/(R_k + j w L_k),   Z = Zs/(1 + j w C1 Zs),
*   Q = Im Z/Re Z,  L = Im Z/w
* Largest error over 4.9-18.1 GHz at q = 10: Q 0.90%, L 0.90%, the same for every l (each
* impedance scales with l). q other than 10 scales the three sections by 10/q and keeps L0 +
* the sections' inductance; not fitted (Q and L within 2.4% at q = 8 and 12).
* Not fitted either: d(Im Z)/dw, which sets a delay line's group delay, is -2.7% to +11% off l
* (8 and 18.1 GHz); fd_clc is 1.1% longer for it (DR6; docs/failures.md 10 and 17).
* Values in comments are for the 156.25 pH unit coil.
.subckt fd_coil p n l=156.25p q=10
L0 p m1 {l*(1 - 10/q*0.1346)}     ; 135.2 pH; the sections and C1 make up l in the band
R0 m1 m2 {6.667e+06*l}            ; Rdc 1.04 mOhm (1 mOhm at 150 pH): finite operating point
L1 m2 m3 {10/q*1.287*l}           ; section 1, corner 0.2 GHz: below the band it shorts R1,
R1 m2 m3 {10/q*1.618e+09*l}       ; so DC sees Rdc alone; in the band R1 = 0.253 ohm in series
L2 m3 m4 {10/q*0.08579*l}         ; section 2, corner 10.3 GHz: the loss that rises across
R2 m3 m4 {10/q*5.551e+09*l}       ; the band (13.4 pH, 0.867 ohm)
L3 m4 n {10/q*0.06829*l}          ; section 3, corner 21.9 GHz: the loss that rises at the
R3 m4 n {10/q*9.407e+09*l}        ; top of the band (10.7 pH, 1.47 ohm)
C1 p n {6.829e-24/l}              ; 43.7 fF across (resonance 61 GHz): holds L up at 18 GHz, which no RL network alone does within 1% (docs/failures.md 10)
.ends fd_coil
