* coupling test netlist: a capacitor with no value
.subckt core a_p a_n z
Cw0 a_p z 1f
Cw1 a_n z
.ends core
