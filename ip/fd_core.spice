* fd_core: the RF chain of FaithfulDelay.
*   RFA - SPDT in (sel L0) - section 0 (1 unit) - DPDT0 (X0) - section 1 (2 units) - DPDT1 (X1)
*   - section 2 (4) - DPDT2 (X2) - section 3 (8) - DPDT3 (X3) - section 4 (16) - SPDT out (sel L4)
*   - attenuator (T[2:0]: 0.5, 1, 2 dB) - RFB
* Section i carries the signal on lane L_i: lane 1 is its delay line of 2^i units, lane 0 the
* reference lane. DPDT i sits between sections i and i+1: la = L_i, lb = L_(i+1), crossing
* when X_i = 1. A path meets six series devices in the delay chain in every code and two more in
* the attenuator, whose code 0 (trim 0) is in the path in every delay state. Bidirectional; RFA
* is the input.
* Lane wires follow the floorplan (README, Floorplan; R3-4), each an fd_wire of its length:
*   section 0: reference 80 um; delay lane 40 um feed, the unit, 40 um feed (80 um in all)
*   sections 1-4: reference 120 um (80 um along the spine and a 40 um jog); delay lane folded
*     in a U over the two switch ports: 20 um feed, half the units, an 80 um turn, the other
*     half, 20 um feed (120 um in all)
* So both lanes of a section carry the same wire: each step stays its 2^i units.
* Each section's two lanes are a subcircuit of their own (fd_section0 ... fd_section4, pins
* ra da rb db: reference and delay lane at the a end, then at the b end), so the model bench
* runs the very lanes that the core holds.
* Needs fd_coil, fd_clc, fd_lines, fd_wire, fd_spdt, fd_dpdt, fd_atten; the three drawn cells come
* from the sign-off netlist (never included here, so an extracted cell cannot lose to a schematic copy).
* section 0: 1 unit
.subckt fd_section0 ra da rb db
XWR  ra rb fd_wire len=80                  ; reference lane
XWA  da dm fd_wire len=40                  ; delay lane: 40 um feed, the unit, 40 um feed
XD1  dm dn fd_line1
XWB  dn db fd_wire len=40
.ends fd_section0

* section 1: 2 units, folded in a U
.subckt fd_section1 ra da rb db
XWR  ra rb fd_wire len=120                 ; reference lane: 80 um spine and a 40 um jog
XWA  da dm fd_wire len=20                  ; delay lane: 20 um feed, 1 unit, 80 um turn, 1 unit, 20 um feed
XDa  dm dt fd_line1
XWT  dt du fd_wire len=80
XDb  du dn fd_line1
XWB  dn db fd_wire len=20
.ends fd_section1

* section 2: 4 units, folded in a U
.subckt fd_section2 ra da rb db
XWR  ra rb fd_wire len=120                 ; reference lane: 80 um spine and a 40 um jog
XWA  da dm fd_wire len=20                  ; delay lane: 20 um feed, 2 units, 80 um turn, 2 units, 20 um feed
XDa  dm dt fd_line2
XWT  dt du fd_wire len=80
XDb  du dn fd_line2
XWB  dn db fd_wire len=20
.ends fd_section2

* section 3: 8 units, folded in a U
.subckt fd_section3 ra da rb db
XWR  ra rb fd_wire len=120                 ; reference lane: 80 um spine and a 40 um jog
XWA  da dm fd_wire len=20                  ; delay lane: 20 um feed, 4 units, 80 um turn, 4 units, 20 um feed
XDa  dm dt fd_line4
XWT  dt du fd_wire len=80
XDb  du dn fd_line4
XWB  dn db fd_wire len=20
.ends fd_section3

* section 4: 16 units, folded in a U
.subckt fd_section4 ra da rb db
XWR  ra rb fd_wire len=120                 ; reference lane: 80 um spine and a 40 um jog
XWA  da dm fd_wire len=20                  ; delay lane: 20 um feed, 8 units, 80 um turn, 8 units, 20 um feed
XDa  dm dt fd_line8
XWT  dt du fd_wire len=80
XDb  du dn fd_line8
XWB  dn db fd_wire len=20
.ends fd_section4

.subckt fd_core rfa rfb l0 l1 l2 l3 l4 x0 x1 x2 x3 t0 t1 t2 vdd vss
XSIN  rfa s0r s0d l0 vdd vss fd_spdt                  ; throw 0 (s0r) = reference lane, throw 1 (s0d) = delay lane
XS0   s0r s0d s1r0 s1d0 fd_section0
XP0   s1r0 s1d0 s1r s1d x0 l0 l1 vdd vss fd_dpdt      ; a0 = lane 0, a1 = lane 1 of section 0
XS1   s1r s1d s2r0 s2d0 fd_section1
XP1   s2r0 s2d0 s2r s2d x1 l1 l2 vdd vss fd_dpdt
XS2   s2r s2d s3r0 s3d0 fd_section2
XP2   s3r0 s3d0 s3r s3d x2 l2 l3 vdd vss fd_dpdt
XS3   s3r s3d s4r0 s4d0 fd_section3
XP3   s4r0 s4d0 s4r s4d x3 l3 l4 vdd vss fd_dpdt
XS4   s4r s4d s5r s5d fd_section4
XSOUT so s5r s5d l4 vdd vss fd_spdt                   ; output SPDT: lane 1 is the delayed one
XAT   so rfb t0 t1 t2 vdd vss fd_atten               ; p faces the output SPDT, q is RFB
.ends fd_core
