Impari model check: whole mixer on transistors, two tones 4 MHz apart for IIP3, on a coherent 250 ns window

.include spice/impari.spice
.include benches/rf_two_tone.spice
.include benches/lo_drive.spice

vdd vdd 0 {vdd}
iref vdd iref dc 100u

* the tones and level of model_iip3_check: IF at 20 and 24 MHz, IM3 at 16 and 28 MHz
xrf rf rf_two_tone dbm=-35 f1=5.22g f2=5.224g
xlo lo_p lo_n lo_drive dbm=0

xdut rf lo_p lo_n if_p if_n iref vdd 0 impari

rload if_p if_n 2k
cload if_p if_n 1p

.save v(if_p) v(if_n) v(xrf.emf)

* 4 ps steps: IIP3 reads within 0.15 dB of 2 ps (slow_cold, 0.03 dB at the other corners), and no IM2 is read here
.control
tran 4p 270n 0 4p
set filetype=binary
write iip3_mixer.raw
.endc

.end
