Impari CMFB bench: loop gain and phase margin of the IF amplifier's common-mode loop by Tian's method
* deck template: benches/cmfb.py writes it out with the corner's header and a copy of the cells in which
* the 0 V probe Vloop cuts each IF amplifier's gate line, and runs it

.include spice/impari.spice
.include benches/rf_drive.spice
.include benches/lo_drive.spice

vdd vdd 0 {vdd}
iref vdd iref dc 100u

xrf rf rf_drive on=0
xlo lo_p lo_n lo_drive on=0

xdut rf lo_p lo_n out_p out_n iref vdd 0 impari

.include benches/lo_hold.spice

* receiver input, plus a common-mode load that is switched in for the second case
rload out_p out_n 2k
cload out_p out_n 1p
ccm_p out_p 0 1e-18
ccm_n out_n 0 1e-18

* shunt injection at the probe's positive node (the PMOS gate side)
iloop 0 xdut.xif.gate dc 0 ac 0

.option method=gear reltol=1e-4

.control
set filetype=binary
op
let cmfb_vcm_error_mv = 1000 * ((v(out_p) + v(out_n)) / 2 - v(xdut.vcm_ref))
print cmfb_vcm_error_mv

* differential load only
alter @v.xdut.xif.vloop[acmag] = 1
alter @iloop[acmag] = 0
ac dec 40 1k 10g
let loop_v = v(xdut.xif.gate)
let loop_i = i(v.xdut.xif.vloop)
write cmfb_diffload_vinj.raw loop_v loop_i

alter @v.xdut.xif.vloop[acmag] = 0
alter @iloop[acmag] = 1
ac dec 40 1k 10g
let loop_v = v(xdut.xif.gate)
let loop_i = i(v.xdut.xif.vloop)
write cmfb_diffload_iinj.raw loop_v loop_i

* with 2 pF from each pin to vss
alter @ccm_p[capacitance] = 2e-12
alter @ccm_n[capacitance] = 2e-12
alter @v.xdut.xif.vloop[acmag] = 1
alter @iloop[acmag] = 0
ac dec 40 1k 10g
let loop_v = v(xdut.xif.gate)
let loop_i = i(v.xdut.xif.vloop)
write cmfb_cmload_vinj.raw loop_v loop_i

alter @v.xdut.xif.vloop[acmag] = 0
alter @iloop[acmag] = 1
ac dec 40 1k 10g
let loop_v = v(xdut.xif.gate)
let loop_i = i(v.xdut.xif.vloop)
write cmfb_cmload_iinj.raw loop_v loop_i
.endc

.end
