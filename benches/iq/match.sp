Impari I/Q pair RF match bench: S11 at the rf pin from 5.0 to 5.4 GHz, shunt inductor included, LO held

.include spice/core_iq.spice
.include spice/impari_iq.spice
.include benches/rf_drive.spice
.include benches/lo_drive.spice

vdd vdd 0 {vdd}
iref vdd iref dc 100u

* unit EMF behind 50 Ohm, so S11 = 2 v(rf) - 1
xrf rf rf_drive on=0 acmag=1
xlo lo_p lo_n lo_drive on=0

xdut rf lo_p lo_n if_i_p if_i_n if_q_p if_q_n iref vdd 0 impari_iq
.include benches/iq/lo_hold.spice

rload_i if_i_p if_i_n 2k
cload_i if_i_p if_i_n 1p
rload_q if_q_p if_q_n 2k
cload_q if_q_p if_q_n 1p

.options method=gear reltol=1e-4

.control
ac lin 41 5.0e9 5.4e9
let s11_db = db(2*v(rf) - 1)
meas ac s11_max_db max s11_db
meas ac s11_center_db find s11_db at=5.2e9
.endc

.end
