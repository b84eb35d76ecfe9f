* Subcircuit that is never closed
.subckt cell_t a b vss
XQ1 a b vss vss npn13G2 Nx=1
x1 n1 n2 0 cell_t
.end
