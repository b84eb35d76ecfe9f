* test case for benches/cmfb.py: a one-transistor loop whose collector drives net gate
* Q1 runs about 0.5 mA through RE 1 kOhm; gate feeds its own base back through RF and the RF-RB divider
.subckt amp_t vdd vss
XQ1 gate b e vss npn13G2 Nx=1
RE e vss 1k
RC vdd gate 10k
RF gate b 100k
RB b vss 100k
CG gate vss 1p
.ends
