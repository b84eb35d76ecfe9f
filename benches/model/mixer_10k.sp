Impari model check: whole mixer on transistors into 10 kOhm and 1 pF

.include spice/impari.spice
.include benches/rf_drive.spice
.include benches/lo_drive.spice

vdd vdd 0 {vdd}
iref vdd iref dc 100u

xrf rf rf_drive dbm=-40
xlo lo_p lo_n lo_drive dbm=0

xdut rf lo_p lo_n if_p if_n iref vdd 0 impari

* a second load, five times the receiver's
rload if_p if_n 10k
cload if_p if_n 1p

.save v(if_p) v(if_n) v(xrf.emf) i(vdd)

* 4 ps steps, as in the mixer bench
.control
tran 4p 120n 0 4p
set filetype=binary
write mixer_10k.raw
.endc

.end
