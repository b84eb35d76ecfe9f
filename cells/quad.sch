v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {one unit each, so every switch draws its own mismatch} -160 -250 0 0 0.3 0.3 {}
T {tail at 0.5 mA peak per unit, well below the fT peak} -160 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} -100 0 0 0 {name=QA1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -80 -30 0 1 {name=l1 lab=out_p}
C {lab_pin.sym} -120 0 0 0 {name=l2 lab=lo_p}
C {lab_pin.sym} -80 30 0 1 {name=l3 lab=tail_p}
C {lab_pin.sym} -80 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/npn13G2.sym} 100 0 0 1 {name=QA2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 80 -30 0 0 {name=l5 lab=out_n}
C {lab_pin.sym} 120 0 0 1 {name=l6 lab=lo_n}
C {lab_pin.sym} 80 30 0 0 {name=l7 lab=tail_p}
C {lab_pin.sym} 80 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=QB1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 -30 0 1 {name=l9 lab=out_n}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=lo_p}
C {lab_pin.sym} 320 30 0 1 {name=l11 lab=tail_n}
C {lab_pin.sym} 320 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 500 0 0 1 {name=QB2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 480 -30 0 0 {name=l13 lab=out_p}
C {lab_pin.sym} 520 0 0 1 {name=l14 lab=lo_n}
C {lab_pin.sym} 480 30 0 0 {name=l15 lab=tail_n}
C {lab_pin.sym} 480 0 0 0 {name=l16 lab=vss}
C {iopin.sym} -300 100 0 1 {name=p1 lab=tail_p}
C {iopin.sym} -300 130 0 1 {name=p2 lab=tail_n}
C {ipin.sym} -300 160 0 0 {name=p3 lab=lo_p}
C {ipin.sym} -300 190 0 0 {name=p4 lab=lo_n}
C {iopin.sym} -300 220 0 1 {name=p5 lab=out_p}
C {iopin.sym} -300 250 0 1 {name=p6 lab=out_n}
C {iopin.sym} -300 280 0 1 {name=p7 lab=vss}
