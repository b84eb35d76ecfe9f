Impari I/Q pair supply rejection bench: ripple on vdd to each channel's differential IF, LO held in one switching state

.include spice/core_iq.spice
.include spice/impari_iq.spice
.include benches/rf_drive.spice
.include benches/lo_drive.spice

vdd vdd 0 dc {vdd} ac 1
iref vdd iref dc 100u

xrf rf rf_drive on=0
xlo lo_p lo_n lo_drive on=0

xdut rf lo_p lo_n if_i_p if_i_n if_q_p if_q_n iref vdd 0 impari_iq
.include benches/iq/lo_hold.spice

rload_i if_i_p if_i_n 2k
cload_i if_i_p if_i_n 1p
rload_q if_q_p if_q_n 2k
cload_q if_q_p if_q_n 1p

.options method=gear reltol=1e-4

.control
ac lin 20 1meg 20meg
let rejection_i = -db(v(if_i_p) - v(if_i_n))
let rejection_q = -db(v(if_q_p) - v(if_q_n))
meas ac psrr_1mhz_i_db find rejection_i at=1e6
meas ac psrr_1mhz_q_db find rejection_q at=1e6
meas ac psrr_20mhz_i_db find rejection_i at=20e6
meas ac psrr_20mhz_q_db find rejection_q at=20e6

* the worse channel
let psrr_1mhz_db = min(psrr_1mhz_i_db, psrr_1mhz_q_db)
let psrr_20mhz_db = min(psrr_20mhz_i_db, psrr_20mhz_q_db)
echo "psrr_1mhz_db = $&psrr_1mhz_db"
echo "psrr_20mhz_db = $&psrr_20mhz_db"
.endc

.end
