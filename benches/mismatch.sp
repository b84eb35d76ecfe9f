Impari mismatch bench: 5.23 and 5.25 GHz and 2.64 GHz at -30 dBm each, LO 2.6 GHz at 0 dBm

.include spice/impari.spice
.include benches/rf_three_tone.spice
.include benches/lo_drive.spice

vdd vdd 0 {vdd}
iref vdd iref dc 100u

* IF at 30 and 50 MHz, their second-order beat at 20 MHz, IM3 at 10 and 70 MHz,
* and 40 MHz from the 2.64 GHz tone mixed by the LO fundamental
xrf rf rf_three_tone dbm=-30 f1=5.23g f2=5.25g dbm3=-30 f3=2.64g
xlo lo_p lo_n lo_drive dbm=0

xdut rf lo_p lo_n if_p if_n iref vdd 0 impari

rload if_p if_n 2k
cload if_p if_n 1p

.options method=gear reltol=1e-4
.save v(if_p) v(if_n) v(xrf.emf) v(xdut.core_p) v(xdut.core_n)
.save v(xdut.lo_i_p) v(xdut.lo_i_n) v(xdut.lo_q_p) v(xdut.lo_q_n)

* 4 ps steps: the step's own LO-fundamental product sits some 45 dB under the worst sample's
.control
tran 4p 120n 0 4p
set filetype=binary
write mismatch.raw
.endc

.end
