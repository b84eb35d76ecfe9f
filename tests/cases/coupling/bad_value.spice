* coupling test netlist: a capacitor whose value is not a number
.subckt core a_p a_n z
Cw0 a_p z 1f
Cw1 a_n z 1.2.3f
.ends core
