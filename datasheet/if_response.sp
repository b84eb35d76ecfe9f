Impari datasheet IF response: load and IF amplifier from 1 to 100 MHz, LO held

.include spice/impari.spice
.include benches/rf_drive.spice
.include benches/lo_drive.spice

vdd vdd 0 {vdd}
iref vdd iref dc 100u

xrf rf rf_drive on=0
xlo lo_p lo_n lo_drive on=0

xdut rf lo_p lo_n if_p if_n iref vdd 0 impari

.include benches/lo_hold.spice

* 1 A out of core_p and into core_n, a differential test current at the load side of the quads
itest_p xdut.core_p 0 dc 0 ac 1
itest_n 0 xdut.core_n dc 0 ac 1

rload if_p if_n 2k
cload if_p if_n 1p

.control
set filetype=binary

* sweep, then the 20 MHz point that the curve is normalised to
ac dec 20 1meg 100meg
let if_v = v(if_p) - v(if_n)
write if_sweep.raw if_v

ac lin 1 20meg 20meg
let if_v = v(if_p) - v(if_n)
write if_reference.raw if_v
.endc

.end
