* fd_core: the RF chain of FaithfulDelay.
*   RFA - SPDT in (sel L0) - section 0 (1 unit) - DPDT0 (X0) - section 1 (2 units) - DPDT1 (X1)
*   - section 2 (4) - DPDT2 (X2) - section 3 (8) - DPDT3 (X3) - section 4 (16) - SPDT out (sel L4) - RFB
* Section i carries the signal on lane L_i: lane 1 is its delay line of 2^i units, lane 0 the
* reference lane, a plain connection between the two switch blocks (both are matched alone).
* DPDT i sits between sections i and i+1: la = L_i, lb = L_(i+1), crossing when X_i = 1.
* A path meets six series devices in every code. Bidirectional; RFA is the input in receive use.
* Needs fd_coil, fd_clc, fd_lines, fd_spdt, fd_dpdt; the two switch cells come from the
* sign-off netlist (never included here, so an extracted cell cannot lose to a schematic copy).
.subckt fd_core rfa rfb l0 l1 l2 l3 l4 x0 x1 x2 x3 vdd vss
XSIN  rfa s0r s0d l0 vdd vss fd_spdt                  ; t0 = reference lane, t1 = delay lane
XD1   s0d s0e fd_line1                                ; section 0 delay lane: 1 unit
XP0   s0r s0e s1r s1d x0 l0 l1 vdd vss fd_dpdt        ; a0 = lane 0, a1 = lane 1 of section 0
XD2   s1d s1e fd_line2                                ; section 1: 2 units
XP1   s1r s1e s2r s2d x1 l1 l2 vdd vss fd_dpdt
XD4   s2d s2e fd_line4                                ; section 2: 4 units
XP2   s2r s2e s3r s3d x2 l2 l3 vdd vss fd_dpdt
XD8   s3d s3e fd_line8                                ; section 3: 8 units
XP3   s3r s3e s4r s4d x3 l3 l4 vdd vss fd_dpdt
XD16  s4d s4e fd_line16                               ; section 4: 16 units
XSOUT rfb s4r s4e l4 vdd vss fd_spdt                  ; output SPDT: lane 1 is the delayed one
.ends fd_core
