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
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=CBLK_2 model=cap_cmim spiceprefix=X m=1 w=25.8e-6 l=25.8e-6}
C {lab_pin.sym} 520 -30 0 1 {name=l3 lab=rf_in}
C {lab_pin.sym} 520 30 0 1 {name=l4 lab=x}
C {sg13g2_pr/npn13G2.sym} 260 240 0 0 {name=Q1_1 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 280 210 0 1 {name=l5 lab=x}
C {lab_pin.sym} 240 240 0 0 {name=l6 lab=x}
C {lab_pin.sym} 280 270 0 1 {name=l7 lab=e1_1}
C {lab_pin.sym} 280 240 0 1 {name=l8 lab=vss}
C {sg13g2_pr/rppd.sym} 520 240 0 0 {name=RE1_1 model=rppd spiceprefix=X b=0 m=1 w=2e-6 l=1.45e-6 body=vss}
C {lab_pin.sym} 520 210 0 1 {name=l9 lab=e1_1}
C {lab_pin.sym} 520 270 0 1 {name=l10 lab=vss}
C {sg13g2_pr/npn13G2.sym} 780 240 0 0 {name=Q1_2 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 800 210 0 1 {name=l11 lab=x}
C {lab_pin.sym} 760 240 0 0 {name=l12 lab=x}
C {lab_pin.sym} 800 270 0 1 {name=l13 lab=e1_2}
C {lab_pin.sym} 800 240 0 1 {name=l14 lab=vss}
C {sg13g2_pr/rppd.sym} 1040 240 0 0 {name=RE1_2 model=rppd spiceprefix=X b=0 m=1 w=2e-6 l=1.45e-6 body=vss}
C {lab_pin.sym} 1040 210 0 1 {name=l15 lab=e1_2}
C {lab_pin.sym} 1040 270 0 1 {name=l16 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1300 240 0 0 {name=Q1_3 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 1320 210 0 1 {name=l17 lab=x}
C {lab_pin.sym} 1280 240 0 0 {name=l18 lab=x}
C {lab_pin.sym} 1320 270 0 1 {name=l19 lab=e1_3}
C {lab_pin.sym} 1320 240 0 1 {name=l20 lab=vss}
C {sg13g2_pr/rppd.sym} 1560 240 0 0 {name=RE1_3 model=rppd spiceprefix=X b=0 m=1 w=2e-6 l=1.45e-6 body=vss}
C {lab_pin.sym} 1560 210 0 1 {name=l21 lab=e1_3}
C {lab_pin.sym} 1560 270 0 1 {name=l22 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1820 240 0 0 {name=Q1_4 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 1840 210 0 1 {name=l23 lab=x}
C {lab_pin.sym} 1800 240 0 0 {name=l24 lab=x}
C {lab_pin.sym} 1840 270 0 1 {name=l25 lab=e1_4}
C {lab_pin.sym} 1840 240 0 1 {name=l26 lab=vss}
C {sg13g2_pr/rppd.sym} 2080 240 0 0 {name=RE1_4 model=rppd spiceprefix=X b=0 m=1 w=2e-6 l=1.45e-6 body=vss}
C {lab_pin.sym} 2080 210 0 1 {name=l27 lab=e1_4}
C {lab_pin.sym} 2080 270 0 1 {name=l28 lab=vss}
T {mirror diode, carries Q11 current} 200 290 0 0 0.2 0.2 {}
T {223 Ohm per unit, as RE11 and RE2} 460 290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 260 480 0 0 {name=Q11I_1 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 280 450 0 1 {name=l29 lab=i_p}
C {lab_pin.sym} 240 480 0 0 {name=l30 lab=vb_cb}
C {lab_pin.sym} 280 510 0 1 {name=l31 lab=e11i_1}
C {lab_pin.sym} 280 480 0 1 {name=l32 lab=vss}
C {sg13g2_pr/rppd.sym} 520 480 0 0 {name=RE11I_1 model=rppd spiceprefix=X b=0 m=1 w=2e-6 l=1.45e-6 body=vss}
C {lab_pin.sym} 520 450 0 1 {name=l33 lab=e11i_1}
C {lab_pin.sym} 520 510 0 1 {name=l34 lab=x}
C {sg13g2_pr/npn13G2.sym} 780 480 0 0 {name=Q11I_2 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 800 450 0 1 {name=l35 lab=i_p}
C {lab_pin.sym} 760 480 0 0 {name=l36 lab=vb_cb}
C {lab_pin.sym} 800 510 0 1 {name=l37 lab=e11i_2}
C {lab_pin.sym} 800 480 0 1 {name=l38 lab=vss}
C {sg13g2_pr/rppd.sym} 1040 480 0 0 {name=RE11I_2 model=rppd spiceprefix=X b=0 m=1 w=2e-6 l=1.45e-6 body=vss}
C {lab_pin.sym} 1040 450 0 1 {name=l39 lab=e11i_2}
C {lab_pin.sym} 1040 510 0 1 {name=l40 lab=x}
C {sg13g2_pr/npn13G2.sym} 1300 480 0 0 {name=Q11Q_1 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 1320 450 0 1 {name=l41 lab=q_p}
C {lab_pin.sym} 1280 480 0 0 {name=l42 lab=vb_cb}
C {lab_pin.sym} 1320 510 0 1 {name=l43 lab=e11q_1}
C {lab_pin.sym} 1320 480 0 1 {name=l44 lab=vss}
C {sg13g2_pr/rppd.sym} 1560 480 0 0 {name=RE11Q_1 model=rppd spiceprefix=X b=0 m=1 w=2e-6 l=1.45e-6 body=vss}
C {lab_pin.sym} 1560 450 0 1 {name=l45 lab=e11q_1}
C {lab_pin.sym} 1560 510 0 1 {name=l46 lab=x}
C {sg13g2_pr/npn13G2.sym} 1820 480 0 0 {name=Q11Q_2 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 1840 450 0 1 {name=l47 lab=q_p}
C {lab_pin.sym} 1800 480 0 0 {name=l48 lab=vb_cb}
C {lab_pin.sym} 1840 510 0 1 {name=l49 lab=e11q_2}
C {lab_pin.sym} 1840 480 0 1 {name=l50 lab=vss}
C {sg13g2_pr/rppd.sym} 2080 480 0 0 {name=RE11Q_2 model=rppd spiceprefix=X b=0 m=1 w=2e-6 l=1.45e-6 body=vss}
C {lab_pin.sym} 2080 450 0 1 {name=l51 lab=e11q_2}
C {lab_pin.sym} 2080 510 0 1 {name=l52 lab=x}
T {common base, 125 uA per unit, 0.25 mA per channel} 200 530 0 0 0.2 0.2 {}
T {223 Ohm per unit, 56 Ohm for four, sets Rin} 460 530 0 0 0.2 0.2 {}
T {each unit keeps its own RE11, so the degeneration rather than Vbe sets the split between channels} 200 555 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 260 720 0 0 {name=Q2I_1 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 280 690 0 1 {name=l53 lab=c2_i}
C {lab_pin.sym} 240 720 0 0 {name=l54 lab=x}
C {lab_pin.sym} 280 750 0 1 {name=l55 lab=e2i_1}
C {lab_pin.sym} 280 720 0 1 {name=l56 lab=vss}
C {sg13g2_pr/rppd.sym} 520 720 0 0 {name=RE2I_1 model=rppd spiceprefix=X b=0 m=1 w=2e-6 l=1.45e-6 body=vss}
C {lab_pin.sym} 520 690 0 1 {name=l57 lab=e2i_1}
C {lab_pin.sym} 520 750 0 1 {name=l58 lab=vss}
C {sg13g2_pr/npn13G2.sym} 780 720 0 0 {name=Q2I_2 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 800 690 0 1 {name=l59 lab=c2_i}
C {lab_pin.sym} 760 720 0 0 {name=l60 lab=x}
C {lab_pin.sym} 800 750 0 1 {name=l61 lab=e2i_2}
C {lab_pin.sym} 800 720 0 1 {name=l62 lab=vss}
C {sg13g2_pr/rppd.sym} 1040 720 0 0 {name=RE2I_2 model=rppd spiceprefix=X b=0 m=1 w=2e-6 l=1.45e-6 body=vss}
C {lab_pin.sym} 1040 690 0 1 {name=l63 lab=e2i_2}
C {lab_pin.sym} 1040 750 0 1 {name=l64 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1300 720 0 0 {name=Q2Q_1 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 1320 690 0 1 {name=l65 lab=c2_q}
C {lab_pin.sym} 1280 720 0 0 {name=l66 lab=x}
C {lab_pin.sym} 1320 750 0 1 {name=l67 lab=e2q_1}
C {lab_pin.sym} 1320 720 0 1 {name=l68 lab=vss}
C {sg13g2_pr/rppd.sym} 1560 720 0 0 {name=RE2Q_1 model=rppd spiceprefix=X b=0 m=1 w=2e-6 l=1.45e-6 body=vss}
C {lab_pin.sym} 1560 690 0 1 {name=l69 lab=e2q_1}
C {lab_pin.sym} 1560 750 0 1 {name=l70 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1820 720 0 0 {name=Q2Q_2 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 1840 690 0 1 {name=l71 lab=c2_q}
C {lab_pin.sym} 1800 720 0 0 {name=l72 lab=x}
C {lab_pin.sym} 1840 750 0 1 {name=l73 lab=e2q_2}
C {lab_pin.sym} 1840 720 0 1 {name=l74 lab=vss}
C {sg13g2_pr/rppd.sym} 2080 720 0 0 {name=RE2Q_2 model=rppd spiceprefix=X b=0 m=1 w=2e-6 l=1.45e-6 body=vss}
C {lab_pin.sym} 2080 690 0 1 {name=l75 lab=e2q_2}
C {lab_pin.sym} 2080 750 0 1 {name=l76 lab=vss}
T {mirror output, 1:1 with Q1, two units a channel} 200 770 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 260 960 0 0 {name=Q12I_1 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 280 930 0 1 {name=l77 lab=i_n}
C {lab_pin.sym} 240 960 0 0 {name=l78 lab=vb_cb}
C {lab_pin.sym} 280 990 0 1 {name=l79 lab=c2_i}
C {lab_pin.sym} 280 960 0 1 {name=l80 lab=vss}
C {sg13g2_pr/npn13G2.sym} 520 960 0 0 {name=Q12I_2 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 540 930 0 1 {name=l81 lab=i_n}
C {lab_pin.sym} 500 960 0 0 {name=l82 lab=vb_cb}
C {lab_pin.sym} 540 990 0 1 {name=l83 lab=c2_i}
C {lab_pin.sym} 540 960 0 1 {name=l84 lab=vss}
C {sg13g2_pr/npn13G2.sym} 780 960 0 0 {name=Q12Q_1 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 800 930 0 1 {name=l85 lab=q_n}
C {lab_pin.sym} 760 960 0 0 {name=l86 lab=vb_cb}
C {lab_pin.sym} 800 990 0 1 {name=l87 lab=c2_q}
C {lab_pin.sym} 800 960 0 1 {name=l88 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1040 960 0 0 {name=Q12Q_2 model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 1060 930 0 1 {name=l89 lab=q_n}
C {lab_pin.sym} 1020 960 0 0 {name=l90 lab=vb_cb}
C {lab_pin.sym} 1060 990 0 1 {name=l91 lab=c2_q}
C {lab_pin.sym} 1060 960 0 1 {name=l92 lab=vss}
T {cascode keeps tail ripple off the rf_in base line} 200 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 960 0 0 {name=CCB_1 model=cap_cmim spiceprefix=X m=1 w=25.8e-6 l=25.8e-6}
C {lab_pin.sym} 1300 930 0 1 {name=l93 lab=vb_cb}
C {lab_pin.sym} 1300 990 0 1 {name=l94 lab=vss}
T {RF ground for Q11 and Q12 bases, 2 pF as two plates} 1240 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1820 960 0 0 {name=CCB_2 model=cap_cmim spiceprefix=X m=1 w=25.8e-6 l=25.8e-6}
C {lab_pin.sym} 1820 930 0 1 {name=l95 lab=vb_cb}
C {lab_pin.sym} 1820 990 0 1 {name=l96 lab=vss}
C {iopin.sym} -300 1290 0 1 {name=p1 lab=rf_in}
C {iopin.sym} -300 1320 0 1 {name=p2 lab=i_p}
C {iopin.sym} -300 1350 0 1 {name=p3 lab=i_n}
C {iopin.sym} -300 1380 0 1 {name=p4 lab=q_p}
C {iopin.sym} -300 1410 0 1 {name=p5 lab=q_n}
C {iopin.sym} -300 1440 0 1 {name=p6 lab=vb_cb}
C {iopin.sym} -300 1470 0 1 {name=p7 lab=vss}
T {micromixer_iq: the micromixer with Q11, Q2 and Q12 split by units between channels I and Q} -300 -200 0 0 0.3 0.3 {}
T {input half and Rin unchanged, each channel gets half of the RF current and 0.25 mA a side} -300 -170 0 0 0.3 0.3 {}
