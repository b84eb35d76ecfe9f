* Stand-in for the I/Q pair's fundamental-LO bench: two generator tones and two IF tones in each channel
* The tests write params.spice with the amplitudes of each case (tests/test_fundamental_iq_post.py)
.include params.spice

* generator with both tones in series on node emf
.subckt gen pin
vwanted emf between dc 0 sin(0 {wanted_emf} 5.22e9)
vfundamental between 0 dc 0 sin(0 {fundamental_emf} 2.63e9 0 0 40)
rsource emf pin 50
rpin pin 0 50
.ends

* Channel Q's tones sit 90 degrees after channel I's, and each pair rides on a 20 MHz common mode
vicm if_i_n 0 dc 0.9 sin(0.9 0.05 20e6)
vwanted_i if_i_p mid_i dc 0 sin(0 {wanted_if_i} 20e6 0 0 30)
vfundamental_i mid_i if_i_n dc 0 sin(0 {fundamental_if_i} 30e6 0 0 70)
vqcm if_q_n 0 dc 0.95 sin(0.95 0.04 20e6)
vwanted_q if_q_p mid_q dc 0 sin(0 {wanted_if_q} 20e6 0 0 120)
vfundamental_q mid_q if_q_n dc 0 sin(0 {fundamental_if_q} 30e6 0 0 160)

xrf rf gen
.save v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n) v(xrf.emf)

.control
tran 3p 120n 0 3p
set filetype=binary
write fundamental.raw
.endc
.end
