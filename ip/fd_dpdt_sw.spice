* fd_dpdt_sw: series-shunt DPDT switch cell (drawn leaf), crossing or passing two lanes.
*   x = 0: a0-b0 and a1-b1 (straight); x = 1: a0-b1 and a1-b0 (crossed).
*   la selects the active lane at the a side, lb at the b side (x = la ^ lb from the logic);
*   the shunts ground the idle ports: a(1-la) and b(1-lb).
* Each active node sees one on series device, one off series device to a grounded idle port
* and one off shunt, in every state, so the cell's S-parameters do not depend on the state.
* Devices as in fd_spdt_sw (sg13_lv, 0.13 um, floated bodies, gate drives through rppd);
* series devices single, every path crosses one series device here.
.subckt fd_dpdt_sw a0 a1 b0 b1 x la lb vdd vss
* local inverters, NMOS 3 um as the gate drives' own (fd_gate_bias, two 1.5 um fingers), PMOS 6 um
* (two 3 um fingers): each drives one or two 3/3 um drivers and their wiring; the former 0.3/0.6 um
* gave 1.5-1.6 ns gates at ss_hot (review R4-1), and a 3 um PMOS made the PMOS edge the slow one on
* the crossed gates (0.196 ns against 0.110 ns for the NMOS edge, DPDT g2 at ss_hot, review R5-5).
* The PMOS is twice the NMOS from the kit's sg13_lv mobility ratio: uo 0.0172 against 0.0456 (2.6x
* at low field); velocity saturation at 0.13 um leaves 1.9-2.0x in drive (3 um devices at
* |vgs| = |vds| = vdd, an operating point of the kit's models run by hand: 1.97x at tt, 1.88x at
* ss_hot). Extracted cell at ss_hot (`signoff sim signoff/faithfuldelay.toml blocks_tran --corner
* ss_hot`, 2026-12-23): crossed gates g2, g3 0.936 ns rising, 0.953 ns falling (1.039 ns falling
* with a 3 um PMOS), the slowest gate of both cells; the xb stage alone (x mid-swing to xb
* mid-swing, a hand run in that run's folder) 0.106 ns on its NMOS edge, 0.103 ns on its PMOS
* edge (0.106 and 0.168 ns with 3 um, same measure). The cost is leakage: the cell's idle current
* 12.67 nA at tt (12.36 nA with 3 um), 18.63 nA at ss_hot (15.33 nA); bench supply at ff_hot, the
* whole chain, 2.99 uA (2.63 uA).
XMXN xb x vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u  ; drives XB2, XB3: about 20 fF of gate and 31 fF of wiring across the cell (extracted)
XMXP xb x vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; twice the NMOS (mobility ratio, above)
XMAN lab la vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u ; drives XB4
XMAP lab la vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMBN lbb lb vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u ; drives XB6
XMBP lbb lb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
* gate drives (g = NOT in)
XB0 x   g0 vdd vss fd_gate_bias            ; straight a0-b0 on when x = 0
XB1 x   g1 vdd vss fd_gate_bias            ; straight a1-b1 on when x = 0
XB2 xb  g2 vdd vss fd_gate_bias            ; crossed a0-b1 on when x = 1
XB3 xb  g3 vdd vss fd_gate_bias            ; crossed a1-b0 on when x = 1
XB4 lab g4 vdd vss fd_gate_bias            ; shunt a0 on when la = 1
XB5 la  g5 vdd vss fd_gate_bias            ; shunt a1 on when la = 0
XB6 lbb g6 vdd vss fd_gate_bias            ; shunt b0 on when lb = 1
XB7 lb  g7 vdd vss fd_gate_bias            ; shunt b1 on when lb = 0
* series devices, 120 um as in the SPDT (48 fingers x 2.5 um)
XM0 a0 g0 b0 bb0 sg13_lv_nmos w=120u l=0.13u ng=48 as=23.55p ad=22.8p ps=143.84u pd=138.24u
XM1 a1 g1 b1 bb1 sg13_lv_nmos w=120u l=0.13u ng=48 as=23.55p ad=22.8p ps=143.84u pd=138.24u
XM2 a0 g2 b1 bb2 sg13_lv_nmos w=120u l=0.13u ng=48 as=23.55p ad=22.8p ps=143.84u pd=138.24u
XM3 a1 g3 b0 bb3 sg13_lv_nmos w=120u l=0.13u ng=48 as=23.55p ad=22.8p ps=143.84u pd=138.24u
* shunt devices, 40 um as in the SPDT (16 fingers x 2.5 um)
XM4 a0 g4 vss bb4 sg13_lv_nmos w=40u l=0.13u ng=16 as=8.35p ad=7.6p ps=51.68u pd=46.08u
XM5 a1 g5 vss bb5 sg13_lv_nmos w=40u l=0.13u ng=16 as=8.35p ad=7.6p ps=51.68u pd=46.08u
XM6 b0 g6 vss bb6 sg13_lv_nmos w=40u l=0.13u ng=16 as=8.35p ad=7.6p ps=51.68u pd=46.08u
XM7 b1 g7 vss bb7 sg13_lv_nmos w=40u l=0.13u ng=16 as=8.35p ad=7.6p ps=51.68u pd=46.08u
* floated bodies, as in fd_spdt_sw
XI0 bb0 nw0 vss isolbox l=7u w=33u
XI1 bb1 nw1 vss isolbox l=7u w=33u
XI2 bb2 nw2 vss isolbox l=7u w=33u
XI3 bb3 nw3 vss isolbox l=7u w=33u
XI4 bb4 nw4 vss isolbox l=7u w=14u
XI5 bb5 nw5 vss isolbox l=7u w=14u
XI6 bb6 nw6 vss isolbox l=7u w=14u
XI7 bb7 nw7 vss isolbox l=7u w=14u
XR0 bb0 vss vss rppd w=0.5u l=19u b=0       ; 10 kohm body ties
XR1 bb1 vss vss rppd w=0.5u l=19u b=0
XR2 bb2 vss vss rppd w=0.5u l=19u b=0
XR3 bb3 vss vss rppd w=0.5u l=19u b=0
XR4 bb4 vss vss rppd w=0.5u l=19u b=0
XR5 bb5 vss vss rppd w=0.5u l=19u b=0
XR6 bb6 vss vss rppd w=0.5u l=19u b=0
XR7 bb7 vss vss rppd w=0.5u l=19u b=0
XRN0 nw0 vdd vss rhigh w=0.5u l=18u b=0       ; 59 kohm: the deep n-well floats at RF, so the p-well junction
XRN1 nw1 vdd vss rhigh w=0.5u l=18u b=0       ; (about 175 fF for 33 x 7 um) is in series with the deep n-well's
XRN2 nw2 vdd vss rhigh w=0.5u l=18u b=0       ; junction to the substrate and the body follows the swing (R3-1)
XRN3 nw3 vdd vss rhigh w=0.5u l=18u b=0
XRN4 nw4 vdd vss rhigh w=0.5u l=18u b=0
XRN5 nw5 vdd vss rhigh w=0.5u l=18u b=0
XRN6 nw6 vdd vss rhigh w=0.5u l=18u b=0
XRN7 nw7 vdd vss rhigh w=0.5u l=18u b=0
.ends fd_dpdt_sw
