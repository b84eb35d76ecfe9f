* LO held in one switching state: 50 uA into each base line over its 3 kOhm bias resistor, 0.3 V across each quad
* The generator stays in place with on=0, so the polyphase filter, couplers and bias resistors load as in operation.
iip 0 xdut.lo_i_p dc 50u
iin xdut.lo_i_n 0 dc 50u
iqp 0 xdut.lo_q_p dc 50u
iqn xdut.lo_q_n 0 dc 50u
