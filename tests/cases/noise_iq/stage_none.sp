* RF stage case: a core with its micromixer under another name
.subckt micromixer_iq rf_in i_p i_n q_p q_n vb_cb vss
XQ1_1 x x e1_1 vss npn13G2 Nx=1
.ends

.subckt core_iq rf_in vb_cb vss
xmix rf_in tail_i_p tail_i_n tail_q_p tail_q_n vb_cb vss micromixer_iq
.ends

.subckt impari_iq rf vss
xcore rf vb_cb vss core_iq
.ends

xdut rf 0 impari_iq
.end
