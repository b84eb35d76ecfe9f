Impari fundamental-LO mixing bench: 5.22 GHz and 2.63 GHz at -40 dBm each, LO 2.6 GHz at 0 dBm

.include spice/impari.spice
.include benches/rf_two_tone.spice
.include benches/lo_drive.spice

vdd vdd 0 {vdd}
iref vdd iref dc 100u

* the wanted tone gives 20 MHz through the 2LO switching, the 2.63 GHz one 30 MHz through the LO itself
xrf rf rf_two_tone dbm=-40 f1=5.22g f2=2.63g
xlo lo_p lo_n lo_drive dbm=0

xdut rf lo_p lo_n if_p if_n iref vdd 0 impari

rload if_p if_n 2k
cload if_p if_n 1p

.options method=gear reltol=1e-4
.save v(if_p) v(if_n) v(xrf.emf)

* 2 ps steps: the LO-fundamental product is a small asymmetry, and a coarser step's own error adds to it
.control
tran 2p 120n 0 2p
set filetype=binary
write fundamental.raw
.endc

.end
