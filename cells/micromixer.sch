v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CBLK_1 model=cap_cmim spiceprefix=X m=1 w=25.8e-6 l=25.8e-6}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=rf_in}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=x}
T {DC block, 2 pF as two plates, 15 Ohm at 5.2 GHz, absorbed by the pin inductor} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 720 0 0 {name=CBLK_2 model=cap_cmim spiceprefix=X m=1 w=25.8e-6 l=25.8e-6}
C {lab_pin.sym} 1560 690 0 1 {name=l93 lab=rf_in}
C {lab_pin.sym} 1560 750 0 1 {name=l94 lab=x}
C {sg13g2_pr/npn13G2.sym} 260 0 0 0 {name=Q11_1 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 280 -30 0 1 {name=l3 lab=out_p}
C {lab_pin.sym} 240 0 0 0 {name=l4 lab=vb_cb}
C {lab_pin.sym} 280 30 0 1 {name=l5 lab=e11_1}
C {lab_pin.sym} 280 0 0 1 {name=l6 lab=vss}
T {common base, 125 uA per unit} 200 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=RE11_1 model=rppd spiceprefix=X b=0 m=1 w=2e-6 l=1.45e-6 body=vss}
C {lab_pin.sym} 520 -30 0 1 {name=l7 lab=e11_1}
C {lab_pin.sym} 520 30 0 1 {name=l8 lab=x}
T {223 Ohm per unit, 56 Ohm for four, sets Rin} 460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 780 0 0 0 {name=Q11_2 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 800 -30 0 1 {name=l9 lab=out_p}
C {lab_pin.sym} 760 0 0 0 {name=l10 lab=vb_cb}
C {lab_pin.sym} 800 30 0 1 {name=l11 lab=e11_2}
C {lab_pin.sym} 800 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=RE11_2 model=rppd spiceprefix=X b=0 m=1 w=2e-6 l=1.45e-6 body=vss}
C {lab_pin.sym} 1040 -30 0 1 {name=l13 lab=e11_2}
C {lab_pin.sym} 1040 30 0 1 {name=l14 lab=x}
C {sg13g2_pr/npn13G2.sym} 1300 0 0 0 {name=Q11_3 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 1320 -30 0 1 {name=l15 lab=out_p}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=vb_cb}
C {lab_pin.sym} 1320 30 0 1 {name=l17 lab=e11_3}
C {lab_pin.sym} 1320 0 0 1 {name=l18 lab=vss}
C {sg13g2_pr/rppd.sym} 1560 0 0 0 {name=RE11_3 model=rppd spiceprefix=X b=0 m=1 w=2e-6 l=1.45e-6 body=vss}
C {lab_pin.sym} 1560 -30 0 1 {name=l19 lab=e11_3}
C {lab_pin.sym} 1560 30 0 1 {name=l20 lab=x}
C {sg13g2_pr/npn13G2.sym} 1820 0 0 0 {name=Q11_4 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 1840 -30 0 1 {name=l21 lab=out_p}
C {lab_pin.sym} 1800 0 0 0 {name=l22 lab=vb_cb}
C {lab_pin.sym} 1840 30 0 1 {name=l23 lab=e11_4}
C {lab_pin.sym} 1840 0 0 1 {name=l24 lab=vss}
C {sg13g2_pr/rppd.sym} 0 240 0 0 {name=RE11_4 model=rppd spiceprefix=X b=0 m=1 w=2e-6 l=1.45e-6 body=vss}
C {lab_pin.sym} 0 210 0 1 {name=l25 lab=e11_4}
C {lab_pin.sym} 0 270 0 1 {name=l26 lab=x}
C {sg13g2_pr/npn13G2.sym} 260 240 0 0 {name=Q1_1 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 280 210 0 1 {name=l27 lab=x}
C {lab_pin.sym} 240 240 0 0 {name=l28 lab=x}
C {lab_pin.sym} 280 270 0 1 {name=l29 lab=e1_1}
C {lab_pin.sym} 280 240 0 1 {name=l30 lab=vss}
T {mirror diode, carries Q11 current} 200 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 240 0 0 {name=RE1_1 model=rppd spiceprefix=X b=0 m=1 w=2e-6 l=1.45e-6 body=vss}
C {lab_pin.sym} 520 210 0 1 {name=l31 lab=e1_1}
C {lab_pin.sym} 520 270 0 1 {name=l32 lab=vss}
C {sg13g2_pr/npn13G2.sym} 780 240 0 0 {name=Q1_2 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 800 210 0 1 {name=l33 lab=x}
C {lab_pin.sym} 760 240 0 0 {name=l34 lab=x}
C {lab_pin.sym} 800 270 0 1 {name=l35 lab=e1_2}
C {lab_pin.sym} 800 240 0 1 {name=l36 lab=vss}
C {sg13g2_pr/rppd.sym} 1040 240 0 0 {name=RE1_2 model=rppd spiceprefix=X b=0 m=1 w=2e-6 l=1.45e-6 body=vss}
C {lab_pin.sym} 1040 210 0 1 {name=l37 lab=e1_2}
C {lab_pin.sym} 1040 270 0 1 {name=l38 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1300 240 0 0 {name=Q1_3 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 1320 210 0 1 {name=l39 lab=x}
C {lab_pin.sym} 1280 240 0 0 {name=l40 lab=x}
C {lab_pin.sym} 1320 270 0 1 {name=l41 lab=e1_3}
C {lab_pin.sym} 1320 240 0 1 {name=l42 lab=vss}
C {sg13g2_pr/rppd.sym} 1560 240 0 0 {name=RE1_3 model=rppd spiceprefix=X b=0 m=1 w=2e-6 l=1.45e-6 body=vss}
C {lab_pin.sym} 1560 210 0 1 {name=l43 lab=e1_3}
C {lab_pin.sym} 1560 270 0 1 {name=l44 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1820 240 0 0 {name=Q1_4 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 1840 210 0 1 {name=l45 lab=x}
C {lab_pin.sym} 1800 240 0 0 {name=l46 lab=x}
C {lab_pin.sym} 1840 270 0 1 {name=l47 lab=e1_4}
C {lab_pin.sym} 1840 240 0 1 {name=l48 lab=vss}
C {sg13g2_pr/rppd.sym} 0 480 0 0 {name=RE1_4 model=rppd spiceprefix=X b=0 m=1 w=2e-6 l=1.45e-6 body=vss}
C {lab_pin.sym} 0 450 0 1 {name=l49 lab=e1_4}
C {lab_pin.sym} 0 510 0 1 {name=l50 lab=vss}
C {sg13g2_pr/npn13G2.sym} 260 480 0 0 {name=Q2_1 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 280 450 0 1 {name=l51 lab=c2}
C {lab_pin.sym} 240 480 0 0 {name=l52 lab=x}
C {lab_pin.sym} 280 510 0 1 {name=l53 lab=e2_1}
C {lab_pin.sym} 280 480 0 1 {name=l54 lab=vss}
T {mirror output, 1:1 with Q1} 200 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 480 0 0 {name=RE2_1 model=rppd spiceprefix=X b=0 m=1 w=2e-6 l=1.45e-6 body=vss}
C {lab_pin.sym} 520 450 0 1 {name=l55 lab=e2_1}
C {lab_pin.sym} 520 510 0 1 {name=l56 lab=vss}
C {sg13g2_pr/npn13G2.sym} 780 480 0 0 {name=Q2_2 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 800 450 0 1 {name=l57 lab=c2}
C {lab_pin.sym} 760 480 0 0 {name=l58 lab=x}
C {lab_pin.sym} 800 510 0 1 {name=l59 lab=e2_2}
C {lab_pin.sym} 800 480 0 1 {name=l60 lab=vss}
C {sg13g2_pr/rppd.sym} 1040 480 0 0 {name=RE2_2 model=rppd spiceprefix=X b=0 m=1 w=2e-6 l=1.45e-6 body=vss}
C {lab_pin.sym} 1040 450 0 1 {name=l61 lab=e2_2}
C {lab_pin.sym} 1040 510 0 1 {name=l62 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1300 480 0 0 {name=Q2_3 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 1320 450 0 1 {name=l63 lab=c2}
C {lab_pin.sym} 1280 480 0 0 {name=l64 lab=x}
C {lab_pin.sym} 1320 510 0 1 {name=l65 lab=e2_3}
C {lab_pin.sym} 1320 480 0 1 {name=l66 lab=vss}
C {sg13g2_pr/rppd.sym} 1560 480 0 0 {name=RE2_3 model=rppd spiceprefix=X b=0 m=1 w=2e-6 l=1.45e-6 body=vss}
C {lab_pin.sym} 1560 450 0 1 {name=l67 lab=e2_3}
C {lab_pin.sym} 1560 510 0 1 {name=l68 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1820 480 0 0 {name=Q2_4 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 1840 450 0 1 {name=l69 lab=c2}
C {lab_pin.sym} 1800 480 0 0 {name=l70 lab=x}
C {lab_pin.sym} 1840 510 0 1 {name=l71 lab=e2_4}
C {lab_pin.sym} 1840 480 0 1 {name=l72 lab=vss}
C {sg13g2_pr/rppd.sym} 0 720 0 0 {name=RE2_4 model=rppd spiceprefix=X b=0 m=1 w=2e-6 l=1.45e-6 body=vss}
C {lab_pin.sym} 0 690 0 1 {name=l73 lab=e2_4}
C {lab_pin.sym} 0 750 0 1 {name=l74 lab=vss}
C {sg13g2_pr/npn13G2.sym} 260 720 0 0 {name=Q12_1 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 280 690 0 1 {name=l75 lab=out_n}
C {lab_pin.sym} 240 720 0 0 {name=l76 lab=vb_cb}
C {lab_pin.sym} 280 750 0 1 {name=l77 lab=c2}
C {lab_pin.sym} 280 720 0 1 {name=l78 lab=vss}
T {cascode keeps tail ripple off the rf_in base line} 200 770 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 520 720 0 0 {name=Q12_2 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 540 690 0 1 {name=l79 lab=out_n}
C {lab_pin.sym} 500 720 0 0 {name=l80 lab=vb_cb}
C {lab_pin.sym} 540 750 0 1 {name=l81 lab=c2}
C {lab_pin.sym} 540 720 0 1 {name=l82 lab=vss}
C {sg13g2_pr/npn13G2.sym} 780 720 0 0 {name=Q12_3 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 800 690 0 1 {name=l83 lab=out_n}
C {lab_pin.sym} 760 720 0 0 {name=l84 lab=vb_cb}
C {lab_pin.sym} 800 750 0 1 {name=l85 lab=c2}
C {lab_pin.sym} 800 720 0 1 {name=l86 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1040 720 0 0 {name=Q12_4 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 1060 690 0 1 {name=l87 lab=out_n}
C {lab_pin.sym} 1020 720 0 0 {name=l88 lab=vb_cb}
C {lab_pin.sym} 1060 750 0 1 {name=l89 lab=c2}
C {lab_pin.sym} 1060 720 0 1 {name=l90 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1300 720 0 0 {name=CCB_1 model=cap_cmim spiceprefix=X m=1 w=25.8e-6 l=25.8e-6}
C {lab_pin.sym} 1300 690 0 1 {name=l91 lab=vb_cb}
C {lab_pin.sym} 1300 750 0 1 {name=l92 lab=vss}
T {RF ground for Q11 and Q12 bases, 2 pF as two plates} 1240 770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1820 720 0 0 {name=CCB_2 model=cap_cmim spiceprefix=X m=1 w=25.8e-6 l=25.8e-6}
C {lab_pin.sym} 1820 690 0 1 {name=l95 lab=vb_cb}
C {lab_pin.sym} 1820 750 0 1 {name=l96 lab=vss}
C {iopin.sym} -300 1260 0 1 {name=p1 lab=rf_in}
C {iopin.sym} -300 1290 0 1 {name=p2 lab=out_p}
C {iopin.sym} -300 1320 0 1 {name=p3 lab=out_n}
C {iopin.sym} -300 1350 0 1 {name=p4 lab=vb_cb}
C {iopin.sym} -300 1380 0 1 {name=p5 lab=vss}
T {micromixer: Q11 over Q1 set by the vb_cb replica, 0.5 mA each side} -300 -200 0 0 0.3 0.3 {}
T {Rin is (re + RE)/2 per side, about 54 Ohm before the pin inductor's loss} -300 -170 0 0 0.3 0.3 {}
