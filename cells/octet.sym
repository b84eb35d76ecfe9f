v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -180 80 -180 {}
L 4 80 -180 80 180 {}
L 4 80 180 -80 180 {}
L 4 -80 180 -80 -180 {}
L 4 -100 -160 -80 -160 {}
L 4 -100 -140 -80 -140 {}
L 4 -100 -120 -80 -120 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 100 -160 80 -160 {}
L 4 100 -140 80 -140 {}
L 4 100 -120 80 -120 {}
L 4 100 -100 80 -100 {}
L 4 100 -80 80 -80 {}
L 4 100 -60 80 -60 {}
L 4 100 -40 80 -40 {}
L 4 100 -20 80 -20 {}
L 4 0 180 0 200 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=i_p dir=in}
B 5 -102.5 -142.5 -97.5 -137.5 {name=i_n dir=in}
B 5 -102.5 -122.5 -97.5 -117.5 {name=q_p dir=in}
B 5 -102.5 -102.5 -97.5 -97.5 {name=q_n dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=vb_i dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vb_q dir=in}
B 5 97.5 -162.5 102.5 -157.5 {name=lo_ib_p dir=out}
B 5 97.5 -142.5 102.5 -137.5 {name=lo_ib_n dir=out}
B 5 97.5 -122.5 102.5 -117.5 {name=lo_it_p dir=out}
B 5 97.5 -102.5 102.5 -97.5 {name=lo_it_n dir=out}
B 5 97.5 -82.5 102.5 -77.5 {name=lo_qb_p dir=out}
B 5 97.5 -62.5 102.5 -57.5 {name=lo_qb_n dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=lo_qt_p dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=lo_qt_n dir=out}
B 5 -2.5 197.5 2.5 202.5 {name=vss dir=inout}
T {i_p} -75 -164 0 0 0.2 0.2 {}
T {i_n} -75 -144 0 0 0.2 0.2 {}
T {q_p} -75 -124 0 0 0.2 0.2 {}
T {q_n} -75 -104 0 0 0.2 0.2 {}
T {vb_i} -75 -84 0 0 0.2 0.2 {}
T {vb_q} -75 -64 0 0 0.2 0.2 {}
T {lo_ib_p} 75 -164 0 1 0.2 0.2 {}
T {lo_ib_n} 75 -144 0 1 0.2 0.2 {}
T {lo_it_p} 75 -124 0 1 0.2 0.2 {}
T {lo_it_n} 75 -104 0 1 0.2 0.2 {}
T {lo_qb_p} 75 -84 0 1 0.2 0.2 {}
T {lo_qb_n} 75 -64 0 1 0.2 0.2 {}
T {lo_qt_p} 75 -44 0 1 0.2 0.2 {}
T {lo_qt_n} 75 -24 0 1 0.2 0.2 {}
T {vss} -6 170 0 0 0.2 0.2 {}
T {@symname} -40 -6 0 0 0.3 0.3 {}
T {@name} 85 -190 0 0 0.2 0.2 {}
