Impari model fit: micromixer into the switching quads, two tones 10 MHz apart at -35 dBm each, read at the core's outputs and the IF pins

.include benches/rf_two_tone.spice
.include benches/lo_drive.spice

vdd vdd 0 {vdd}
iref vdd iref dc 100u

.include benches/model/probed_top.spice

* IF tones at 30 and 40 MHz, so IM3 (20, 50 MHz) and IM2 (10 MHz) fall on bins of their own
xrf rf rf_two_tone dbm=-35 f1=5.23g f2=5.24g
xlo lo_p lo_n lo_drive dbm=0

rload if_p if_n 2k
cload if_p if_n 1p

.save v(rf) i(vquad_p) i(vquad_n) v(if_p) v(if_n) v(xrf.emf)

.control
tran 2p 160n 0 2p
set filetype=binary
write core_two_tone.raw
.endc

.end
