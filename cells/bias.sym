v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 100 -20 100 140 {}
L 4 100 140 -100 140 {}
L 4 -100 140 -100 -20 {}
L 4 -120 10 -100 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=iref dir=inout}
T {iref} -95 4 0 0 0.2 0.2 {}
L 4 100 10 120 10 {}
B 5 117.5 7.5 122.5 12.5 {name=vb_cb dir=inout}
T {vb_cb} 95 4 0 1 0.2 0.2 {}
L 4 100 30 120 30 {}
B 5 117.5 27.5 122.5 32.5 {name=vb_i dir=inout}
T {vb_i} 95 24 0 1 0.2 0.2 {}
L 4 100 50 120 50 {}
B 5 117.5 47.5 122.5 52.5 {name=vb_q dir=inout}
T {vb_q} 95 44 0 1 0.2 0.2 {}
L 4 100 70 120 70 {}
B 5 117.5 67.5 122.5 72.5 {name=vb_n dir=inout}
T {vb_n} 95 64 0 1 0.2 0.2 {}
L 4 100 90 120 90 {}
B 5 117.5 87.5 122.5 92.5 {name=vcm_ref dir=inout}
T {vcm_ref} 95 84 0 1 0.2 0.2 {}
L 4 -60 140 -60 160 {}
B 5 -62.5 157.5 -57.5 162.5 {name=vdd dir=inout}
T {vdd} -64 124 0 0 0.2 0.2 {}
L 4 -20 140 -20 160 {}
B 5 -22.5 157.5 -17.5 162.5 {name=vss dir=inout}
T {vss} -24 124 0 0 0.2 0.2 {}
T {@symname} -40 60.0 0 0 0.3 0.3 {}
T {@name} 105 -35 0 0 0.2 0.2 {}
