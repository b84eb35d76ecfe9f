Impari I/Q pair mixer bench: 5.22 GHz at -40 dBm to 20 MHz in both channels, LO 2.6 GHz at 0 dBm

.include spice/core_iq.spice
.include spice/impari_iq.spice
.include benches/rf_drive.spice
.include benches/lo_drive.spice
.include build/probes/impari_iq_npn.save

vdd vdd 0 {vdd}
iref vdd iref dc 100u

xrf rf rf_drive dbm=-40
xlo lo_p lo_n lo_drive dbm=0

xdut rf lo_p lo_n if_i_p if_i_n if_q_p if_q_n iref vdd 0 impari_iq

* each channel into its own receiver input
rload_i if_i_p if_i_n 2k
cload_i if_i_p if_i_n 1p
rload_q if_q_p if_q_n 2k
cload_q if_q_p if_q_n 1p

.options method=gear reltol=1e-4
.save v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n) v(xrf.emf) i(vdd) v(iref) v(xdut.vcm_ref)
.save v(xdut.lo_ib_p) v(xdut.lo_ib_n) v(xdut.lo_it_p) v(xdut.lo_it_n)
.save v(xdut.lo_qb_p) v(xdut.lo_qb_n) v(xdut.lo_qt_p) v(xdut.lo_qt_n)

* 4 ps steps, as in the single mixer's bench
.control
tran 4p 120n 0 4p
set filetype=binary
write mixer.raw
.endc

.end
