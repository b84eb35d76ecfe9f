test case for benches/cmfb.py: amp_t's loop opened by hand at gate, the known answer for the bench
* RF's gate end is driven at the closed loop's gate voltage; the collector sees RC and a copy of RF and RB
.include header.spice
vdd vdd 0 {vdd}
XQ1 gate b e 0 npn13G2 Nx=1
RE e 0 1k
RC vdd gate 10k
RF t b 100k
RB b 0 100k
RF2 gate b2 100k
RB2 b2 0 100k
CG gate 0 1p
vt t 0 dc 1.8597 ac 1
.control
ac dec 20 1k 10g
let open_gain = -v(gate)
write open.raw open_gain
.endc
.end
