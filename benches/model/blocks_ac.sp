Impari model fit: small-signal block runs with the LO held in one switching state

.include benches/rf_drive.spice

vdd vdd 0 {vdd}
iref vdd iref dc 100u

.include benches/model/probed_top.spice

* RF generator, probed at the pin
xrf rf_gen rf_drive on=0 acmag=1
vpin rf_gen rf 0

* the generator's own impedance, seen from a second copy's pin
xsource source_pin rf_drive on=0
isource 0 source_pin dc 0 ac 0

* LO held as in the other benches; 1 MOhm returns stand in for the balun at DC
iip 0 lo_i_p dc 50u
iin lo_i_n 0 dc 50u
iqp 0 lo_q_p dc 50u
iqn lo_q_n 0 dc 50u
rdc_p lo_p 0 1meg
rdc_n lo_n 0 1meg
ilo lo_n lo_p dc 0 ac 0

* test currents at the load side of the quads and at the IF pins
iout_p out_p 0 dc 0 ac 0
iout_n 0 out_n dc 0 ac 0
iifo_p if_p 0 dc 0 ac 0
iifo_n 0 if_n dc 0 ac 0

* next stage of the receiver
rload if_p if_n 2k
cload if_p if_n 1p

.control
set filetype=binary

* RF input: pin voltage and current, micromixer current into the tails, generator impedance
alter @isource[acmag] = 1
ac lin 3 5.2g 5.24g
let pin_v = v(rf)
let pin_i = i(vpin)
let mm_i = i(vmm_p) - i(vmm_n)
let source_v = v(source_pin)
write blocks_rf.raw pin_v pin_i mm_i source_v
alter @v.xrf.vemf[acmag] = 0
alter @isource[acmag] = 0

* IF transimpedance from 1 to 100 MHz in 1 MHz steps: 1 A into out_p and out of out_n, a differential 2 A
alter @iout_p[acmag] = 1
alter @iout_n[acmag] = 1
ac lin 100 1meg 100meg
let if_v = v(if_p) - v(if_n)
write blocks_if.raw if_v

* common mode into differential: 1 A out of both, 2 A in all
alter @iout_n[acmag] = -1
ac lin 100 1meg 100meg
let cm_v = v(if_p) - v(if_n)
write blocks_cm.raw cm_v
alter @iout_p[acmag] = 0
alter @iout_n[acmag] = 0

* IF output impedance, with the receiver's load in place
alter @iifo_p[acmag] = 1
alter @iifo_n[acmag] = 1
ac lin 100 1meg 100meg
let out_v = v(if_p) - v(if_n)
write blocks_out.raw out_v
alter @iifo_p[acmag] = 0
alter @iifo_n[acmag] = 0

* LO port impedance
alter @ilo[acmag] = 1
ac lin 1 2.6g 2.6g
let lo_v = v(lo_p) - v(lo_n)
write blocks_lo.raw lo_v
.endc

.end
