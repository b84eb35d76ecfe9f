Impari I/Q pair CMFB bench: loop gain and phase margin of each IF amplifier's common-mode loop by Tian's method
* deck template: benches/cmfb.py writes it out with the corner's header and a copy of the cells in which
* the 0 V probe Vloop cuts each IF amplifier's gate line, and runs it

.include spice/core_iq.spice
.include spice/impari_iq.spice
.include benches/rf_drive.spice
.include benches/lo_drive.spice

vdd vdd 0 {vdd}
iref vdd iref dc 100u

xrf rf rf_drive on=0
xlo lo_p lo_n lo_drive on=0

xdut rf lo_p lo_n out_i_p out_i_n out_q_p out_q_n iref vdd 0 impari_iq
.include benches/iq/lo_hold.spice

* receiver inputs, plus common-mode loads that are switched in for the second pair of cases
rload_i out_i_p out_i_n 2k
cload_i out_i_p out_i_n 1p
rload_q out_q_p out_q_n 2k
cload_q out_q_p out_q_n 1p
ccm_ip out_i_p 0 1e-18
ccm_in out_i_n 0 1e-18
ccm_qp out_q_p 0 1e-18
ccm_qn out_q_n 0 1e-18

* shunt injection at each probe's positive node (the PMOS gate side)
iloop_i 0 xdut.xifi.gate dc 0 ac 0
iloop_q 0 xdut.xifq.gate dc 0 ac 0

.option method=gear reltol=1e-4

.control
set filetype=binary
op
let error_i = 1000 * ((v(out_i_p) + v(out_i_n)) / 2 - v(xdut.vcm_ref))
let error_q = 1000 * ((v(out_q_p) + v(out_q_n)) / 2 - v(xdut.vcm_ref))
let cmfb_vcm_error_mv = max(abs(error_i), abs(error_q))
print cmfb_vcm_error_mv

* each channel with its differential load only
foreach load diffload
  foreach channel i q
    alter @v.xdut.xif{$channel}.vloop[acmag] = 1
    alter @iloop_{$channel}[acmag] = 0
    ac dec 40 1k 10g
    let loop_v = v(xdut.xif{$channel}.gate)
    let loop_i = i(v.xdut.xif{$channel}.vloop)
    write cmfb_{$load}_{$channel}_vinj.raw loop_v loop_i
    alter @v.xdut.xif{$channel}.vloop[acmag] = 0
    alter @iloop_{$channel}[acmag] = 1
    ac dec 40 1k 10g
    let loop_v = v(xdut.xif{$channel}.gate)
    let loop_i = i(v.xdut.xif{$channel}.vloop)
    write cmfb_{$load}_{$channel}_iinj.raw loop_v loop_i
    alter @iloop_{$channel}[acmag] = 0
  end
end

* then with 2 pF from every IF pin to vss
alter @ccm_ip[capacitance] = 2e-12
alter @ccm_in[capacitance] = 2e-12
alter @ccm_qp[capacitance] = 2e-12
alter @ccm_qn[capacitance] = 2e-12
foreach load cmload
  foreach channel i q
    alter @v.xdut.xif{$channel}.vloop[acmag] = 1
    alter @iloop_{$channel}[acmag] = 0
    ac dec 40 1k 10g
    let loop_v = v(xdut.xif{$channel}.gate)
    let loop_i = i(v.xdut.xif{$channel}.vloop)
    write cmfb_{$load}_{$channel}_vinj.raw loop_v loop_i
    alter @v.xdut.xif{$channel}.vloop[acmag] = 0
    alter @iloop_{$channel}[acmag] = 1
    ac dec 40 1k 10g
    let loop_v = v(xdut.xif{$channel}.gate)
    let loop_i = i(v.xdut.xif{$channel}.vloop)
    write cmfb_{$load}_{$channel}_iinj.raw loop_v loop_i
    alter @iloop_{$channel}[acmag] = 0
  end
end
.endc

.end
