* Stand-in for the mixer bench: exact tones on every net that mixer_post.py reads
* The tests write params.spice with the amplitudes of each case (tests/test_mixer_post.py)
.include params.spice

* npn13G2 stand-in, as in tests/cases/vce
.subckt npn13G2 c b e bn
rce c e 100k
rbe b e 100k
.ends

* generator with its EMF on node emf
.subckt gen pin
vemf emf 0 dc 0 sin(0 {emf_amp} 5.22e9)
rsource emf pin 50
rpin pin 0 50
.ends

* LO pairs ride on a 2.6 GHz common mode that must cancel, and the IF pair on a 20 MHz one
.subckt dut if_p if_n
vicm lo_i_n 0 dc 0.8 sin(0.8 0.1 2.6e9)
vi lo_i_p lo_i_n dc 0 sin(0 {lo_i_amp} 2.6e9)
vqcm lo_q_n 0 dc 0.8 sin(0.8 0.1 2.6e9)
vq lo_q_p lo_q_n dc 0 sin(0 {lo_q_amp} 2.6e9 0 0 90)
vifcm if_n 0 dc 0.9 sin(0.9 0.05 20e6)
vif if_p if_n dc 0 sin({if_dc} {if_amp} 20e6 0 0 30)
ve e 0 dc 0.3
vce c e dc 0.65 sin(0.65 0.25 25e6)
xq2 c 0 e 0 npn13G2
.ends

.param vdd=1.2
vdd vdd 0 {vdd}
idd vdd 0 dc 3m sin(3m 1.5m 100e6)

xrf rf gen
xdut if_p if_n dut
vc1 c1 0 dc 1.5 sin(1.5 0.25 50e6)
xq1 c1 0 0 0 npn13G2

.save v(if_p) v(if_n) v(xrf.emf) i(vdd)
.save v(xdut.lo_i_p) v(xdut.lo_i_n) v(xdut.lo_q_p) v(xdut.lo_q_n)
.save v(c1) v(xdut.c) v(xdut.e)

.control
tran 2p 120n 0 2p
set filetype=binary
write mixer.raw
.endc
.end
