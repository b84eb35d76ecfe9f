* coupling test netlist: capacitors in two subcircuits
.subckt one a_p a_n z
Cw0 a_p z 1f
Cw1 a_n z 2f
.ends one
.subckt two a_p a_n z
Cw0 a_p z 5f
Cw1 a_n z 1f
.ends two
