v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {two RC sections, each branch R to its own phase and C to the next phase} -200 -420 0 0 0.3 0.3 {}
T {100 Ohm sections keep the LO near 210 mV peak differential at the quad bases with the LO shunts in} -200 -390 0 0 0.3 0.3 {}
T {rppd 6 x 2.04 um, 100 Ohm, wide for the LO current} -200 -360 0 0 0.3 0.3 {}
T {first section: cmim 21.9 um square, 723 fF, pole at 2.2 GHz} -200 -330 0 0 0.3 0.3 {}
T {second section: cmim 18.44 um square, 513 fF, pole at 3.1 GHz} -200 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=R10 w=6e-6 l=2.04e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 0 {name=l1 lab=lo_p}
C {lab_pin.sym} 0 -170 0 0 {name=l2 lab=first0}
C {sg13g2_pr/cap_cmim.sym} 100 -200 0 0 {name=C10 model=cap_cmim w=21.9e-6 l=21.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -230 0 0 {name=l3 lab=lo_p}
C {lab_pin.sym} 100 -170 0 0 {name=l4 lab=first1}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R20 w=6e-6 l=2.04e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l5 lab=first0}
C {lab_pin.sym} 0 30 0 0 {name=l6 lab=second0}
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=C20 model=cap_cmim w=18.44e-6 l=18.44e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -30 0 0 {name=l7 lab=first0}
C {lab_pin.sym} 100 30 0 0 {name=l8 lab=second1}
C {sg13g2_pr/rppd.sym} 200 -200 0 0 {name=R11 w=6e-6 l=2.04e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -230 0 0 {name=l9 lab=lo_p}
C {lab_pin.sym} 200 -170 0 0 {name=l10 lab=first1}
C {sg13g2_pr/cap_cmim.sym} 300 -200 0 0 {name=C11 model=cap_cmim w=21.9e-6 l=21.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -230 0 0 {name=l11 lab=lo_p}
C {lab_pin.sym} 300 -170 0 0 {name=l12 lab=first2}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R21 w=6e-6 l=2.04e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l13 lab=first1}
C {lab_pin.sym} 200 30 0 0 {name=l14 lab=second1}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C21 model=cap_cmim w=18.44e-6 l=18.44e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l15 lab=first1}
C {lab_pin.sym} 300 30 0 0 {name=l16 lab=second2}
C {sg13g2_pr/rppd.sym} 400 -200 0 0 {name=R12 w=6e-6 l=2.04e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -230 0 0 {name=l17 lab=lo_n}
C {lab_pin.sym} 400 -170 0 0 {name=l18 lab=first2}
C {sg13g2_pr/cap_cmim.sym} 500 -200 0 0 {name=C12 model=cap_cmim w=21.9e-6 l=21.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -230 0 0 {name=l19 lab=lo_n}
C {lab_pin.sym} 500 -170 0 0 {name=l20 lab=first3}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R22 w=6e-6 l=2.04e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l21 lab=first2}
C {lab_pin.sym} 400 30 0 0 {name=l22 lab=second2}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=C22 model=cap_cmim w=18.44e-6 l=18.44e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l23 lab=first2}
C {lab_pin.sym} 500 30 0 0 {name=l24 lab=second3}
C {sg13g2_pr/rppd.sym} 600 -200 0 0 {name=R13 w=6e-6 l=2.04e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -230 0 0 {name=l25 lab=lo_n}
C {lab_pin.sym} 600 -170 0 0 {name=l26 lab=first3}
C {sg13g2_pr/cap_cmim.sym} 700 -200 0 0 {name=C13 model=cap_cmim w=21.9e-6 l=21.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -230 0 0 {name=l27 lab=lo_n}
C {lab_pin.sym} 700 -170 0 0 {name=l28 lab=first0}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R23 w=6e-6 l=2.04e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l29 lab=first3}
C {lab_pin.sym} 600 30 0 0 {name=l30 lab=second3}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=C23 model=cap_cmim w=18.44e-6 l=18.44e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l31 lab=first3}
C {lab_pin.sym} 700 30 0 0 {name=l32 lab=second0}
T {LO shunts: cmim 23 um square, 0.8 pF from each LO pin to vss} 800 -420 0 0 0.3 0.3 {}
T {the base lines' 2LO common-mode current leaves the ring at both LO pins alike} 800 -390 0 0 0.3 0.3 {}
T {and an unequal balun would turn it into a differential 2LO, which lets 2.63 GHz mix} 800 -360 0 0 0.3 0.3 {}
T {0.8 pF takes it to vss and holds that rejection near 70 dB} 800 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 800 -200 0 0 {name=CS0 model=cap_cmim w=23e-6 l=23e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -230 0 0 {name=l57 lab=lo_p}
C {lab_pin.sym} 800 -170 0 0 {name=l58 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 -200 0 0 {name=CS1 model=cap_cmim w=23e-6 l=23e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -230 0 0 {name=l59 lab=lo_n}
C {lab_pin.sym} 900 -170 0 0 {name=l60 lab=vss}
T {coupling cmim 36.5 um square, 2.0 pF} -200 160 0 0 0.3 0.3 {}
T {bias rppd 1 x 11.34 um, 3 kOhm} -200 190 0 0 0.3 0.3 {}
T {35 fF estimated base line wiring until layout} -200 220 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=CC0 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l33 lab=second0}
C {lab_pin.sym} 0 330 0 0 {name=l34 lab=i_p}
C {sg13g2_pr/rppd.sym} 100 300 0 0 {name=RB0 w=1e-6 l=11.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 270 0 0 {name=l35 lab=vb_i}
C {lab_pin.sym} 100 330 0 0 {name=l36 lab=i_p}
C {sg13g2_pr/cap_cpara.sym} 50 450 0 0 {name=CW0 model=cparasitic C=35f spiceprefix=X}
C {lab_pin.sym} 50 420 0 0 {name=l37 lab=i_p}
C {lab_pin.sym} 50 480 0 0 {name=l38 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 300 0 0 {name=CC1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 270 0 0 {name=l39 lab=second2}
C {lab_pin.sym} 200 330 0 0 {name=l40 lab=i_n}
C {sg13g2_pr/rppd.sym} 300 300 0 0 {name=RB1 w=1e-6 l=11.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 270 0 0 {name=l41 lab=vb_i}
C {lab_pin.sym} 300 330 0 0 {name=l42 lab=i_n}
C {sg13g2_pr/cap_cpara.sym} 250 450 0 0 {name=CW1 model=cparasitic C=35f spiceprefix=X}
C {lab_pin.sym} 250 420 0 0 {name=l43 lab=i_n}
C {lab_pin.sym} 250 480 0 0 {name=l44 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 300 0 0 {name=CC2 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 270 0 0 {name=l45 lab=second1}
C {lab_pin.sym} 400 330 0 0 {name=l46 lab=q_p}
C {sg13g2_pr/rppd.sym} 500 300 0 0 {name=RB2 w=1e-6 l=11.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 270 0 0 {name=l47 lab=vb_q}
C {lab_pin.sym} 500 330 0 0 {name=l48 lab=q_p}
C {sg13g2_pr/cap_cpara.sym} 450 450 0 0 {name=CW2 model=cparasitic C=35f spiceprefix=X}
C {lab_pin.sym} 450 420 0 0 {name=l49 lab=q_p}
C {lab_pin.sym} 450 480 0 0 {name=l50 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 300 0 0 {name=CC3 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=l51 lab=second3}
C {lab_pin.sym} 600 330 0 0 {name=l52 lab=q_n}
C {sg13g2_pr/rppd.sym} 700 300 0 0 {name=RB3 w=1e-6 l=11.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 270 0 0 {name=l53 lab=vb_q}
C {lab_pin.sym} 700 330 0 0 {name=l54 lab=q_n}
C {sg13g2_pr/cap_cpara.sym} 650 450 0 0 {name=CW3 model=cparasitic C=35f spiceprefix=X}
C {lab_pin.sym} 650 420 0 0 {name=l55 lab=q_n}
C {lab_pin.sym} 650 480 0 0 {name=l56 lab=vss}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=lo_p}
C {ipin.sym} -400 -170 0 0 {name=p2 lab=lo_n}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=vb_i}
C {ipin.sym} -400 -110 0 0 {name=p4 lab=vb_q}
C {opin.sym} -400 -80 0 0 {name=p5 lab=i_p}
C {opin.sym} -400 -50 0 0 {name=p6 lab=i_n}
C {opin.sym} -400 -20 0 0 {name=p7 lab=q_p}
C {opin.sym} -400 10 0 0 {name=p8 lab=q_n}
C {iopin.sym} -400 40 0 1 {name=p9 lab=vss}
