Impari I/Q pair power-up bench: supply and reference current ramp from zero with the LO held, each IF common mode against vcm_ref

.include spice/core_iq.spice
.include spice/impari_iq.spice
.include benches/rf_drive.spice
.include benches/lo_drive.spice

vdd vdd 0 pwl(0 0 100n {vdd})
iref vdd iref pwl(0 0 100n 100u)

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
* every node starts at 0 V, as at power-up; there is no operating point to start from
tran 0.1n 1u 0 0.1n uic
let error_i = (v(if_i_p) + v(if_i_n)) / 2 - v(xdut.vcm_ref)
let error_q = (v(if_q_p) + v(if_q_n)) / 2 - v(xdut.vcm_ref)
meas tran error_i_mid avg error_i from=450n to=500n
meas tran error_q_mid avg error_q from=450n to=500n
meas tran error_i_end avg error_i from=950n to=1u
meas tran error_q_end avg error_q from=950n to=1u

* the worse channel
let powerup_vcm_error_mv = 1000 * max(abs(error_i_end), abs(error_q_end))
let powerup_vcm_error_500ns_mv = 1000 * max(abs(error_i_mid), abs(error_q_mid))
echo "powerup_vcm_error_mv = $&powerup_vcm_error_mv"
echo "powerup_vcm_error_500ns_mv = $&powerup_vcm_error_500ns_mv"
.endc

.end
