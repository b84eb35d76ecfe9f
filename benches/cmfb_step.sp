Impari CMFB step bench: step on vcm_ref, a cross-check of the loop-gain margin

.include spice/impari.spice
.include benches/rf_drive.spice
.include benches/lo_drive.spice

vdd vdd 0 {vdd}
iref vdd iref dc 100u

xrf rf rf_drive on=0
xlo lo_p lo_n lo_drive on=0

xdut rf lo_p lo_n out_p out_n iref vdd 0 impari

.include benches/lo_hold.spice

* 1.2 uA into vcm_ref at 20 ns, a step of about 10 mV across its 8.5 kOhm, which the output common mode follows
istep 0 xdut.vcm_ref dc 0 pulse(0 1.2u 20n 1n 1n 1 2)

* receiver input, plus the common-mode load of the second run
rload out_p out_n 2k
cload out_p out_n 1p
ccm_p out_p 0 1e-18
ccm_n out_n 0 1e-18

.option method=gear reltol=1e-4

.control
* differential load only
tran 0.05n 200n 0 0.05n
let vcm = (v(out_p) + v(out_n)) / 2
meas tran vcm_before avg vcm from=10n to=19n
meas tran vcm_peak max vcm from=20n to=200n
meas tran vcm_after avg vcm from=170n to=200n
let step_mv = 1000 * (vcm_after - vcm_before)
let overshoot_pct = 100 * (vcm_peak - vcm_after) / (vcm_after - vcm_before)
echo "cmfb_step_diffload_mv = $&step_mv"
echo "cmfb_step_diffload_overshoot_pct = $&overshoot_pct"

* with 2 pF from each pin to vss
alter @ccm_p[capacitance] = 2e-12
alter @ccm_n[capacitance] = 2e-12
tran 0.05n 200n 0 0.05n
let vcm = (v(out_p) + v(out_n)) / 2
meas tran vcm_before avg vcm from=10n to=19n
meas tran vcm_peak max vcm from=20n to=200n
meas tran vcm_after avg vcm from=170n to=200n
let step_mv = 1000 * (vcm_after - vcm_before)
let overshoot_pct = 100 * (vcm_peak - vcm_after) / (vcm_after - vcm_before)
echo "cmfb_step_cmload_mv = $&step_mv"
echo "cmfb_step_cmload_overshoot_pct = $&overshoot_pct"
.endc

.end
