v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {each output takes R from one quadrature phase and C from the phase 90 degrees behind it} -200 -450 0 0 0.3 0.3 {}
T {q_p leads i_p, so the phase behind i_p is q_n} -200 -420 0 0 0.3 0.3 {}
T {mixer I lines are delayed 22.5 degrees and mixer Q lines 67.5 degrees from their R phase} -200 -390 0 0 0.3 0.3 {}
T {the base line's own 90 fF and 3 kOhm count in the rotation, and both sets see the same total admittance,} -200 -360 0 0 0.3 0.3 {}
T {so mixer I gets only a small C and both sets leave at the same amplitude} -200 -330 0 0 0.3 0.3 {}
T {Extra base line capacitance delays mixer I more than mixer Q, about 1 degree per 10 fF,} -200 -300 0 0 0.3 0.3 {}
T {so CI and CQ are retuned once the quads' wiring is extracted.} -200 -270 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=RI0 w=4e-6 l=3.89e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 0 {name=l1 lab=i_p}
C {lab_pin.sym} 0 -170 0 0 {name=l2 lab=phase_ib_p}
C {sg13g2_pr/cap_cmim.sym} 100 -200 0 0 {name=CI0 model=cap_cmim w=3.60e-6 l=3.60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -230 0 0 {name=l3 lab=q_n}
C {lab_pin.sym} 100 -170 0 0 {name=l4 lab=phase_ib_p}
C {sg13g2_pr/cap_cmim.sym} 0 100 0 0 {name=CC0 model=cap_cmim w=36.50e-6 l=36.50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 70 0 0 {name=l5 lab=phase_ib_p}
C {lab_pin.sym} 0 130 0 0 {name=l6 lab=lo_ib_p}
C {sg13g2_pr/rppd.sym} 100 100 0 0 {name=RB0 w=1e-6 l=11.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 70 0 0 {name=l7 lab=vb_i}
C {lab_pin.sym} 100 130 0 0 {name=l8 lab=lo_ib_p}
C {sg13g2_pr/cap_cpara.sym} 50 250 0 0 {name=CW0 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 50 220 0 0 {name=l9 lab=lo_ib_p}
C {lab_pin.sym} 50 280 0 0 {name=l10 lab=vss}
C {sg13g2_pr/rppd.sym} 200 -200 0 0 {name=RI1 w=4e-6 l=3.89e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -230 0 0 {name=l11 lab=i_n}
C {lab_pin.sym} 200 -170 0 0 {name=l12 lab=phase_ib_n}
C {sg13g2_pr/cap_cmim.sym} 300 -200 0 0 {name=CI1 model=cap_cmim w=3.60e-6 l=3.60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -230 0 0 {name=l13 lab=q_p}
C {lab_pin.sym} 300 -170 0 0 {name=l14 lab=phase_ib_n}
C {sg13g2_pr/cap_cmim.sym} 200 100 0 0 {name=CC1 model=cap_cmim w=36.50e-6 l=36.50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 70 0 0 {name=l15 lab=phase_ib_n}
C {lab_pin.sym} 200 130 0 0 {name=l16 lab=lo_ib_n}
C {sg13g2_pr/rppd.sym} 300 100 0 0 {name=RB1 w=1e-6 l=11.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 70 0 0 {name=l17 lab=vb_i}
C {lab_pin.sym} 300 130 0 0 {name=l18 lab=lo_ib_n}
C {sg13g2_pr/cap_cpara.sym} 250 250 0 0 {name=CW1 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 250 220 0 0 {name=l19 lab=lo_ib_n}
C {lab_pin.sym} 250 280 0 0 {name=l20 lab=vss}
C {sg13g2_pr/rppd.sym} 400 -200 0 0 {name=RI2 w=4e-6 l=3.89e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -230 0 0 {name=l21 lab=q_n}
C {lab_pin.sym} 400 -170 0 0 {name=l22 lab=phase_it_p}
C {sg13g2_pr/cap_cmim.sym} 500 -200 0 0 {name=CI2 model=cap_cmim w=3.60e-6 l=3.60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -230 0 0 {name=l23 lab=i_n}
C {lab_pin.sym} 500 -170 0 0 {name=l24 lab=phase_it_p}
C {sg13g2_pr/cap_cmim.sym} 400 100 0 0 {name=CC2 model=cap_cmim w=36.50e-6 l=36.50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 70 0 0 {name=l25 lab=phase_it_p}
C {lab_pin.sym} 400 130 0 0 {name=l26 lab=lo_it_p}
C {sg13g2_pr/rppd.sym} 500 100 0 0 {name=RB2 w=1e-6 l=11.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 70 0 0 {name=l27 lab=vb_q}
C {lab_pin.sym} 500 130 0 0 {name=l28 lab=lo_it_p}
C {sg13g2_pr/cap_cpara.sym} 450 250 0 0 {name=CW2 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 450 220 0 0 {name=l29 lab=lo_it_p}
C {lab_pin.sym} 450 280 0 0 {name=l30 lab=vss}
C {sg13g2_pr/rppd.sym} 600 -200 0 0 {name=RI3 w=4e-6 l=3.89e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -230 0 0 {name=l31 lab=q_p}
C {lab_pin.sym} 600 -170 0 0 {name=l32 lab=phase_it_n}
C {sg13g2_pr/cap_cmim.sym} 700 -200 0 0 {name=CI3 model=cap_cmim w=3.60e-6 l=3.60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -230 0 0 {name=l33 lab=i_p}
C {lab_pin.sym} 700 -170 0 0 {name=l34 lab=phase_it_n}
C {sg13g2_pr/cap_cmim.sym} 600 100 0 0 {name=CC3 model=cap_cmim w=36.50e-6 l=36.50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 70 0 0 {name=l35 lab=phase_it_n}
C {lab_pin.sym} 600 130 0 0 {name=l36 lab=lo_it_n}
C {sg13g2_pr/rppd.sym} 700 100 0 0 {name=RB3 w=1e-6 l=11.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 70 0 0 {name=l37 lab=vb_q}
C {lab_pin.sym} 700 130 0 0 {name=l38 lab=lo_it_n}
C {sg13g2_pr/cap_cpara.sym} 650 250 0 0 {name=CW3 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 650 220 0 0 {name=l39 lab=lo_it_n}
C {lab_pin.sym} 650 280 0 0 {name=l40 lab=vss}
C {sg13g2_pr/rppd.sym} 800 -200 0 0 {name=RQ0 w=4e-6 l=10.98e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -230 0 0 {name=l41 lab=i_p}
C {lab_pin.sym} 800 -170 0 0 {name=l42 lab=phase_qb_p}
C {sg13g2_pr/cap_cmim.sym} 900 -200 0 0 {name=CQ0 model=cap_cmim w=10.87e-6 l=10.87e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -230 0 0 {name=l43 lab=q_n}
C {lab_pin.sym} 900 -170 0 0 {name=l44 lab=phase_qb_p}
C {sg13g2_pr/cap_cmim.sym} 800 100 0 0 {name=CC4 model=cap_cmim w=36.50e-6 l=36.50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 70 0 0 {name=l45 lab=phase_qb_p}
C {lab_pin.sym} 800 130 0 0 {name=l46 lab=lo_qb_p}
C {sg13g2_pr/rppd.sym} 900 100 0 0 {name=RB4 w=1e-6 l=11.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 70 0 0 {name=l47 lab=vb_i}
C {lab_pin.sym} 900 130 0 0 {name=l48 lab=lo_qb_p}
C {sg13g2_pr/cap_cpara.sym} 850 250 0 0 {name=CW4 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 850 220 0 0 {name=l49 lab=lo_qb_p}
C {lab_pin.sym} 850 280 0 0 {name=l50 lab=vss}
C {sg13g2_pr/rppd.sym} 1000 -200 0 0 {name=RQ1 w=4e-6 l=10.98e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -230 0 0 {name=l51 lab=i_n}
C {lab_pin.sym} 1000 -170 0 0 {name=l52 lab=phase_qb_n}
C {sg13g2_pr/cap_cmim.sym} 1100 -200 0 0 {name=CQ1 model=cap_cmim w=10.87e-6 l=10.87e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -230 0 0 {name=l53 lab=q_p}
C {lab_pin.sym} 1100 -170 0 0 {name=l54 lab=phase_qb_n}
C {sg13g2_pr/cap_cmim.sym} 1000 100 0 0 {name=CC5 model=cap_cmim w=36.50e-6 l=36.50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 70 0 0 {name=l55 lab=phase_qb_n}
C {lab_pin.sym} 1000 130 0 0 {name=l56 lab=lo_qb_n}
C {sg13g2_pr/rppd.sym} 1100 100 0 0 {name=RB5 w=1e-6 l=11.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 70 0 0 {name=l57 lab=vb_i}
C {lab_pin.sym} 1100 130 0 0 {name=l58 lab=lo_qb_n}
C {sg13g2_pr/cap_cpara.sym} 1050 250 0 0 {name=CW5 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1050 220 0 0 {name=l59 lab=lo_qb_n}
C {lab_pin.sym} 1050 280 0 0 {name=l60 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 -200 0 0 {name=RQ2 w=4e-6 l=10.98e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -230 0 0 {name=l61 lab=q_n}
C {lab_pin.sym} 1200 -170 0 0 {name=l62 lab=phase_qt_p}
C {sg13g2_pr/cap_cmim.sym} 1300 -200 0 0 {name=CQ2 model=cap_cmim w=10.87e-6 l=10.87e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -230 0 0 {name=l63 lab=i_n}
C {lab_pin.sym} 1300 -170 0 0 {name=l64 lab=phase_qt_p}
C {sg13g2_pr/cap_cmim.sym} 1200 100 0 0 {name=CC6 model=cap_cmim w=36.50e-6 l=36.50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 70 0 0 {name=l65 lab=phase_qt_p}
C {lab_pin.sym} 1200 130 0 0 {name=l66 lab=lo_qt_p}
C {sg13g2_pr/rppd.sym} 1300 100 0 0 {name=RB6 w=1e-6 l=11.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 70 0 0 {name=l67 lab=vb_q}
C {lab_pin.sym} 1300 130 0 0 {name=l68 lab=lo_qt_p}
C {sg13g2_pr/cap_cpara.sym} 1250 250 0 0 {name=CW6 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1250 220 0 0 {name=l69 lab=lo_qt_p}
C {lab_pin.sym} 1250 280 0 0 {name=l70 lab=vss}
C {sg13g2_pr/rppd.sym} 1400 -200 0 0 {name=RQ3 w=4e-6 l=10.98e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -230 0 0 {name=l71 lab=q_p}
C {lab_pin.sym} 1400 -170 0 0 {name=l72 lab=phase_qt_n}
C {sg13g2_pr/cap_cmim.sym} 1500 -200 0 0 {name=CQ3 model=cap_cmim w=10.87e-6 l=10.87e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -230 0 0 {name=l73 lab=i_p}
C {lab_pin.sym} 1500 -170 0 0 {name=l74 lab=phase_qt_n}
C {sg13g2_pr/cap_cmim.sym} 1400 100 0 0 {name=CC7 model=cap_cmim w=36.50e-6 l=36.50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 70 0 0 {name=l75 lab=phase_qt_n}
C {lab_pin.sym} 1400 130 0 0 {name=l76 lab=lo_qt_n}
C {sg13g2_pr/rppd.sym} 1500 100 0 0 {name=RB7 w=1e-6 l=11.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 70 0 0 {name=l77 lab=vb_q}
C {lab_pin.sym} 1500 130 0 0 {name=l78 lab=lo_qt_n}
C {sg13g2_pr/cap_cpara.sym} 1450 250 0 0 {name=CW7 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1450 220 0 0 {name=l79 lab=lo_qt_n}
C {lab_pin.sym} 1450 280 0 0 {name=l80 lab=vss}
T {RI: rppd 4 x 3.89 um, 270 Ohm} -200 -140 0 0 0.2 0.2 {}
T {CI: cmim 3.60 um square, 20 fF} -200 -120 0 0 0.2 0.2 {}
T {RQ: rppd 4 x 10.98 um, 730 Ohm} 600 -140 0 0 0.2 0.2 {}
T {CQ: cmim 10.87 um square, 179 fF} 600 -120 0 0 0.2 0.2 {}
T {coupling cmim 36.5 um square, 2.0 pF, and bias rppd 1 x 11.34 um, 3 kOhm, as in polyphase} -200 160 0 0 0.2 0.2 {}
T {bottom quads bias from vb_i, top quads from vb_q} -200 180 0 0 0.2 0.2 {}
T {50 fF estimated wiring on every base line until layout, as the lines reach four quads} -200 310 0 0 0.2 0.2 {}
T {and run farther than the single mixer's 35 fF lines} -200 330 0 0 0.2 0.2 {}
T {all eight stay equal because both sets' phases depend on the line load} -200 350 0 0 0.2 0.2 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=i_p}
C {ipin.sym} -400 -170 0 0 {name=p2 lab=i_n}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=q_p}
C {ipin.sym} -400 -110 0 0 {name=p4 lab=q_n}
C {ipin.sym} -400 -80 0 0 {name=p5 lab=vb_i}
C {ipin.sym} -400 -50 0 0 {name=p6 lab=vb_q}
C {opin.sym} -400 -20 0 0 {name=p7 lab=lo_ib_p}
C {opin.sym} -400 10 0 0 {name=p8 lab=lo_ib_n}
C {opin.sym} -400 40 0 0 {name=p9 lab=lo_it_p}
C {opin.sym} -400 70 0 0 {name=p10 lab=lo_it_n}
C {opin.sym} -400 100 0 0 {name=p11 lab=lo_qb_p}
C {opin.sym} -400 130 0 0 {name=p12 lab=lo_qb_n}
C {opin.sym} -400 160 0 0 {name=p13 lab=lo_qt_p}
C {opin.sym} -400 190 0 0 {name=p14 lab=lo_qt_n}
C {iopin.sym} -400 220 0 1 {name=p15 lab=vss}
