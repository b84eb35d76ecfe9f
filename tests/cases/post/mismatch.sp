* Stand-in for the mismatch bench: three generator tones and exact tones and offsets on every net that mismatch_post.py reads
* The tests write params.spice with the amplitudes of each case (tests/test_mismatch_post.py)
.include params.spice

* generator with its three tones in series on node emf
.subckt gen pin
vfirst emf first dc 0 sin(0 {emf} 5.23e9)
vsecond first second dc 0 sin(0 {emf} 5.25e9 0 0 20)
vthird second 0 dc 0 sin(0 {emf3} 2.64e9 0 0 50)
rsource emf pin 50
rpin pin 0 50
.ends

* core outputs and LO lines on common modes that must cancel; the IF pair is outside, as in the bench
.subckt dut
vcore_cm core_n 0 dc 2.6 sin(2.6 0.02 30e6)
vcore core_p core_n dc {core_dc} sin({core_dc} {core_30} 30e6 0 0 10)
vicm lo_i_n 0 dc 0.8 sin(0.8 0.1 2.6e9)
vi lo_i_p lo_i_n dc 0 sin(0 {lo_i} 2.6e9)
vqcm lo_q_n 0 dc 1.3 sin(1.3 0.1 2.6e9)
vq lo_q_p lo_q_n dc 0 sin(0 {lo_q} 2.6e9 0 0 90)
.ends

* IF pair: the 30 MHz tone in phase with the core's (gain sign +1) or opposed to it (-1)
vifcm if_n 0 dc 0.9 sin(0.9 0.05 20e6)
v30 if_p a dc {if_dc} sin({if_dc} {gain_sign*if_30} 30e6 0 0 10)
v50 a b dc 0 sin(0 {if_50} 50e6 0 0 35)
v40 b c dc 0 sin(0 {if_40} 40e6 0 0 60)
v20 c if_n dc 0 sin(0 {if_20} 20e6 0 0 80)

xrf rf gen
xdut dut
.save v(if_p) v(if_n) v(xrf.emf) v(xdut.core_p) v(xdut.core_n)
.save v(xdut.lo_i_p) v(xdut.lo_i_n) v(xdut.lo_q_p) v(xdut.lo_q_n)

.control
tran 2p 120n 0 2p
set filetype=binary
write mismatch.raw
.endc
.end
