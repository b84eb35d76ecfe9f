* Stand-in for the I/Q pair's mixer bench: exact tones on every net that mixer_iq_post.py reads
* The tests write params.spice with the values of each case (tests/test_mixer_iq_post.py)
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

* Each LO pair rides on a 2.6 GHz common mode that must cancel, at the octet's phase for its quad
.subckt dut if_i_p if_i_n if_q_p if_q_n
vibcm lo_ib_n 0 dc 0.8 sin(0.8 0.1 2.6e9)
vib lo_ib_p lo_ib_n dc 0 sin(0 {lo_ib_amp} 2.6e9 0 0 22.5)
vitcm lo_it_n 0 dc 0.8 sin(0.8 0.1 2.6e9)
vit lo_it_p lo_it_n dc 0 sin(0 {lo_it_amp} 2.6e9 0 0 112.5)
vqbcm lo_qb_n 0 dc 0.8 sin(0.8 0.1 2.6e9)
vqb lo_qb_p lo_qb_n dc 0 sin(0 {lo_qb_amp} 2.6e9 0 0 67.5)
vqtcm lo_qt_n 0 dc 0.8 sin(0.8 0.1 2.6e9)
vqt lo_qt_p lo_qt_n dc 0 sin(0 {lo_qt_amp} 2.6e9 0 0 157.5)

* IF pairs on 20 MHz common modes of their own, which must cancel too
vicm if_i_n 0 dc {if_i_cm} sin({if_i_cm} 0.05 20e6)
vi if_i_p if_i_n dc 0 sin({if_i_dc} {if_i_amp} 20e6 0 0 {if_i_phase})
vqcm if_q_n 0 dc {if_q_cm} sin({if_q_cm} 0.04 20e6 0 0 60)
vq if_q_p if_q_n dc 0 sin({if_q_dc} {if_q_amp} 20e6 0 0 {if_q_phase})

ve e 0 dc 0.3
vce c e dc 0.65 sin(0.65 0.25 25e6)
vref vcm_ref 0 dc 2.35 sin(2.35 0.01 20e6)
xq2 c 0 e 0 npn13G2
.ends

.param vdd=3.3
vdd vdd 0 {vdd}
idd vdd 0 dc 6m sin(6m 1.5m 100e6)
viref iref 0 dc 1.65 sin(1.65 0.2 50e6)

xrf rf gen
xdut if_i_p if_i_n if_q_p if_q_n dut
vc1 c1 0 dc 1.5 sin(1.5 0.25 50e6)
xq1 c1 0 0 0 npn13G2

.save v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n) v(xrf.emf) i(vdd) v(iref) v(xdut.vcm_ref)
.save v(xdut.lo_ib_p) v(xdut.lo_ib_n) v(xdut.lo_it_p) v(xdut.lo_it_n)
.save v(xdut.lo_qb_p) v(xdut.lo_qb_n) v(xdut.lo_qt_p) v(xdut.lo_qt_n)
.save v(c1) v(xdut.c) v(xdut.e)

.control
tran 3p 120n 0 3p
set filetype=binary
write mixer.raw
.endc
.end
