* coupling test netlist: two pairs and two single nets, values in several notations
.subckt core a_p a_n b_p b_n z w vss
Cw0 a_p z 1.5f
Cw1 z a_p 0.5e-15
Cw2 a_n z 500a
Cw3 w a_p 0.2f
Cw4 a_n w 3.2e-15
Cw5 a_n a_p 4f
Cw6 b_p z 1f
Cw7 b_n z 1fF
Cw8 b_p a_p 0.3f
Cw9 b_n a_p 0.3f
Cw10 a_p vss 10f
Cw11 vss a_n 10f
Cw12 z z 7f
.ends core
