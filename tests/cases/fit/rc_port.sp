Fit test: a port of 80 Ohm parallel 0.25 pF, and a 47 Ohm series 1.2 pF LO port, read from .ac

vgen gen 0 dc 0 ac 1
vpin gen rf 0
rin rf 0 80
cin rf 0 0.25p

* differential port, as the bench drives lo_p against lo_n
ilo lo_n lo dc 0 ac 1
rlo lo mid 47
clo mid lo_n 1.2p
vreturn lo_n 0 0

.control
set filetype=binary
ac lin 3 5.2g 5.24g
let pin_v = v(rf)
let pin_i = i(vpin)
write port_rf.raw pin_v pin_i
ac lin 1 2.6g 2.6g
let lo_v = v(lo) - v(lo_n)
write port_lo.raw lo_v
.endc

.end
