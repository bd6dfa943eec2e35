* fd_core: the RF chain of FaithfulDelay.
*   RFA - SPDT in (sel L0) - section 0 (1 unit) - DPDT0 (X0) - section 1 (2 units) - DPDT1 (X1)
*   - section 2 (4) - DPDT2 (X2) - section 3 (8) - DPDT3 (X3) - section 4 (16) - SPDT out (sel L4) - RFB
* Section i carries the signal on lane L_i: lane 1 is its delay line of 2^i units, lane 0 the
* reference lane. DPDT i sits between sections i and i+1: la = L_i, lb = L_(i+1), crossing
* when X_i = 1. A path meets six series devices in every code. Bidirectional; RFA is the input.
* Lane wires follow the floorplan (README, Floorplan; R3-4), each an fd_wire of its length:
*   section 0: reference 80 um; delay lane 40 um feed, the unit, 40 um feed (80 um in all)
*   sections 1-4: reference 120 um (80 um along the spine and a 40 um jog); delay lane folded
*     in a U over the two switch ports: 20 um feed, half the units, an 80 um turn, the other
*     half, 20 um feed (120 um in all)
* So both lanes of a section carry the same wire: each step stays its 2^i units.
* Needs fd_coil, fd_clc, fd_lines, fd_wire, fd_spdt, fd_dpdt; the two switch cells come from
* the sign-off netlist (never included here, so an extracted cell cannot lose to a schematic copy).
.subckt fd_core rfa rfb l0 l1 l2 l3 l4 x0 x1 x2 x3 vdd vss
XSIN  rfa s0r s0d l0 vdd vss fd_spdt                  ; t0 = reference lane, t1 = delay lane
* section 0: 1 unit
XW0R  s0r s0rb fd_wire len=80
XW0A  s0d s0da fd_wire len=40
XD1   s0da s0db fd_line1
XW0B  s0db s0e fd_wire len=40
XP0   s0rb s0e s1r s1d x0 l0 l1 vdd vss fd_dpdt       ; a0 = lane 0, a1 = lane 1 of section 0
* section 1: 2 units
XW1R  s1r s1rb fd_wire len=120
XW1A  s1d s1da fd_wire len=20
XD2a  s1da s1dt fd_line1
XW1T  s1dt s1du fd_wire len=80
XD2b  s1du s1db fd_line1
XW1B  s1db s1e fd_wire len=20
XP1   s1rb s1e s2r s2d x1 l1 l2 vdd vss fd_dpdt
* section 2: 4 units
XW2R  s2r s2rb fd_wire len=120
XW2A  s2d s2da fd_wire len=20
XD4a  s2da s2dt fd_line2
XW2T  s2dt s2du fd_wire len=80
XD4b  s2du s2db fd_line2
XW2B  s2db s2e fd_wire len=20
XP2   s2rb s2e s3r s3d x2 l2 l3 vdd vss fd_dpdt
* section 3: 8 units
XW3R  s3r s3rb fd_wire len=120
XW3A  s3d s3da fd_wire len=20
XD8a  s3da s3dt fd_line4
XW3T  s3dt s3du fd_wire len=80
XD8b  s3du s3db fd_line4
XW3B  s3db s3e fd_wire len=20
XP3   s3rb s3e s4r s4d x3 l3 l4 vdd vss fd_dpdt
* section 4: 16 units
XW4R  s4r s4rb fd_wire len=120
XW4A  s4d s4da fd_wire len=20
XD16a s4da s4dt fd_line8
XW4T  s4dt s4du fd_wire len=80
XD16b s4du s4db fd_line8
XW4B  s4db s4e fd_wire len=20
XSOUT rfb s4rb s4e l4 vdd vss fd_spdt                 ; output SPDT: lane 1 is the delayed one
.ends fd_core
