* RF stage case: a core with no micromixer net
.subckt core out_p lo_p tail vdd vss
Xqi_XQA1 out_p lo_p tail vss npn13G2 Nx=1
X10 vdd out_p vss rppd w=2u l=9.75u
.ends

xdut out lo tail vdd 0 core
xcore out lo tail vdd 0 core
.end
