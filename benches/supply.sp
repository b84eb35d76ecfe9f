Impari supply rejection bench: ripple on vdd to the differential IF, LO held in one switching state

.include spice/impari.spice
.include benches/rf_drive.spice
.include benches/lo_drive.spice

vdd vdd 0 dc {vdd} ac 1
iref vdd iref dc 100u

xrf rf rf_drive on=0
xlo lo_p lo_n lo_drive on=0

xdut rf lo_p lo_n if_p if_n iref vdd 0 impari

.include benches/lo_hold.spice

rload if_p if_n 2k
cload if_p if_n 1p

.options method=gear reltol=1e-4

.control
ac lin 20 1meg 20meg
let rejection = -db(v(if_p) - v(if_n))
meas ac psrr_1mhz_db find rejection at=1e6
meas ac psrr_20mhz_db find rejection at=20e6
.endc

.end
