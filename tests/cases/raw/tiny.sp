* Resistive divider and RC low-pass for the raw file reader tests
.subckt half in out
r1 in mid 1k
r2 mid out 1k
.ends half

v1 in 0 dc 0 pwl(0 0 1n 1 2n 1) ac 1
x1 in out half
r3 out 0 2k
r4 in lp 1k
c1 lp 0 1p

.control
set filetype=binary
tran 0.5n 2n
write tran_binary.ngspice v(in) v(out) v(x1.mid)
set filetype=ascii
write tran_ascii.ngspice v(in) v(out) v(x1.mid)
set filetype=binary
ac lin 3 100meg 300meg
write ac_binary.ngspice v(in) v(lp) v(x1.mid)
set filetype=ascii
write ac_ascii.ngspice v(in) v(lp) v(x1.mid)
.endc
.end
