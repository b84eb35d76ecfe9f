Impari model check: two tones 4 MHz apart for IIP3 beside iip3_mixer, on a coherent 250 ns window

.include benches/rf_two_tone.spice
.include benches/lo_drive.spice
.include model_card.spice

vdd vdd 0 {vdd}
iref vdd iref dc 100u

* IF tones at 20 and 24 MHz, IM3 at 16 and 28 MHz
xrf rf rf_two_tone dbm=-35 f1=5.22g f2=5.224g
xlo lo_p lo_n lo_drive dbm=0

nmix rf lo_p lo_n if_p if_n iref vdd 0 impari_fit

rload if_p if_n 2k
cload if_p if_n 1p

.options reltol=1e-8
.save v(if_p) v(if_n) v(xrf.emf)

.control
tran 5p 270n 0 5p
set filetype=binary
write model_iip3_check.raw
.endc

.end
