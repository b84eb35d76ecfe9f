v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RIN model=rppd spiceprefix=X b=0 m=1 w=1e-6 l=3.6e-6 body=vss}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=iref}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=vb_n}
T {1 kOhm, keeps the pin apart from the base line} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 260 0 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 280 -30 0 1 {name=l3 lab=vb_n}
C {lab_pin.sym} 240 0 0 0 {name=l4 lab=vb_n}
C {lab_pin.sym} 280 30 0 1 {name=l5 lab=er}
C {lab_pin.sym} 280 0 0 1 {name=l6 lab=vss}
T {reference diode at 100 uA} 200 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=RER model=rppd spiceprefix=X b=0 m=1 w=1e-6 l=11.33e-6 body=vss}
C {lab_pin.sym} 520 -30 0 1 {name=l7 lab=er}
C {lab_pin.sym} 520 30 0 1 {name=l8 lab=vss}
T {3 kOhm, 0.3 V degeneration} 460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 780 0 0 0 {name=QM model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 800 -30 0 1 {name=l9 lab=cm}
C {lab_pin.sym} 760 0 0 0 {name=l10 lab=vb_n}
C {lab_pin.sym} 800 30 0 1 {name=l11 lab=em}
C {lab_pin.sym} 800 0 0 1 {name=l12 lab=vss}
T {100 uA into the PMOS diode} 720 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=REM model=rppd spiceprefix=X b=0 m=1 w=1e-6 l=11.33e-6 body=vss}
C {lab_pin.sym} 1040 -30 0 1 {name=l13 lab=em}
C {lab_pin.sym} 1040 30 0 1 {name=l14 lab=vss}
C {sg13g2_pr/rppd.sym} 1300 0 0 0 {name=RMD model=rppd spiceprefix=X b=0 m=1 w=1e-6 l=38.4e-6 body=vss}
C {lab_pin.sym} 1300 -30 0 1 {name=l15 lab=pd}
C {lab_pin.sym} 1300 30 0 1 {name=l16 lab=cm}
T {10 kOhm drop holds QM Vce near 1 V} 1240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 240 0 0 {name=MP1 model=sg13_hv_pmos spiceprefix=X m=1 w=40e-6 l=1e-6 ng=8}
C {lab_pin.sym} 20 270 0 1 {name=l17 lab=pd}
C {lab_pin.sym} -20 240 0 0 {name=l18 lab=pd}
C {lab_pin.sym} 20 210 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 240 0 1 {name=l20 lab=vdd}
T {PMOS diode, low overdrive} -60 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 240 0 0 {name=MP2 model=sg13_hv_pmos spiceprefix=X m=1 w=50e-6 l=1e-6 ng=10}
C {lab_pin.sym} 280 270 0 1 {name=l21 lab=vb_q}
C {lab_pin.sym} 240 240 0 0 {name=l22 lab=pd}
C {lab_pin.sym} 280 210 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 280 240 0 1 {name=l24 lab=vdd}
T {125 uA into the taps, 1.25x MP1} 200 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 240 0 0 {name=RB model=rppd spiceprefix=X b=0 m=1 w=1e-6 l=15.83e-6 body=vss}
C {lab_pin.sym} 520 210 0 1 {name=l25 lab=vb_q}
C {lab_pin.sym} 520 270 0 1 {name=l26 lab=vb_i}
T {dVb 0.52 V, 4.16 kOhm} 460 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 240 0 0 {name=RA model=rppd spiceprefix=X b=0 m=1 w=1e-6 l=13.97e-6 body=vss}
C {lab_pin.sym} 780 210 0 1 {name=l27 lab=vb_i}
C {lab_pin.sym} 780 270 0 1 {name=l28 lab=vb_cb}
T {dVa 0.46 V, 3.68 kOhm, lifts Q11 and Q12 at fast_hot} 720 290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1040 240 0 0 {name=QA model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 1060 210 0 1 {name=l29 lab=vb_cb}
C {lab_pin.sym} 1020 240 0 0 {name=l30 lab=vb_cb}
C {lab_pin.sym} 1060 270 0 1 {name=l31 lab=ea}
C {lab_pin.sym} 1060 240 0 1 {name=l32 lab=vss}
T {replica of Q11, one unit at 125 uA} 980 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 240 0 0 {name=REA model=rppd spiceprefix=X b=0 m=1 w=2e-6 l=1.45e-6 body=vss}
C {lab_pin.sym} 1300 210 0 1 {name=l33 lab=ea}
C {lab_pin.sym} 1300 270 0 1 {name=l34 lab=ra}
T {as RE11} 1240 290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 480 0 0 {name=QB model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 20 450 0 1 {name=l35 lab=ra}
C {lab_pin.sym} -20 480 0 0 {name=l36 lab=ra}
C {lab_pin.sym} 20 510 0 1 {name=l37 lab=eb}
C {lab_pin.sym} 20 480 0 1 {name=l38 lab=vss}
T {replica of Q1} -60 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 480 0 0 {name=REB model=rppd spiceprefix=X b=0 m=1 w=2e-6 l=1.45e-6 body=vss}
C {lab_pin.sym} 260 450 0 1 {name=l39 lab=eb}
C {lab_pin.sym} 260 510 0 1 {name=l40 lab=vss}
T {as RE1} 200 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 480 0 0 {name=CI model=cap_cmim spiceprefix=X m=1 w=25.8e-6 l=25.8e-6}
C {lab_pin.sym} 520 450 0 1 {name=l41 lab=vb_i}
C {lab_pin.sym} 520 510 0 1 {name=l42 lab=vss}
T {1 pF, keeps I and Q apart at the taps} 460 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 480 0 0 {name=CQ model=cap_cmim spiceprefix=X m=1 w=25.8e-6 l=25.8e-6}
C {lab_pin.sym} 780 450 0 1 {name=l43 lab=vb_q}
C {lab_pin.sym} 780 510 0 1 {name=l44 lab=vss}
C {sg13g2_pr/rppd.sym} 1040 480 0 0 {name=RCM model=rppd spiceprefix=X b=0 m=1 w=1e-6 l=32.6e-6 body=vss}
C {lab_pin.sym} 1040 450 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1040 510 0 1 {name=l46 lab=vcm_ref}
T {8.5 kOhm, vcm_ref at vdd - 0.85 V} 980 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 480 0 0 {name=RCD model=rppd spiceprefix=X b=0 m=1 w=1e-6 l=48.1e-6 body=vss}
C {lab_pin.sym} 1300 450 0 1 {name=l47 lab=vcm_ref}
C {lab_pin.sym} 1300 510 0 1 {name=l48 lab=cc}
T {12.5 kOhm drop holds QC Vce near 0.9 V} 1240 530 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 720 0 0 {name=QC model=npn13G2 spiceprefix=X Nx=1 }
C {lab_pin.sym} 20 690 0 1 {name=l49 lab=cc}
C {lab_pin.sym} -20 720 0 0 {name=l50 lab=vb_n}
C {lab_pin.sym} 20 750 0 1 {name=l51 lab=ec}
C {lab_pin.sym} 20 720 0 1 {name=l52 lab=vss}
T {100 uA vcm_ref sink} -60 770 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 720 0 0 {name=REC model=rppd spiceprefix=X b=0 m=1 w=1e-6 l=11.33e-6 body=vss}
C {lab_pin.sym} 260 690 0 1 {name=l53 lab=ec}
C {lab_pin.sym} 260 750 0 1 {name=l54 lab=vss}
C {iopin.sym} -300 1020 0 1 {name=p1 lab=iref}
C {iopin.sym} -300 1050 0 1 {name=p2 lab=vb_cb}
C {iopin.sym} -300 1080 0 1 {name=p3 lab=vb_i}
C {iopin.sym} -300 1110 0 1 {name=p4 lab=vb_q}
C {iopin.sym} -300 1140 0 1 {name=p5 lab=vb_n}
C {iopin.sym} -300 1170 0 1 {name=p6 lab=vcm_ref}
C {iopin.sym} -300 1200 0 1 {name=p7 lab=vdd}
C {iopin.sym} -300 1230 0 1 {name=p8 lab=vss}
T {bias: iref mirror, replica for vb_cb, taps for vb_i and vb_q, vcm_ref} -300 -200 0 0 0.3 0.3 {}
