test case for benches/cmfb.py: loop gain of the cell amp_t, whose gate the bench cuts
xdut vdd 0 amp_t
vdd vdd 0 {vdd}
iloop 0 xdut.gate dc 0 ac 0
.control
op
print v(xdut.gate)
echo "cmfb_vcm_error_mv = 0.5"
alter @v.xdut.vloop[acmag] = 1
ac dec 20 1k 10g
let loop_v = v(xdut.gate)
let loop_i = i(v.xdut.vloop)
write loop_vinj.raw loop_v loop_i
alter @v.xdut.vloop[acmag] = 0
alter @iloop[acmag] = 1
ac dec 20 1k 10g
let loop_v = v(xdut.gate)
let loop_i = i(v.xdut.vloop)
write loop_iinj.raw loop_v loop_i
.endc
.end
