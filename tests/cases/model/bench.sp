* impari_model on ideal sources into a resistive IF load
* The tests write params.spice with the stimulus and model parameters of each case (tests/test_model.py)
.include params.spice

.model mixer impari_model
+ a_lo={a_lo} f_lo={f_lo} r_lo={r_lo} c_lo={c_lo}
+ a_sw={a_sw} knee={knee} s1={s1}
+ r_in={r_in} c_in={c_in} g_leak={g_leak} f_block={f_block}
+ g_c={g_c} a2={a2} a3={a3} v_off={v_off}
+ f_if={f_if} r_out={r_out} c_out={c_out} v_cm={v_cm} r_cm={r_cm}
+ i_dd={i_dd} r_ref={r_ref}

* LO sine of peak lo_amp on a DC common mode
vlo lo_p lo_n dc 0 sin(0 {lo_amp} {f_lo})
vlocm lo_n 0 dc 0.8

* two RF tones in series, on a DC level at the pin
vrf1 rf rf_mid dc {rf_dc} sin({rf_dc} {rf1_amp} {rf1_freq})
vrf2 rf_mid 0 dc 0 sin(0 {rf2_amp} {rf2_freq})

vdd vdd 0 dc 3.3
viref iref 0 dc 0.7

nmixer rf lo_p lo_n if_p if_n iref vdd 0 mixer
rload if_p if_n {r_load}

.save v(if_p) v(if_n) i(vrf1) i(vlo) i(vdd) i(viref)

* reltol is tightened because the IF rides on v_cm. At the default 1e-3 Newton stops
* within 1e-3 of the node voltage, which took 0.26 % off a 45 mV IF on a 2.45 V common mode.
.options reltol=1e-7

.control
pre_osdi impari.osdi
tran 2p 110n 0 2p
set filetype=binary
write model.raw
.endc
.end
