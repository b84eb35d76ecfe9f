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
L 4 100 -20 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -20 {}
L 4 -120 10 -100 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=in_p dir=inout}
T {in_p} -95 4 0 0 0.2 0.2 {}
L 4 -120 30 -100 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=in_n dir=inout}
T {in_n} -95 24 0 0 0.2 0.2 {}
L 4 100 10 120 10 {}
B 5 117.5 7.5 122.5 12.5 {name=vdd dir=inout}
T {vdd} 95 4 0 1 0.2 0.2 {}
L 4 -60 80 -60 100 {}
B 5 -62.5 97.5 -57.5 102.5 {name=vss dir=inout}
T {vss} -64 64 0 0 0.2 0.2 {}
T {@symname} -40 30.0 0 0 0.3 0.3 {}
T {@name} 105 -35 0 0 0.2 0.2 {}
