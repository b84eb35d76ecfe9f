Impari datasheet S11: the match bench's circuit from 5.0 to 5.4 GHz, written out for the plot

.include spice/impari.spice
.include benches/rf_drive.spice
.include benches/lo_drive.spice

vdd vdd 0 {vdd}
iref vdd iref dc 100u

* unit EMF behind 50 Ohm, so S11 = 2 v(rf) - 1
xrf rf rf_drive on=0 acmag=1
xlo lo_p lo_n lo_drive on=0

xdut rf lo_p lo_n if_p if_n iref vdd 0 impari

.include benches/lo_hold.spice

rload if_p if_n 2k
cload if_p if_n 1p

.control
ac lin 41 5.0e9 5.4e9
set filetype=binary
write s11.raw v(rf)
.endc

.end
