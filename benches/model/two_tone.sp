Impari datasheet: whole mixer on transistors, two tones 10 MHz apart at -40 dBm each

.include spice/impari.spice
.include benches/rf_two_tone.spice
.include benches/lo_drive.spice

vdd vdd 0 {vdd}
iref vdd iref dc 100u

* IF tones at 30 and 40 MHz, so IM3 (20, 50 MHz) and IM2 (10 MHz) fall on bins of their own
xrf rf rf_two_tone dbm=-40 f1=5.23g f2=5.24g
xlo lo_p lo_n lo_drive dbm=0

xdut rf lo_p lo_n if_p if_n iref vdd 0 impari

rload if_p if_n 2k
cload if_p if_n 1p

.save v(rf) v(if_p) v(if_n) v(xrf.emf)

.control
tran 2p 160n 0 2p
set filetype=binary
write two_tone.raw
.endc

.end
