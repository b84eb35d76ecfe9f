v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RL_p model=rppd spiceprefix=X b=0 m=1 w=2e-6 l=9.75e-6 body=vss}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=in_p}
T {1.3 kOhm, 0.65 V drop at 0.5 mA} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 0 0 0 {name=RL_n model=rppd spiceprefix=X b=0 m=1 w=2e-6 l=9.75e-6 body=vss}
C {lab_pin.sym} 260 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 260 30 0 1 {name=l4 lab=in_n}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=CF_1 model=cap_cmim spiceprefix=X m=1 w=12.87e-6 l=12.87e-6}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=in_p}
C {lab_pin.sym} 520 30 0 1 {name=l6 lab=in_n}
T {0.5 pF across, IF pole near 120 MHz} 460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 0 0 0 {name=CF_2 model=cap_cmim spiceprefix=X m=1 w=12.87e-6 l=12.87e-6}
C {lab_pin.sym} 780 -30 0 1 {name=l7 lab=in_n}
C {lab_pin.sym} 780 30 0 1 {name=l8 lab=in_p}
T {two plates, one each way round, so both outputs see a top and a bottom plate} 720 50 0 0 0.2 0.2 {}
C {iopin.sym} -300 540 0 1 {name=p1 lab=in_p}
C {iopin.sym} -300 570 0 1 {name=p2 lab=in_n}
C {iopin.sym} -300 600 0 1 {name=p3 lab=vdd}
C {iopin.sym} -300 630 0 1 {name=p4 lab=vss}
T {quad load, referred to vdd} -300 -200 0 0 0.3 0.3 {}
