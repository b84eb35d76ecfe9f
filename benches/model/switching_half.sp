Impari model fit: the stacked quads' switching gain at half the LO amplitude

.include benches/rf_drive.spice
.include benches/lo_drive.spice

vdd vdd 0 {vdd}
iref vdd iref dc 100u

.include benches/model/probed_top.spice

* RF generator off, so rf carries only the 2LO leakage; the micromixer keeps the quads' DC.
* The 20 MHz IF is read from 20 to 70 ns.
xrf rf rf_drive on=0
* 6.02 dB under the 0 dBm of the other benches, half the LO amplitude
xlo lo_p lo_n lo_drive dbm=-6.0206

* 5.22 GHz tail current, 20 uA peak on each side in antiphase, about the micromixer's at -40 dBm
iinj_p 0 tail_p dc 0 sin(0 20u 5.22g)
iinj_n 0 tail_n dc 0 sin(0 -20u 5.22g)

rload if_p if_n 2k
cload if_p if_n 1p

.save v(rf) v(lo_p) v(lo_n) v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n) v(if_p) v(if_n)
.save i(vquad_p) i(vquad_n) @iinj_p[current] @iinj_n[current] i(vdd)

* 4 ps steps, as in the switching run
.control
tran 4p 70n 0 4p
set filetype=binary
write switching_half.raw
.endc

.end
