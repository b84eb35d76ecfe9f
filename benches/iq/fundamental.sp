Impari I/Q pair fundamental-LO mixing bench: 5.22 GHz and 2.63 GHz at -40 dBm each, LO 2.6 GHz at 0 dBm

.include spice/core_iq.spice
.include spice/impari_iq.spice
.include benches/rf_two_tone.spice
.include benches/lo_drive.spice

vdd vdd 0 {vdd}
iref vdd iref dc 100u

xrf rf rf_two_tone dbm=-40 f1=5.22g f2=2.63g
xlo lo_p lo_n lo_drive dbm=0

xdut rf lo_p lo_n if_i_p if_i_n if_q_p if_q_n iref vdd 0 impari_iq

rload_i if_i_p if_i_n 2k
cload_i if_i_p if_i_n 1p
rload_q if_q_p if_q_n 2k
cload_q if_q_p if_q_n 1p

.options method=gear reltol=1e-4
.save v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n) v(xrf.emf)

* 2 ps steps, as in the single mixer's bench
.control
tran 2p 120n 0 2p
set filetype=binary
write fundamental.raw
.endc

.end
