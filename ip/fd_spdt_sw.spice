* fd_spdt_sw: series-shunt SPDT switch cell (drawn leaf).
*   sel = 1: c joined to t1, t0 grounded by its shunt; sel = 0: c to t0, t1 grounded.
* Every RF NMOS is sg13_lv at the minimum 0.13 um length (highest Vt in this kit, which sets
* compression: an off device with floated gate and body conducts at a peak swing of 2 Vt),
* with its body floated in an isolbox (p-well in deep n-well, deep n-well to vdd through 59 kohm) and tied to
* vss through a 10 kohm rppd, and its gate driven through fd_gate_bias (design review DR2).
* Series devices are single (a path crosses exactly six); no device is stacked here.
* RF nodes sit at 0 V DC: the shunts and the rppd at c give every lane a DC path to vss.
* Sizes (first cut, typical): series 120 um: Ron 5.5 ohm at tt, 8.2 ohm at ss_hot (bench vt),
* since a series R alone between 50 ohm planes reflects R/(100+R) (-22.4 dB at 8.2 ohm); shunt
* 40 um: 16 ohm on an idle port (bench vt), its off capacitance loads the active one. Fingers 2.5 um; junction areas from the kit's geometry
* (z1 = 0.34 um end, z2 = 0.38 um shared diffusion).
.subckt fd_spdt_sw c t0 t1 sel vdd vss
* local inverter: selb = NOT sel, so each gate bias (itself inverting) gets the right sense
XMIN selb sel vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u ; as fd_gate_bias's: drives two 3/3 um drivers and their wiring (docs/failures.md 28)
XMIP selb sel vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; twice the NMOS: the kit's PMOS drives about half as hard at 0.13 um, so the edges match (docs/failures.md 34)
* gate drives (g = NOT in)
XB0 sel  g0 vdd vss fd_gate_bias           ; series c-t0 on when sel = 0
XB1 selb g1 vdd vss fd_gate_bias           ; series c-t1 on when sel = 1
XB2 selb g2 vdd vss fd_gate_bias           ; shunt t0 on when sel = 1
XB3 sel  g3 vdd vss fd_gate_bias           ; shunt t1 on when sel = 0
* series devices: 48 fingers x 2.5 um
XM0 c g0 t0 b0 sg13_lv_nmos w=120u l=0.13u ng=48 as=23.55p ad=22.8p ps=143.84u pd=138.24u ; Ron*W ~655 ohm.um at tt (bench vt)
XM1 c g1 t1 b1 sg13_lv_nmos w=120u l=0.13u ng=48 as=23.55p ad=22.8p ps=143.84u pd=138.24u ; same as XM0: both throws alike
* shunt devices: 16 fingers x 2.5 um
XM2 t0 g2 vss b2 sg13_lv_nmos w=40u l=0.13u ng=16 as=8.35p ad=7.6p ps=51.68u pd=46.08u ; grounds the idle throw
XM3 t1 g3 vss b3 sg13_lv_nmos w=40u l=0.13u ng=16 as=8.35p ad=7.6p ps=51.68u pd=46.08u ; same as XM2
* floated bodies: isolbox sized around each device (0.51 um a finger as drawn, body taps and margins)
XI0 b0 nw0 vss isolbox l=7u w=33u
XI1 b1 nw1 vss isolbox l=7u w=33u
XI2 b2 nw2 vss isolbox l=7u w=14u
XI3 b3 nw3 vss isolbox l=7u w=14u
XR0 b0 vss vss rppd w=0.5u l=19u b=0        ; 10 kohm: the body floats at RF (its few hundred fF are ~100 ohm at 10 GHz) and sits at 0 V DC
XR1 b1 vss vss rppd w=0.5u l=19u b=0
XR2 b2 vss vss rppd w=0.5u l=19u b=0
XR3 b3 vss vss rppd w=0.5u l=19u b=0
XRC c vss vss rppd w=0.5u l=38u b=0         ; 20 kohm DC return of the active path (0.01 dB at 50 ohm)
XRN0 nw0 vdd vss rhigh w=0.5u l=18u b=0       ; 59 kohm: the deep n-well floats at RF, so the p-well junction
XRN1 nw1 vdd vss rhigh w=0.5u l=18u b=0       ; (about 175 fF for 33 x 7 um) is in series with the deep n-well's
XRN2 nw2 vdd vss rhigh w=0.5u l=18u b=0       ; junction to the substrate and the body follows the swing (R3-1)
XRN3 nw3 vdd vss rhigh w=0.5u l=18u b=0
.ends fd_spdt_sw
