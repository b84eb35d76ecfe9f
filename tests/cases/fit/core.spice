* small stand-in for an extracted core: two micromixer units, one bottom and one top quad pair
.subckt core rf_in lo_i_p lo_i_n lo_q_p lo_q_n vb_cb out_p out_n vdd vss
X1 vdd out_p vss rppd l=9.75u w=2u
Xmm_XQ11_1 tail_p vb_cb xmm_e11_1 vss npn13g2 nx=1
X27 tail_n vb_cb xmm_c2 vss npn13g2 nx=1
Xqi_XQA1 mid_p lo_i_p tail_p vss npn13g2 nx=1
Xqi_XQB1 mid_n lo_i_p tail_n vss npn13g2 nx=1
Xqq_XQA1 out_p lo_q_p mid_p vss npn13g2 nx=1
X30 out_n lo_q_p mid_n vss npn13g2 nx=1
Cw0 tail_p out_p 2.5e-15
.ends core
