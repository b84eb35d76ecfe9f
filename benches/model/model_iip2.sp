Impari model: two tones 10 MHz apart for IIP2

.include benches/rf_two_tone.spice
.include benches/lo_drive.spice
.include model_card.spice

vdd vdd 0 {vdd}
iref vdd iref dc 100u

* IF tones at 30 and 40 MHz, IM2 at 10 MHz, as in the transistor two-tone run
xrf rf rf_two_tone dbm=-35 f1=5.23g f2=5.24g
xlo lo_p lo_n lo_drive dbm=0

nmix rf lo_p lo_n if_p if_n iref vdd 0 impari_fit

rload if_p if_n 2k
cload if_p if_n 1p

.options reltol=1e-8
.save v(if_p) v(if_n) v(xrf.emf)

.control
tran 2p 160n 0 2p
set filetype=binary
write model_iip2.raw
.endc

.end
