v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {four units per switch, each with its own mismatch draw, so d falls by 2} -160 -250 0 0 0.3 0.3 {}
T {125 uA peak per unit at 0.5 mA a tail} -160 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} -100 0 0 0 {name=QA1_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -80 -30 0 1 {name=l1 lab=out_p}
C {lab_pin.sym} -120 0 0 0 {name=l2 lab=lo_p}
C {lab_pin.sym} -80 30 0 1 {name=l3 lab=tail_p}
C {lab_pin.sym} -80 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/npn13G2.sym} 100 0 0 0 {name=QA1_2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 120 -30 0 1 {name=l5 lab=out_p}
C {lab_pin.sym} 80 0 0 0 {name=l6 lab=lo_p}
C {lab_pin.sym} 120 30 0 1 {name=l7 lab=tail_p}
C {lab_pin.sym} 120 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=QA1_3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 -30 0 1 {name=l9 lab=out_p}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=lo_p}
C {lab_pin.sym} 320 30 0 1 {name=l11 lab=tail_p}
C {lab_pin.sym} 320 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 500 0 0 0 {name=QA1_4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 -30 0 1 {name=l13 lab=out_p}
C {lab_pin.sym} 480 0 0 0 {name=l14 lab=lo_p}
C {lab_pin.sym} 520 30 0 1 {name=l15 lab=tail_p}
C {lab_pin.sym} 520 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=QA2_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 -30 0 1 {name=l17 lab=out_n}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=lo_n}
C {lab_pin.sym} 820 30 0 1 {name=l19 lab=tail_p}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=QA2_2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 -30 0 1 {name=l21 lab=out_n}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=lo_n}
C {lab_pin.sym} 1020 30 0 1 {name=l23 lab=tail_p}
C {lab_pin.sym} 1020 0 0 1 {name=l24 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=QA2_3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -30 0 1 {name=l25 lab=out_n}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=lo_n}
C {lab_pin.sym} 1220 30 0 1 {name=l27 lab=tail_p}
C {lab_pin.sym} 1220 0 0 1 {name=l28 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 0 0 0 {name=QA2_4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 -30 0 1 {name=l29 lab=out_n}
C {lab_pin.sym} 1380 0 0 0 {name=l30 lab=lo_n}
C {lab_pin.sym} 1420 30 0 1 {name=l31 lab=tail_p}
C {lab_pin.sym} 1420 0 0 1 {name=l32 lab=vss}
C {sg13g2_pr/npn13G2.sym} -100 200 0 0 {name=QB1_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -80 170 0 1 {name=l33 lab=out_n}
C {lab_pin.sym} -120 200 0 0 {name=l34 lab=lo_p}
C {lab_pin.sym} -80 230 0 1 {name=l35 lab=tail_n}
C {lab_pin.sym} -80 200 0 1 {name=l36 lab=vss}
C {sg13g2_pr/npn13G2.sym} 100 200 0 0 {name=QB1_2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 120 170 0 1 {name=l37 lab=out_n}
C {lab_pin.sym} 80 200 0 0 {name=l38 lab=lo_p}
C {lab_pin.sym} 120 230 0 1 {name=l39 lab=tail_n}
C {lab_pin.sym} 120 200 0 1 {name=l40 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 200 0 0 {name=QB1_3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 170 0 1 {name=l41 lab=out_n}
C {lab_pin.sym} 280 200 0 0 {name=l42 lab=lo_p}
C {lab_pin.sym} 320 230 0 1 {name=l43 lab=tail_n}
C {lab_pin.sym} 320 200 0 1 {name=l44 lab=vss}
C {sg13g2_pr/npn13G2.sym} 500 200 0 0 {name=QB1_4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 170 0 1 {name=l45 lab=out_n}
C {lab_pin.sym} 480 200 0 0 {name=l46 lab=lo_p}
C {lab_pin.sym} 520 230 0 1 {name=l47 lab=tail_n}
C {lab_pin.sym} 520 200 0 1 {name=l48 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 200 0 0 {name=QB2_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 170 0 1 {name=l49 lab=out_p}
C {lab_pin.sym} 780 200 0 0 {name=l50 lab=lo_n}
C {lab_pin.sym} 820 230 0 1 {name=l51 lab=tail_n}
C {lab_pin.sym} 820 200 0 1 {name=l52 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 200 0 0 {name=QB2_2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 170 0 1 {name=l53 lab=out_p}
C {lab_pin.sym} 980 200 0 0 {name=l54 lab=lo_n}
C {lab_pin.sym} 1020 230 0 1 {name=l55 lab=tail_n}
C {lab_pin.sym} 1020 200 0 1 {name=l56 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 200 0 0 {name=QB2_3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 170 0 1 {name=l57 lab=out_p}
C {lab_pin.sym} 1180 200 0 0 {name=l58 lab=lo_n}
C {lab_pin.sym} 1220 230 0 1 {name=l59 lab=tail_n}
C {lab_pin.sym} 1220 200 0 1 {name=l60 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 200 0 0 {name=QB2_4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 170 0 1 {name=l61 lab=out_p}
C {lab_pin.sym} 1380 200 0 0 {name=l62 lab=lo_n}
C {lab_pin.sym} 1420 230 0 1 {name=l63 lab=tail_n}
C {lab_pin.sym} 1420 200 0 1 {name=l64 lab=vss}
C {iopin.sym} -300 500 0 1 {name=p1 lab=tail_p}
C {iopin.sym} -300 530 0 1 {name=p2 lab=tail_n}
C {ipin.sym} -300 560 0 0 {name=p3 lab=lo_p}
C {ipin.sym} -300 590 0 0 {name=p4 lab=lo_n}
C {iopin.sym} -300 620 0 1 {name=p5 lab=out_p}
C {iopin.sym} -300 650 0 1 {name=p6 lab=out_n}
C {iopin.sym} -300 680 0 1 {name=p7 lab=vss}
