Impari power-up bench: supply and reference current ramp from zero with the LO held, IF common mode against vcm_ref

.include spice/impari.spice
.include benches/rf_drive.spice
.include benches/lo_drive.spice

* supply and reference current ramp together over 100 ns
vdd vdd 0 pwl(0 0 100n {vdd})
iref vdd iref pwl(0 0 100n 100u)

xrf rf rf_drive on=0
xlo lo_p lo_n lo_drive on=0

xdut rf lo_p lo_n if_p if_n iref vdd 0 impari

.include benches/lo_hold.spice

rload if_p if_n 2k
cload if_p if_n 1p

.options method=gear reltol=1e-4

.control
* every node starts at 0 V, as at power-up; there is no operating point to start from
tran 0.1n 1u 0 0.1n uic
let vcm_error = (v(if_p) + v(if_n)) / 2 - v(xdut.vcm_ref)
meas tran error_mid avg vcm_error from=450n to=500n
meas tran error_end avg vcm_error from=950n to=1u
meas tran vdd_end avg v(vdd) from=950n to=1u
let powerup_vcm_error_mv = 1000 * abs(error_end)
let powerup_vcm_error_500ns_mv = 1000 * abs(error_mid)
echo "powerup_vcm_error_mv = $&powerup_vcm_error_mv"
echo "powerup_vcm_error_500ns_mv = $&powerup_vcm_error_500ns_mv"
.endc

.end
