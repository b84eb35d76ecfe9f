* Impari core: micromixer, stacked quads and load (the drawn block)

.subckt core rf_in lo_i_p lo_i_n lo_q_p lo_q_n vb_cb out_p out_n vdd vss

* RF current into the bottom quad's tails
xmm rf_in tail_p tail_n vb_cb vss micromixer

* LO I commutates first, LO Q on top of it, so the output sees sgn(I) sgn(Q) at 2 LO
xqi tail_p tail_n lo_i_p lo_i_n mid_p mid_n vss quad
xqq mid_p mid_n lo_q_p lo_q_n out_p out_n vss quad

xload out_p out_n vdd vss load

.ends core
