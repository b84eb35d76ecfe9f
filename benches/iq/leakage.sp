Impari I/Q pair 2LO leakage bench: RF tone off, LO 2.6 GHz at 0 dBm, 5.2 GHz read at the RF port

.include spice/core_iq.spice
.include spice/impari_iq.spice
.include benches/rf_drive.spice
.include benches/lo_drive.spice

vdd vdd 0 {vdd}
iref vdd iref dc 100u

xrf rf rf_drive dbm=-40 on=0
xlo lo_p lo_n lo_drive dbm=0

xdut rf lo_p lo_n if_i_p if_i_n if_q_p if_q_n iref vdd 0 impari_iq

rload_i if_i_p if_i_n 2k
cload_i if_i_p if_i_n 1p
rload_q if_q_p if_q_n 2k
cload_q if_q_p if_q_n 1p

.options method=gear reltol=1e-4
.save v(rf) v(xrf.emf) v(xdut.xcore.xmm.x) v(xdut.xcore.tail_i_p) v(xdut.xcore.tail_q_p)
.save v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n)

* 6 ps steps, as in the single mixer's bench
.control
tran 6p 120n 0 6p
set filetype=binary
write leakage.raw
.endc

.end
