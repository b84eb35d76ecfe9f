* Library call outside the PDK
.lib models/own.lib typical
XQ1 c b e 0 npn13G2 Nx=1
.end
