* Core of the flattening case, found through the root folder
.subckt core_t in out_p out_n vdd vss params: w=1
xqi out_p in tail vss pair_t
XQ5_1 tail bias vss vss npn13G2 Nx=1
XQ5_2 tail bias GND vss npn13G2 Nx=1
XRB vdd bias vss rppd w=1u l=10u
CF out_n vss 1p
.ends
