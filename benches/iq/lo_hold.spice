* LO held in one switching state: 50 uA into each base line over its 3 kOhm bias resistor, 0.3 V across each quad
* The generator stays in place with on=0, so the polyphase filter, octet, couplers and bias resistors load as in operation.
iibp 0 xdut.lo_ib_p dc 50u
iibn xdut.lo_ib_n 0 dc 50u
iitp 0 xdut.lo_it_p dc 50u
iitn xdut.lo_it_n 0 dc 50u
iqbp 0 xdut.lo_qb_p dc 50u
iqbn xdut.lo_qb_n 0 dc 50u
iqtp 0 xdut.lo_qt_p dc 50u
iqtn xdut.lo_qt_n 0 dc 50u
