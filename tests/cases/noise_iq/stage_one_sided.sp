* RF stage case: channel Q's outputs reach no device of the micromixer
.subckt micromixer_iq rf_in i_p i_n q_p q_n vb_cb vss
XCBLK_1 rf_in x cap_cmim w=25.8u l=25.8u
XQ1_1 x x e1_1 vss npn13G2 Nx=1
XRE1_1 e1_1 vss vss rppd w=2u l=1.45u
XQ11_1 i_p vb_cb e11_1 vss npn13G2 Nx=1
XRE11_1 e11_1 x vss rppd w=2u l=1.45u
XQ2_1 c2_i x e2_1 vss npn13G2 Nx=1
XQ12_1 i_n vb_cb c2_i vss npn13G2 Nx=1
.ends

.subckt core_iq rf_in vb_cb vss
xmm rf_in tail_i_p tail_i_n tail_q_p tail_q_n vb_cb vss micromixer_iq
.ends

.subckt impari_iq rf vss
xcore rf vb_cb vss core_iq
.ends

xdut rf 0 impari_iq
.end
