v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {channel load of the I/Q pair, referred to vdd} -300 -200 0 0 0.3 0.3 {}
T {four 10.3 kOhm units a side, 2.59 kOhm. The quads' 0.23 mA and the level shift's 54 uA drop 0.73 V across it, 10% more} -300 -170 0 0 0.2 0.2 {}
T {than the single mixer's load, which buys 0.8 dB and leaves the top quad 0.37 V at slow_cold. Units interdigitated as in the load.} -300 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RL_p1 model=rppd spiceprefix=X b=0 m=1 w=1e-6 l=39.96e-6 body=vss}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=in_p}
C {sg13g2_pr/rppd.sym} 260 0 0 0 {name=RL_p2 model=rppd spiceprefix=X b=0 m=1 w=1e-6 l=39.96e-6 body=vss}
C {lab_pin.sym} 260 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 260 30 0 1 {name=l4 lab=in_p}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=RL_p3 model=rppd spiceprefix=X b=0 m=1 w=1e-6 l=39.96e-6 body=vss}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 520 30 0 1 {name=l6 lab=in_p}
C {sg13g2_pr/rppd.sym} 780 0 0 0 {name=RL_p4 model=rppd spiceprefix=X b=0 m=1 w=1e-6 l=39.96e-6 body=vss}
C {lab_pin.sym} 780 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 780 30 0 1 {name=l8 lab=in_p}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RL_n1 model=rppd spiceprefix=X b=0 m=1 w=1e-6 l=39.96e-6 body=vss}
C {lab_pin.sym} 0 170 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 0 230 0 1 {name=l10 lab=in_n}
C {sg13g2_pr/rppd.sym} 260 200 0 0 {name=RL_n2 model=rppd spiceprefix=X b=0 m=1 w=1e-6 l=39.96e-6 body=vss}
C {lab_pin.sym} 260 170 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 260 230 0 1 {name=l12 lab=in_n}
C {sg13g2_pr/rppd.sym} 520 200 0 0 {name=RL_n3 model=rppd spiceprefix=X b=0 m=1 w=1e-6 l=39.96e-6 body=vss}
C {lab_pin.sym} 520 170 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 520 230 0 1 {name=l14 lab=in_n}
C {sg13g2_pr/rppd.sym} 780 200 0 0 {name=RL_n4 model=rppd spiceprefix=X b=0 m=1 w=1e-6 l=39.96e-6 body=vss}
C {lab_pin.sym} 780 170 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 780 230 0 1 {name=l16 lab=in_n}
C {sg13g2_pr/cap_cmim.sym} 1100 0 0 0 {name=CF_p model=cap_cmim spiceprefix=X m=1 w=17.4e-6 l=17.4e-6}
C {lab_pin.sym} 1100 -30 0 1 {name=l20 lab=in_p}
C {lab_pin.sym} 1100 30 0 1 {name=l21 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1360 0 0 0 {name=CF_n model=cap_cmim spiceprefix=X m=1 w=17.4e-6 l=17.4e-6}
C {lab_pin.sym} 1360 -30 0 1 {name=l22 lab=in_n}
C {lab_pin.sym} 1360 30 0 1 {name=l23 lab=vdd}
T {0.45 pF from each output to vdd, the IF pole of 0.23 pF across. The quads put about 22 mV of 5.2 GHz common mode} 1040 50 0 0 0.2 0.2 {}
T {on the outputs, which a cap across leaves alone, and these shunt it to about 2 mV, for 1.4 dB more LO-fundamental rejection.} 1040 70 0 0 0.2 0.2 {}
C {iopin.sym} -300 540 0 1 {name=p1 lab=in_p}
C {iopin.sym} -300 570 0 1 {name=p2 lab=in_n}
C {iopin.sym} -300 600 0 1 {name=p3 lab=vdd}
C {iopin.sym} -300 630 0 1 {name=p4 lab=vss}
