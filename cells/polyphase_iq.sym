v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 100 -80 80 -80 {}
L 4 100 -60 80 -60 {}
L 4 100 -40 80 -40 {}
L 4 100 -20 80 -20 {}
L 4 0 100 0 120 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=lo_p dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=lo_n dir=in}
B 5 97.5 -82.5 102.5 -77.5 {name=i_p dir=out}
B 5 97.5 -62.5 102.5 -57.5 {name=i_n dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=q_p dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=q_n dir=out}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {lo_p} -75 -84 0 0 0.2 0.2 {}
T {lo_n} -75 -64 0 0 0.2 0.2 {}
T {i_p} 75 -84 0 1 0.2 0.2 {}
T {i_n} 75 -64 0 1 0.2 0.2 {}
T {q_p} 75 -44 0 1 0.2 0.2 {}
T {q_n} 75 -24 0 1 0.2 0.2 {}
T {vss} -6 90 0 0 0.2 0.2 {}
T {@symname} -40 -6 0 0 0.3 0.3 {}
T {@name} 85 -110 0 0 0.2 0.2 {}
