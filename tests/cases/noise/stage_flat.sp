* RF stage case: a flat core as Magic extracts it, with one unnamed mirror unit and unnamed resistors
.subckt core rf_in lo_p lo_n vb_cb out_p out_n vdd vss
Xmm_XQ1_1 xmm_x xmm_x xmm_e1_1 vss npn13G2 Nx=1
X20 tail_n vb_cb xmm_c2 vss npn13G2 Nx=1
X3 xmm_e1_1 vss vss rppd w=2u l=1.45u
X7 rf_in xmm_x cap_cmim w=25.8u l=25.8u
Xqi_XQA1 out_p lo_p tail_n vss npn13G2 Nx=1
X10 vdd out_p vss rppd w=2u l=9.75u
.ends

.subckt impari rf lo_p lo_n if_p if_n vdd vss
xcore rf lo_p lo_n vb if_p if_n vdd vss core
.ends

xdut rf lo_p lo_n if_p if_n vdd 0 impari
.end
