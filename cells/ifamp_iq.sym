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
L 4 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=in_p dir=in}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=in_n dir=in}
L 4 80 -60 100 -60 {}
B 5 97.5 -62.5 102.5 -57.5 {name=out_p dir=out}
L 4 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=out_n dir=out}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vb_n dir=in}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=vcm_ref dir=in}
L 4 -20 -120 -80 -120 {}
L 4 -20 -120 -20 -100 {}
B 5 -22.5 -122.5 -17.5 -117.5 {name=vdd dir=inout}
L 4 -20 120 -80 120 {}
L 4 -20 120 -20 100 {}
B 5 -22.5 117.5 -17.5 122.5 {name=vss dir=inout}
T {in_p} -75 -64 0 0 0.2 0.2 {}
T {in_n} -75 -44 0 0 0.2 0.2 {}
T {out_p} 75 -64 0 1 0.2 0.2 {}
T {out_n} 75 -44 0 1 0.2 0.2 {}
T {vb_n} -75 36 0 0 0.2 0.2 {}
T {vcm_ref} -75 56 0 0 0.2 0.2 {}
T {vdd} -75 -124 0 0 0.2 0.2 {}
T {vss} -75 116 0 0 0.2 0.2 {}
T {@symname} -40 -6 0 0 0.3 0.3 {}
T {@name} 85 -110 0 0 0.2 0.2 {}
