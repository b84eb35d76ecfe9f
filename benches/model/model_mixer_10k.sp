Impari model: Verilog-A mixer into 10 kOhm and 1 pF

.include benches/rf_drive.spice
.include benches/lo_drive.spice
.include model_card.spice

vdd vdd 0 {vdd}
iref vdd iref dc 100u

xrf rf rf_drive dbm=-40
xlo lo_p lo_n lo_drive dbm=0

nmix rf lo_p lo_n if_p if_n iref vdd 0 impari_fit

rload if_p if_n 10k
cload if_p if_n 1p

.options reltol=1e-8
.save v(if_p) v(if_n) v(xrf.emf) v(rf) v(lo_p) v(lo_n)

.control
tran 2p 120n 0 2p
set filetype=binary
write model_mixer_10k.raw
.endc

.end
