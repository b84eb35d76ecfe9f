v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {two RC sections, each branch R to its own phase and C to the next phase} -200 -450 0 0 0.3 0.3 {}
T {q_p leads i_p by 90 degrees, as in polyphase} -200 -420 0 0 0.3 0.3 {}
T {180 and 216 Ohm, sized with the octet for the largest LO at the eight bases} -200 -390 0 0 0.3 0.3 {}
T {the higher filter impedance takes about 440 mV from the balun, where 100 Ohm sections took 330 mV} -200 -360 0 0 0.3 0.3 {}
T {rppd 6 um wide, 3.89 um for 180 Ohm and 4.72 um for 216 Ohm} -200 -330 0 0 0.3 0.3 {}
T {first section: cmim 16.32 um square, 402 fF, pole at 2.2 GHz} -200 -300 0 0 0.3 0.3 {}
T {second section: cmim 12.54 um square, 238 fF, pole at 3.1 GHz} -200 -270 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=R10 w=6e-6 l=3.89e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 0 {name=l1 lab=lo_p}
C {lab_pin.sym} 0 -170 0 0 {name=l2 lab=first0}
C {sg13g2_pr/cap_cmim.sym} 100 -200 0 0 {name=C10 model=cap_cmim w=16.32e-6 l=16.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -230 0 0 {name=l3 lab=lo_p}
C {lab_pin.sym} 100 -170 0 0 {name=l4 lab=first1}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R20 w=6e-6 l=4.72e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l5 lab=first0}
C {lab_pin.sym} 0 30 0 0 {name=l6 lab=i_p}
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=C20 model=cap_cmim w=12.54e-6 l=12.54e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -30 0 0 {name=l7 lab=first0}
C {lab_pin.sym} 100 30 0 0 {name=l8 lab=q_p}
C {sg13g2_pr/rppd.sym} 200 -200 0 0 {name=R11 w=6e-6 l=3.89e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -230 0 0 {name=l9 lab=lo_p}
C {lab_pin.sym} 200 -170 0 0 {name=l10 lab=first1}
C {sg13g2_pr/cap_cmim.sym} 300 -200 0 0 {name=C11 model=cap_cmim w=16.32e-6 l=16.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -230 0 0 {name=l11 lab=lo_p}
C {lab_pin.sym} 300 -170 0 0 {name=l12 lab=first2}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R21 w=6e-6 l=4.72e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l13 lab=first1}
C {lab_pin.sym} 200 30 0 0 {name=l14 lab=q_p}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C21 model=cap_cmim w=12.54e-6 l=12.54e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l15 lab=first1}
C {lab_pin.sym} 300 30 0 0 {name=l16 lab=i_n}
C {sg13g2_pr/rppd.sym} 400 -200 0 0 {name=R12 w=6e-6 l=3.89e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -230 0 0 {name=l17 lab=lo_n}
C {lab_pin.sym} 400 -170 0 0 {name=l18 lab=first2}
C {sg13g2_pr/cap_cmim.sym} 500 -200 0 0 {name=C12 model=cap_cmim w=16.32e-6 l=16.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -230 0 0 {name=l19 lab=lo_n}
C {lab_pin.sym} 500 -170 0 0 {name=l20 lab=first3}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R22 w=6e-6 l=4.72e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l21 lab=first2}
C {lab_pin.sym} 400 30 0 0 {name=l22 lab=i_n}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=C22 model=cap_cmim w=12.54e-6 l=12.54e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l23 lab=first2}
C {lab_pin.sym} 500 30 0 0 {name=l24 lab=q_n}
C {sg13g2_pr/rppd.sym} 600 -200 0 0 {name=R13 w=6e-6 l=3.89e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -230 0 0 {name=l25 lab=lo_n}
C {lab_pin.sym} 600 -170 0 0 {name=l26 lab=first3}
C {sg13g2_pr/cap_cmim.sym} 700 -200 0 0 {name=C13 model=cap_cmim w=16.32e-6 l=16.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -230 0 0 {name=l27 lab=lo_n}
C {lab_pin.sym} 700 -170 0 0 {name=l28 lab=first0}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R23 w=6e-6 l=4.72e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l29 lab=first3}
C {lab_pin.sym} 600 30 0 0 {name=l30 lab=q_n}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=C23 model=cap_cmim w=12.54e-6 l=12.54e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l31 lab=first3}
C {lab_pin.sym} 700 30 0 0 {name=l32 lab=i_p}
T {LO shunts: cmim 23 um square, 0.8 pF from each LO pin to vss, as in polyphase} 800 -450 0 0 0.3 0.3 {}
T {they take the quads' 2LO common mode to vss before an unequal balun can turn it differential} 800 -420 0 0 0.3 0.3 {}
T {the pair's quads run at half the current and its two channels' 2LO lie 90 degrees apart,} 800 -390 0 0 0.3 0.3 {}
T {so the 2LO difference at the LO pins stays near the single mixer's and 0.8 pF need not grow} 800 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 800 -200 0 0 {name=CS0 model=cap_cmim w=23.00e-6 l=23.00e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -230 0 0 {name=l33 lab=lo_p}
C {lab_pin.sym} 800 -170 0 0 {name=l34 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 -200 0 0 {name=CS1 model=cap_cmim w=23.00e-6 l=23.00e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -230 0 0 {name=l35 lab=lo_n}
C {lab_pin.sym} 900 -170 0 0 {name=l36 lab=vss}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=lo_p}
C {ipin.sym} -400 -170 0 0 {name=p2 lab=lo_n}
C {opin.sym} -400 -140 0 0 {name=p3 lab=i_p}
C {opin.sym} -400 -110 0 0 {name=p4 lab=i_n}
C {opin.sym} -400 -80 0 0 {name=p5 lab=q_p}
C {opin.sym} -400 -50 0 0 {name=p6 lab=q_n}
C {iopin.sym} -400 -20 0 1 {name=p7 lab=vss}
