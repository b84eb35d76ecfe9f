* npn13G2 with three pins
XQ1 c b e npn13G2 Nx=1
.end
