Impari 2LO leakage bench: RF tone off, LO 2.6 GHz at 0 dBm, 5.2 GHz read at the RF port

.include spice/impari.spice
.include benches/rf_drive.spice
.include benches/lo_drive.spice

vdd vdd 0 {vdd}
iref vdd iref dc 100u

* generator kept in place with its tone off, so the pin sees 50 Ohm and the shunt inductor
xrf rf rf_drive dbm=-40 on=0
xlo lo_p lo_n lo_drive dbm=0

xdut rf lo_p lo_n if_p if_n iref vdd 0 impari

rload if_p if_n 2k
cload if_p if_n 1p

.options method=gear reltol=1e-4
.save v(rf) v(xrf.emf) v(xdut.xcore.xmm_x) v(xdut.xcore.tail_p) v(xdut.xcore.tail_n) v(if_p) v(if_n)

* 6 ps steps: the 2LO leakage reads within 0.03 dB of a 2 ps run, and its IF figures within 0.4 dB
.control
tran 6p 120n 0 6p
set filetype=binary
write leakage.raw
.endc

.end
