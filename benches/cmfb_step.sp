* Impari ifamp: CMFB step response to vcm_ref, a cross-check of the loop-gain margin

vdd vdd 0 {vdd}

* bias emulation: vb_n and vcm_ref as the bias cell will make them, replaced by the bias cell in the whole-mixer wiring
* vcm_ref steps up by 10 mV at 20 ns with a 1 ns edge
ibref vdd vb_n dc 100u
xqref vb_n vb_n eref 0 npn13G2 Nx=1
xrref eref 0 0 rppd w=1e-6 l=11.34e-6 m=1 b=0
vcmref vdd vcm_src dc 0.85 pulse(0.85 0.84 20n 1n 1n 1 2)
rcmref vcm_src vcm_ref 15k

* core outputs: its load cell with the quads' 0.5 mA per side
xload in_p in_n vdd 0 load
iquad_p in_p 0 dc 0.5m
iquad_n in_n 0 dc 0.5m

xdut in_p in_n out_p out_n vb_n vcm_ref vdd 0 ifamp

* receiver input with the 2 pF common-mode load, the lower-margin case
rload out_p out_n 2k
cload out_p out_n 1p
ccm_p out_p 0 2p
ccm_n out_n 0 2p

.option method=gear reltol=1e-4

.control
tran 0.05n 200n 0 0.05n
let vcm = (v(out_p) + v(out_n)) / 2
meas tran vcm_before avg vcm from=10n to=19n
meas tran vcm_after avg vcm from=170n to=200n
let step = vcm_after - vcm_before
let deviation = (vcm - vcm_before) / step
meas tran peak max deviation from=20n to=200n
let cmfb_step_mv = 1000 * step
let cmfb_step_overshoot_pct = 100 * (peak - 1)
print cmfb_step_mv cmfb_step_overshoot_pct
.endc

.end
