* Instance of a subcircuit that nobody defines
.subckt cell_t a b vss
XQ1 a b vss vss npn13G2 Nx=1
XU1 a b vss mystery_t
.ends
x1 n1 n2 0 cell_t
.end
