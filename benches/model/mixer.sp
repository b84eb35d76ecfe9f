Impari model fit: whole mixer on transistors under the mixer bench's conditions

.include spice/impari.spice
.include benches/rf_drive.spice
.include benches/lo_drive.spice

vdd vdd 0 {vdd}
iref vdd iref dc 100u

xrf rf rf_drive dbm=-40
xlo lo_p lo_n lo_drive dbm=0

xdut rf lo_p lo_n if_p if_n iref vdd 0 impari

rload if_p if_n 2k
cload if_p if_n 1p

.save v(if_p) v(if_n) v(xrf.emf) i(vdd)

* 4 ps steps, as in the mixer bench
.control
tran 4p 120n 0 4p
set filetype=binary
write mixer.raw
.endc

.end
