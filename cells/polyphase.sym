v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 100 -40 80 -40 {}
L 4 100 -20 80 -20 {}
L 4 100 20 80 20 {}
L 4 100 40 80 40 {}
L 4 0 80 0 100 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=lo_p dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=lo_n dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=vb_i dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=vb_q dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=i_p dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=i_n dir=out}
B 5 97.5 17.5 102.5 22.5 {name=q_p dir=out}
B 5 97.5 37.5 102.5 42.5 {name=q_n dir=out}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {lo_p} -75 -46 0 0 0.2 0.2 {}
T {lo_n} -75 -26 0 0 0.2 0.2 {}
T {vb_i} -75 14 0 0 0.2 0.2 {}
T {vb_q} -75 34 0 0 0.2 0.2 {}
T {i_p} 75 -46 0 1 0.2 0.2 {}
T {i_n} 75 -26 0 1 0.2 0.2 {}
T {q_p} 75 14 0 1 0.2 0.2 {}
T {q_n} 75 34 0 1 0.2 0.2 {}
T {vss} -6 70 0 0 0.2 0.2 {}
T {@symname} -40 -6 0 0 0.3 0.3 {}
T {@name} 85 -90 0 0 0.2 0.2 {}
