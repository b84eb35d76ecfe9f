* Leaf cells of the flattening case
.subckt pair_t c b e vss
XQA1 c b e vss npn13G2 Nx=1
XQA2 inner b e vss npn13g2
+ Nx=1
XR1 c inner vss rppd w=1e-6 l=2e-6 m=1 b=0
.ends pair_t
