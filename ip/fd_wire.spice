* fd_wire: a lane wire of the floorplan (README, Floorplan) as one lumped pi section:
* TopMetal2, 26 um wide, over a Metal1 ground plane. Never drawn with the cells.
* Per-um values from the kit's typical interconnect stack (ITF: TopMetal2 3.0 um thick,
* 14.1 um above the top of Metal1 through oxide of er 4.1) and the microstrip equations of
* Hammerstad and Jensen with the strip's thickness correction:
*   Z0 = 49.5 ohm, eps_eff = 3.14, delay 5.91 fs/um
*   L' = Z0 * delay = 0.293 pH/um, C' = delay / Z0 = 0.119 fF/um
*   R' = 2 Rs / w = 2.6 mohm/um: aluminium's skin resistance Rs = 0.033 ohm/sq at 10 GHz
*        (skin depth 0.84 um, under the strip's 3 um), strip plus ground return
* One pi section holds while the wire's delay is far below 1/(pi 18 GHz) = 17.7 ps: 120 um
* is 0.71 ps. R is fixed (its 10 GHz value), so the model is the same in .ac, .sp and .tran.
.subckt fd_wire a b len=80
L1 a m {0.293p*len}                         ; series inductance of the strip
R1 m b {2.6m*len}                           ; skin-effect loss at 10 GHz
C1 a 0 {0.119f*len/2}                       ; half the strip's capacitance to ground at each end
C2 b 0 {0.119f*len/2}
.ends fd_wire
