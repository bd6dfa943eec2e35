* fd_coil: lumped model of an on-chip coil with a Q of 10 at every frequency.
* Never drawn: the specification takes coils as lumped models outside the drawn core.
*   R = rdc + 2*pi*(hertz + fd_fq)*l/q
* hertz is the analysis frequency in .ac and .sp and is 0 in .op and .tran; fd_fq is a
* global parameter that every deck sets: 0 in every .ac/.sp run (else R doubles), the tone
* frequency in a .tran so that the coil keeps its loss at that tone (design review DR7).
* rdc >= 1 mOhm keeps the operating point finite (the resistor becomes a B-source).
.subckt fd_coil p n l=156.25p q=10 rdc=1m
L1 p m {l}
R1 m n r={rdc + 2*pi*(hertz + fd_fq)*l/q}
.ends fd_coil
