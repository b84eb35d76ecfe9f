Impari model fit: the stacked quads' switching gain with the real LO, RF current injected at the tails

.include benches/rf_drive.spice
.include benches/lo_drive.spice

vdd vdd 0 {vdd}
iref vdd iref dc 100u

* the impari top level, with the core's micromixer and top-quad collectors brought out
xbias iref vb_cb vb_i vb_q vb_n vcm_ref vdd 0 bias
xpoly lo_p lo_n vb_i vb_q lo_i_p lo_i_n lo_q_p lo_q_n 0 polyphase
xcore rf lo_i_p lo_i_n lo_q_p lo_q_n vb_cb out_p out_n vdd 0 mm_p mm_n tail_p tail_n quad_p quad_n core_probe
xif out_p out_n if_p if_n vb_n vcm_ref vdd 0 ifamp

vmm_p mm_p tail_p 0
vmm_n mm_n tail_n 0
vquad_p quad_p out_p 0
vquad_n quad_n out_n 0

* RF generator off, so rf carries only the 2LO leakage; the micromixer keeps the quads' DC
xrf rf rf_drive on=0
xlo lo_p lo_n lo_drive dbm=0

* 5.22 GHz tail current, 20 uA peak on each side in antiphase, about the micromixer's at -40 dBm
iinj_p 0 tail_p dc 0 sin(0 20u 5.22g)
iinj_n 0 tail_n dc 0 sin(0 -20u 5.22g)

rload if_p if_n 2k
cload if_p if_n 1p

.save v(rf) v(lo_p) v(lo_n) v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n) v(if_p) v(if_n)
.save i(vquad_p) i(vquad_n) @iinj_p[current] @iinj_n[current]

.control
tran 2p 120n 0 2p
set filetype=binary
write switching.raw
.endc

.end
