* fd_lines: the five binary delay lines, n identical fd_clc units in cascade.
* The same unit everywhere, so a line's dispersion scales with n and the per-frequency
* straight-line fit of the residual takes it out.
.subckt fd_line1 a b
X1 a b fd_clc                                ; 1 unit, 3.125 ps
.ends fd_line1

.subckt fd_line2 a b
X1 a m fd_line1                              ; 2 units, 6.25 ps
X2 m b fd_line1
.ends fd_line2

.subckt fd_line4 a b
X1 a m fd_line2                              ; 4 units, 12.5 ps
X2 m b fd_line2
.ends fd_line4

.subckt fd_line8 a b
X1 a m fd_line4                              ; 8 units, 25 ps
X2 m b fd_line4
.ends fd_line8

.subckt fd_line16 a b
X1 a m fd_line8                              ; 16 units, 50 ps
X2 m b fd_line8
.ends fd_line16
