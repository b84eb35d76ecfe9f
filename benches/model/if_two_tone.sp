Impari model fit: load and IF amplifier from a two-tone test current at the quads' collectors, LO held and the quads' DC trimmed to the running state

.include benches/rf_drive.spice
.include benches/lo_drive.spice

vdd vdd 0 {vdd}
iref vdd iref dc 100u

.include benches/model/probed_top.spice

xrf rf rf_drive on=0
xlo lo_p lo_n lo_drive on=0

* LO held as in blocks_ac
iip 0 lo_i_p dc 50u
iin lo_i_n 0 dc 50u
iqp 0 lo_q_p dc 50u
iqn lo_q_n 0 dc 50u

* Held quads hand each output one micromixer tail, about 10 uA apart, where the running quads share
* both, and the IF amplifier's square law follows that difference. The control section sets these
* so that the quads and trims together carry running_quad_dm, which the bench writes from the switching run.
itrim_p 0 out_p dc 0
itrim_n 0 out_n dc 0

* 20 and 21 MHz in antiphase at out_p and out_n, 40 uA of differential current per tone,
* about the quads' output at -35 dBm per tone
itest1_p 0 out_p dc 0 sin(0 20u 20meg)
itest1_n 0 out_n dc 0 sin(0 -20u 20meg)
itest2_p 0 out_p dc 0 sin(0 20u 21meg)
itest2_n 0 out_n dc 0 sin(0 -20u 21meg)

rload if_p if_n 2k
cload if_p if_n 1p

.save v(if_p) v(if_n) @itest1_p[current] @itest1_n[current] @itest2_p[current] @itest2_n[current]
.save i(vquad_p) i(vquad_n) @itrim_p[current] @itrim_n[current]

* IM3 at 19 and 22 MHz on a coherent 1 us window after 100 ns
.control
op
let trim = (running_quad_dm - (i(vquad_p) - i(vquad_n))) / 2
alter @itrim_p[dc] = trim
alter @itrim_n[dc] = -trim
tran 0.1n 1.1u 0 0.1n
set filetype=binary
write if_two_tone.raw
.endc

.end
