Impari model fit: IF chain's IM2 at 10 MHz from test currents at 30 and 40 MHz, LO held and the quads' DC trimmed to the running state

.include benches/rf_drive.spice
.include benches/lo_drive.spice

vdd vdd 0 {vdd}
iref vdd iref dc 100u

.include benches/model/probed_top.spice

xrf rf rf_drive on=0
xlo lo_p lo_n lo_drive on=0

* LO held as in blocks_ac, quads' DC trimmed as in if_two_tone
iip 0 lo_i_p dc 50u
iin lo_i_n 0 dc 50u
iqp 0 lo_q_p dc 50u
iqn lo_q_n 0 dc 50u
itrim_p 0 out_p dc 0
itrim_n 0 out_n dc 0

* the IF tones of core_two_tone, 50 uA of differential current each
itest1_p 0 out_p dc 0 sin(0 25u 30meg)
itest1_n 0 out_n dc 0 sin(0 -25u 30meg)
itest2_p 0 out_p dc 0 sin(0 25u 40meg)
itest2_n 0 out_n dc 0 sin(0 -25u 40meg)

rload if_p if_n 2k
cload if_p if_n 1p

.save v(if_p) v(if_n) @itest1_p[current] @itest1_n[current] @itest2_p[current] @itest2_n[current]
.save i(vquad_p) i(vquad_n) @itrim_p[current] @itrim_n[current]

* coherent 100 ns window after 100 ns
.control
op
let trim = (running_quad_dm - (i(vquad_p) - i(vquad_n))) / 2
alter @itrim_p[dc] = trim
alter @itrim_n[dc] = -trim
tran 0.1n 200n 0 0.1n
set filetype=binary
write if_im2.raw
.endc

.end
