* Stand-in for the pair's leakage bench: known tones at the RF pin and across both channels' IF pins
* The tests write params.spice with the amplitudes of each case (tests/test_leakage_post.py)
.include params.spice

.subckt gen pin
vemf emf 0 dc 0 sin(0 5e-3 5.2e9)
vleak pin emf dc 0 sin(0 {leak_amp} 5.2e9 0 0 45)
.ends

.subckt dut rf
rtail rf tail_i_p 1k
rtailg tail_i_p 0 1k
.ends

xrf rf gen
xdut rf dut

* each channel's LO and 2LO across its pins, on a common mode that must cancel
vicm if_i_n 0 dc 2.4 sin(2.4 0.02 2.6e9)
vi_lo if_i_p mid_i dc 0 sin(0 {i_lo_amp} 2.6e9 0 0 60)
vi_lo2 mid_i if_i_n dc 0 sin(0 {i_lo2_amp} 5.2e9 0 0 20)
vqcm if_q_n 0 dc 2.4 sin(2.4 0.02 2.6e9)
vq_lo if_q_p mid_q dc 0 sin(0 {q_lo_amp} 2.6e9 0 0 -30)
vq_lo2 mid_q if_q_n dc 0 sin(0 {q_lo2_amp} 5.2e9 0 0 110)

.save v(rf) v(xrf.emf) v(xdut.tail_i_p) v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n)

.control
tran 2p 120n 0 2p
set filetype=binary
write leakage.raw
.endc
.end
