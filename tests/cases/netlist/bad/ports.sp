* Instance with one node too few for its subcircuit
.subckt cell_t a b vss
XQ1 a b vss vss npn13G2 Nx=1
.ends
x1 n1 n2 cell_t
.end
