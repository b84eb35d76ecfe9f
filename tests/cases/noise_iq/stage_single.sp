* RF stage case: the single mixer's micromixer, with one output pair and no channel ports
.subckt micromixer rf_in out_p out_n vb_cb vss
XQ1_1 x x e1_1 vss npn13G2 Nx=1
XQ11_1 out_p vb_cb x vss npn13G2 Nx=1
.ends

.subckt core_iq rf_in vb_cb vss
xmm rf_in tail_p tail_n vb_cb vss micromixer
.ends

.subckt impari_iq rf vss
xcore rf vb_cb vss core_iq
.ends

xdut rf 0 impari_iq
.end
