* core whose micromixer units are missing, so no collector sits on a quad tail
.subckt core rf_in lo_i_p lo_i_n lo_q_p lo_q_n vb_cb out_p out_n vdd vss
Xqq_XQA1 out_p lo_q_p mid_p vss npn13g2 nx=1
X30 out_n lo_q_p mid_n vss npn13g2 nx=1
.ends core
