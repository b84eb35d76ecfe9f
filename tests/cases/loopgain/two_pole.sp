* Two-pole gm-C loop broken at a high-impedance node, for the Tian loop-gain script

* p1 = 1 kHz at the broken node (two 2 Meg || 79.6 pF halves), p2 = 1 MHz at n2;
* g2 is set for a 60.0 degree margin at 579.65 kHz
.param r1=2meg c1=79.5775p r2=10k c2=15.9155p g1=1m g2=66.9995u

* driver half of the broken node
g1 a 0 n2 0 {g1}
r1a a 0 {r1}
c1a a 0 {c1}

* probe and shunt injection
vprobe x a dc 0 ac 0
iprobe 0 x dc 0 ac 0

* load half of the broken node, then the second stage
r1b x 0 {r1}
c1b x 0 {c1}
g2 0 n2 x 0 {g2}
r2 n2 0 {r2}
c2 n2 0 {c2}

.control
set filetype=binary
op

alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 100 10 1g
write pm60_vinj.raw v(x) v(a) i(vprobe)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 100 10 1g
write pm60_iinj.raw v(x) v(a) i(vprobe)

* second case: c2 doubled, so less margin
alter @c2[capacitance] = 31.831p
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 100 10 1g
write slow_vinj.raw v(x) v(a) i(vprobe)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 100 10 1g
write slow_iinj.raw v(x) v(a) i(vprobe)
.endc

.end
