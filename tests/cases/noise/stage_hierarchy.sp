* RF stage case: the schematic core, with the micromixer as its own subcircuit
.subckt micromixer rf_in out_p vss
XQ1_1 x x e1_1 vss npn13G2 Nx=1
XRE1_1 e1_1 vss vss rppd w=2u l=1.45u
XCBLK_1 rf_in x cap_cmim w=25.8u l=25.8u
.ends

.subckt core rf_in lo_p out_p vdd vss
xmm rf_in tail vss micromixer
Xqi_XQA1 out_p lo_p tail vss npn13G2 Nx=1
XRL_p vdd out_p vss rppd w=2u l=9.75u
.ends

xdut rf lo out vdd 0 core_top
.subckt core_top rf lo out vdd vss
xcore rf lo out vdd vss core
.ends
.end
