* fd_atten_sw: three-bit amplitude-trim attenuator cell (drawn leaf), 0.5, 1 and 2 dB.
*   p faces the output SPDT, q is RFB. t0 = 0.5 dB, t1 = 1 dB, t2 = 2 dB; a bit at 1 attenuates.
*   p - [1 dB bridged T] - pm ... qm - [2 dB bridged T] - q, the 0.5 dB switched shunt at qm.
*   pm and qm are joined outside the cell by fd_atten's middle coil (a lumped model, not drawn).
* The reference path (code 0) crosses two series devices, the bridged T's bypasses (review T-3).
* A bridged T (bridge R1 across its ends, arms Ra = 50 ohm from each end to its middle, shunt arm
* R2 from the middle to vss) is matched in both states: bypass on and shunt arm off, or bypass off
* and shunt arm on. Its loss is set by R1/Ra and R2/Ra, so the rppd corner (+-10%) moves all its
* resistors alike and its step only to second order; the switched shunt's step is set by its
* resistance against 50 ohm and moves with the rppd corner to first order (docs/failures.md 39).
* Every resistor is rppd 0.5 um long, so that each carries the same share of head resistance
* (about 35%) and the ratios hold over the corners (docs/failures.md 39, 40); R = 200 ohm.um / w
* at tt (hand runs of the kit's rppd).
* Each node keeps nearly the same capacitance in both states of its bit, since the block's group
* delay follows it (50 ohm x 1 fF / 2 = 0.025 ps): shunt devices on the RF side of their
* resistors, and a MIM capacitor across each shunt resistor that joins the node only in the
* attenuating state (docs/failures.md 38, 40).
* Every RF NMOS is sg13_lv at 0.13 um, body floated in its own isolbox (review T-5), tied to
* vss through a 10 kohm rppd, deep n-well to vdd through 59 kohm rhigh, gate driven through
* fd_gate_bias, as in the switch cells; RF nodes sit at 0 V DC.
.subckt fd_atten_sw p pm qm q t0 t1 t2 vdd vss
* local inverters: tkb = NOT tk, so that each gate bias (itself inverting) gets the right sense
XMN0 t0b t0 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u ; as the switch cells' local inverter
XMP0 t0b t0 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; twice the NMOS (review R5-5)
XMN1 t1b t1 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XMP1 t1b t1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMN2 t2b t2 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XMP2 t2b t2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
* gate drives (g = NOT in)
XB1  t1  gs1 vdd vss fd_gate_bias          ; 1 dB bypass on when t1 = 0
XB2  t2  gs2 vdd vss fd_gate_bias          ; 2 dB bypass on when t2 = 0
XBH0 t0b gh0 vdd vss fd_gate_bias          ; 0.5 dB shunt on when t0 = 1
XBH1 t1b gh1 vdd vss fd_gate_bias          ; 1 dB shunt arm on when t1 = 1
XBH2 t2b gh2 vdd vss fd_gate_bias          ; 2 dB shunt arm on when t2 = 1
* 1 dB bridged T, p to pm
XMS1 p gs1 pm bs1 sg13_lv_nmos w=120u l=0.13u ng=48 as=23.55p ad=22.8p ps=143.84u pd=138.24u ; bypass, the switch cells' series device: 5.5 ohm at tt, 8.2 at ss_hot (bench vt), across R1 || 2 Ra
XR11 p pm vss rppd w=25.95u l=0.5u b=0      ; R1 = 7.71 ohm (K = 1.154): a 1.246 dB matched T, the 1 dB step plus the loss its bypass adds in code 0 (R1 || 2 Ra || bypass), centred over the corners (docs/failures.md 39)
XRA1 p m1 vss rppd w=4u l=0.5u b=0          ; Ra = 50 ohm
XRB1 pm m1 vss rppd w=4u l=0.5u b=0         ; Ra
XR21 h1 vss vss rppd w=0.685u l=0.5u b=0    ; R2 = 324 ohm less the shunt device's 33 ohm
XC21 h1 vss cap_cmim w=1.8u l=1.8u          ; joins m1 when the arm is on, for the capacitance the bypass loses when off; swept on the extracted cell (docs/failures.md 40)
XMH1 m1 gh1 h1 bh1 sg13_lv_nmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u ; 33 ohm at tt (655 ohm.um / 20 um, as bench vt's series device scales): 10% of R2, so its corner spread (+-50%) moves the step by about 2.5% (a bridged T's loss moves half as much as R2 alone, by hand calculation)
* 2 dB bridged T, qm to q
XMS2 qm gs2 q bs2 sg13_lv_nmos w=120u l=0.13u ng=48 as=23.55p ad=22.8p ps=143.84u pd=138.24u ; bypass, as XMS1
XR12 qm q vss rppd w=13u l=0.5u b=0         ; R1 = 15.4 ohm (K = 1.308): 2.332 dB matched, as XR11
XRA2 qm m2 vss rppd w=4u l=0.5u b=0         ; Ra
XRB2 q m2 vss rppd w=4u l=0.5u b=0          ; Ra
XR22 h2 vss vss rppd w=1.365u l=0.5u b=0    ; R2 = 162 ohm less the shunt device's 16 ohm
XC22 h2 vss cap_cmim w=3.4u l=3.4u          ; joins m2 when the arm is on, as XC21
XMH2 m2 gh2 h2 bh2 sg13_lv_nmos w=40u l=0.13u ng=16 as=8.35p ad=7.6p ps=51.68u pd=46.08u ; 16 ohm at tt: 10% of R2, as XMH1
* 0.5 dB switched shunt at qm
XR05 h0 vss vss rppd w=0.5u l=0.605u b=0    ; 484 ohm less the device's 33 (0.605 um long at the kit's 0.5 um width): 0.5 dB at qm between the coils (421 ohm between bare 50 ohm planes), centred over the corners
XMH0 qm gh0 h0 bh0 sg13_lv_nmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u ; 33 ohm at tt: 7% of the shunt's 484 ohm
XC05 h0 vss cap_cmim w=1.15u l=1.15u        ; joins qm when the shunt is on (about the smallest the kit draws: 1.3 um2)
* floated bodies: an isolbox for each device (review T-5)
XIS1 bs1 nws1 vss isolbox l=7u w=33u
XIS2 bs2 nws2 vss isolbox l=7u w=33u
XIH0 bh0 nwh0 vss isolbox l=7u w=10u
XIH1 bh1 nwh1 vss isolbox l=7u w=10u
XIH2 bh2 nwh2 vss isolbox l=7u w=14u
XRBS1 bs1 vss vss rppd w=0.5u l=19u b=0    ; 10 kohm: the body floats at RF and sits at 0 V DC
XRBS2 bs2 vss vss rppd w=0.5u l=19u b=0
XRBH0 bh0 vss vss rppd w=0.5u l=19u b=0
XRBH1 bh1 vss vss rppd w=0.5u l=19u b=0
XRBH2 bh2 vss vss rppd w=0.5u l=19u b=0
XRNS1 nws1 vdd vss rhigh w=0.5u l=18u b=0  ; 59 kohm: the deep n-well floats at RF (R3-1)
XRNS2 nws2 vdd vss rhigh w=0.5u l=18u b=0
XRNH0 nwh0 vdd vss rhigh w=0.5u l=18u b=0
XRNH1 nwh1 vdd vss rhigh w=0.5u l=18u b=0
XRNH2 nwh2 vdd vss rhigh w=0.5u l=18u b=0
.ends fd_atten_sw
