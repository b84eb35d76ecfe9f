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
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 -20 80 -20 100 {}
B 5 -102.5 37.5 -97.5 42.5 {name=tail_p dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=tail_n dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=lo_p dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=lo_n dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=out_p dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=out_n dir=inout}
B 5 -22.5 97.5 -17.5 102.5 {name=vss dir=inout}
T {tail_p} -75 34 0 0 0.2 0.2 {}
T {tail_n} -75 54 0 0 0.2 0.2 {}
T {lo_p} -75 -46 0 0 0.2 0.2 {}
T {lo_n} -75 -26 0 0 0.2 0.2 {}
T {out_p} 75 -46 0 1 0.2 0.2 {}
T {out_n} 75 -26 0 1 0.2 0.2 {}
T {vss} -26 70 0 0 0.2 0.2 {}
T {@symname} -40 -6 0 0 0.3 0.3 {}
T {@name} 85 -90 0 0 0.2 0.2 {}
