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
L 4 100 -20 100 120 {}
L 4 100 120 -100 120 {}
L 4 -100 120 -100 -20 {}
L 4 -120 10 -100 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=rf_in dir=inout}
T {rf_in} -95 4 0 0 0.2 0.2 {}
L 4 100 10 120 10 {}
B 5 117.5 7.5 122.5 12.5 {name=i_p dir=inout}
T {i_p} 95 4 0 1 0.2 0.2 {}
L 4 100 30 120 30 {}
B 5 117.5 27.5 122.5 32.5 {name=i_n dir=inout}
T {i_n} 95 24 0 1 0.2 0.2 {}
L 4 100 60 120 60 {}
B 5 117.5 57.5 122.5 62.5 {name=q_p dir=inout}
T {q_p} 95 54 0 1 0.2 0.2 {}
L 4 100 80 120 80 {}
B 5 117.5 77.5 122.5 82.5 {name=q_n dir=inout}
T {q_n} 95 74 0 1 0.2 0.2 {}
L 4 -60 120 -60 140 {}
B 5 -62.5 137.5 -57.5 142.5 {name=vb_cb dir=inout}
T {vb_cb} -64 104 0 0 0.2 0.2 {}
L 4 -20 120 -20 140 {}
B 5 -22.5 137.5 -17.5 142.5 {name=vss dir=inout}
T {vss} -24 104 0 0 0.2 0.2 {}
T {@symname} -40 50 0 0 0.3 0.3 {}
T {@name} 105 -35 0 0 0.2 0.2 {}
