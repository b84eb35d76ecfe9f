Impari mixer bench: 5.22 GHz at -40 dBm to 20 MHz, LO 2.6 GHz at 0 dBm

.include spice/impari.spice
.include benches/rf_drive.spice
.include benches/lo_drive.spice
.include build/probes/impari_npn.save

* supply, and the receiver's reference current
vdd vdd 0 {vdd}
iref vdd iref dc 100u

xrf rf rf_drive dbm=-40
xlo lo_p lo_n lo_drive dbm=0

xdut rf lo_p lo_n if_p if_n iref vdd 0 impari

* next stage of the receiver
rload if_p if_n 2k
cload if_p if_n 1p

.options method=gear reltol=1e-4
.save v(if_p) v(if_n) v(xrf.emf) i(vdd) v(iref) v(xdut.vcm_ref)
.save v(xdut.lo_i_p) v(xdut.lo_i_n) v(xdut.lo_q_p) v(xdut.lo_q_n)

* 4 ps steps: gain, IF offset and Vce read within 0.001 dB, 6 uV and 0.2 mV of a 2 ps run
.control
tran 4p 120n 0 4p
set filetype=binary
write mixer.raw
.endc

.end
