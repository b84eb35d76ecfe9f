v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input level shift} -100 -150 0 0 0.3 0.3 {}
T {RSH 5.1k over RSL 45k drops about 0.27 V and draws 53 uA from each core output, which the load's drop counts on.} -100 -125 0 0 0.3 0.3 {}
T {Resistors alone set the shift, so no Vbe enters the offset. RSH is 4 um wide and RSL four 2 um segments,} -100 -100 0 0 0.3 0.3 {}
T {which holds the ratio to 0.1% (about 0.4 mV across the pair). The 0.9 dB it costs is taken back in the pair,} -100 -75 0 0 0.3 0.3 {}
T {which sits at 0.83 to 0.99 V of Vce.} -100 -50 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=RSH_p w=4e-6 l=77.85e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 70 0 0 {name=l1 lab=in_p}
C {lab_pin.sym} 0 130 0 0 {name=l2 lab=b_p}
C {sg13g2_pr/rppd.sym} 200 100 0 0 {name=RSL1_p w=2e-6 l=86.91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 70 0 0 {name=l3 lab=b_p}
C {lab_pin.sym} 200 130 0 0 {name=l4 lab=r1_p}
C {sg13g2_pr/rppd.sym} 400 100 0 0 {name=RSL2_p w=2e-6 l=86.91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 70 0 0 {name=l5 lab=r1_p}
C {lab_pin.sym} 400 130 0 0 {name=l6 lab=r2_p}
C {sg13g2_pr/rppd.sym} 600 100 0 0 {name=RSL3_p w=2e-6 l=86.91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 70 0 0 {name=l7 lab=r2_p}
C {lab_pin.sym} 600 130 0 0 {name=l8 lab=r3_p}
C {sg13g2_pr/rppd.sym} 800 100 0 0 {name=RSL4_p w=2e-6 l=86.91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 70 0 0 {name=l9 lab=r3_p}
C {lab_pin.sym} 800 130 0 0 {name=l10 lab=vss}
C {sg13g2_pr/rppd.sym} 1000 100 0 0 {name=RSH_n w=4e-6 l=77.85e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 70 0 0 {name=l11 lab=in_n}
C {lab_pin.sym} 1000 130 0 0 {name=l12 lab=b_n}
C {sg13g2_pr/rppd.sym} 1200 100 0 0 {name=RSL1_n w=2e-6 l=86.91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 70 0 0 {name=l13 lab=b_n}
C {lab_pin.sym} 1200 130 0 0 {name=l14 lab=r1_n}
C {sg13g2_pr/rppd.sym} 1400 100 0 0 {name=RSL2_n w=2e-6 l=86.91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 70 0 0 {name=l15 lab=r1_n}
C {lab_pin.sym} 1400 130 0 0 {name=l16 lab=r2_n}
C {sg13g2_pr/rppd.sym} 1600 100 0 0 {name=RSL3_n w=2e-6 l=86.91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 70 0 0 {name=l17 lab=r2_n}
C {lab_pin.sym} 1600 130 0 0 {name=l18 lab=r3_n}
C {sg13g2_pr/rppd.sym} 1800 100 0 0 {name=RSL4_n w=2e-6 l=86.91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 70 0 0 {name=l19 lab=r3_n}
C {lab_pin.sym} 1800 130 0 0 {name=l20 lab=vss}
T {IF pair, sixteen units per side at 62.5 uA each} -100 300 0 0 0.3 0.3 {}
T {A unit's Vbe spreads 2.8 mV at 62.5 uA against 4.3 mV at 0.5 mA, and sixteen draws a side leave 1 mV across the pair.} -100 325 0 0 0.3 0.3 {}
T {RE 5.27k per unit drops 0.33 V and sets 6 dB into 2k || 1p at 20 MHz. The emitters meet at one tail node,} -100 350 0 0 0.3 0.3 {}
T {so the tail units' spread stays common mode.} -100 375 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 525 0 0 {name=Q1_p model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 495 0 1 {name=l21 lab=out_p}
C {lab_pin.sym} -20 525 0 0 {name=l22 lab=b_p}
C {lab_pin.sym} 20 555 0 1 {name=l23 lab=e1_p}
C {lab_pin.sym} 20 525 0 1 {name=l24 lab=vss}
C {sg13g2_pr/rppd.sym} 200 525 0 0 {name=RE1_p w=2e-6 l=40.37e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 495 0 0 {name=l25 lab=e1_p}
C {lab_pin.sym} 200 555 0 0 {name=l26 lab=t}
C {sg13g2_pr/npn13G2.sym} 400 525 0 0 {name=Q2_p model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 495 0 1 {name=l27 lab=out_p}
C {lab_pin.sym} 380 525 0 0 {name=l28 lab=b_p}
C {lab_pin.sym} 420 555 0 1 {name=l29 lab=e2_p}
C {lab_pin.sym} 420 525 0 1 {name=l30 lab=vss}
C {sg13g2_pr/rppd.sym} 600 525 0 0 {name=RE2_p w=2e-6 l=40.37e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 495 0 0 {name=l31 lab=e2_p}
C {lab_pin.sym} 600 555 0 0 {name=l32 lab=t}
C {sg13g2_pr/npn13G2.sym} 800 525 0 0 {name=Q3_p model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 495 0 1 {name=l33 lab=out_p}
C {lab_pin.sym} 780 525 0 0 {name=l34 lab=b_p}
C {lab_pin.sym} 820 555 0 1 {name=l35 lab=e3_p}
C {lab_pin.sym} 820 525 0 1 {name=l36 lab=vss}
C {sg13g2_pr/rppd.sym} 1000 525 0 0 {name=RE3_p w=2e-6 l=40.37e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 495 0 0 {name=l37 lab=e3_p}
C {lab_pin.sym} 1000 555 0 0 {name=l38 lab=t}
C {sg13g2_pr/npn13G2.sym} 1200 525 0 0 {name=Q4_p model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 495 0 1 {name=l39 lab=out_p}
C {lab_pin.sym} 1180 525 0 0 {name=l40 lab=b_p}
C {lab_pin.sym} 1220 555 0 1 {name=l41 lab=e4_p}
C {lab_pin.sym} 1220 525 0 1 {name=l42 lab=vss}
C {sg13g2_pr/rppd.sym} 1400 525 0 0 {name=RE4_p w=2e-6 l=40.37e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 495 0 0 {name=l43 lab=e4_p}
C {lab_pin.sym} 1400 555 0 0 {name=l44 lab=t}
C {sg13g2_pr/npn13G2.sym} 1600 525 0 0 {name=Q5_p model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 495 0 1 {name=l45 lab=out_p}
C {lab_pin.sym} 1580 525 0 0 {name=l46 lab=b_p}
C {lab_pin.sym} 1620 555 0 1 {name=l47 lab=e5_p}
C {lab_pin.sym} 1620 525 0 1 {name=l48 lab=vss}
C {sg13g2_pr/rppd.sym} 1800 525 0 0 {name=RE5_p w=2e-6 l=40.37e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 495 0 0 {name=l49 lab=e5_p}
C {lab_pin.sym} 1800 555 0 0 {name=l50 lab=t}
C {sg13g2_pr/npn13G2.sym} 2000 525 0 0 {name=Q6_p model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 495 0 1 {name=l51 lab=out_p}
C {lab_pin.sym} 1980 525 0 0 {name=l52 lab=b_p}
C {lab_pin.sym} 2020 555 0 1 {name=l53 lab=e6_p}
C {lab_pin.sym} 2020 525 0 1 {name=l54 lab=vss}
C {sg13g2_pr/rppd.sym} 2200 525 0 0 {name=RE6_p w=2e-6 l=40.37e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 495 0 0 {name=l55 lab=e6_p}
C {lab_pin.sym} 2200 555 0 0 {name=l56 lab=t}
C {sg13g2_pr/npn13G2.sym} 2400 525 0 0 {name=Q7_p model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 495 0 1 {name=l57 lab=out_p}
C {lab_pin.sym} 2380 525 0 0 {name=l58 lab=b_p}
C {lab_pin.sym} 2420 555 0 1 {name=l59 lab=e7_p}
C {lab_pin.sym} 2420 525 0 1 {name=l60 lab=vss}
C {sg13g2_pr/rppd.sym} 2600 525 0 0 {name=RE7_p w=2e-6 l=40.37e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 495 0 0 {name=l61 lab=e7_p}
C {lab_pin.sym} 2600 555 0 0 {name=l62 lab=t}
C {sg13g2_pr/npn13G2.sym} 2800 525 0 0 {name=Q8_p model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2820 495 0 1 {name=l63 lab=out_p}
C {lab_pin.sym} 2780 525 0 0 {name=l64 lab=b_p}
C {lab_pin.sym} 2820 555 0 1 {name=l65 lab=e8_p}
C {lab_pin.sym} 2820 525 0 1 {name=l66 lab=vss}
C {sg13g2_pr/rppd.sym} 3000 525 0 0 {name=RE8_p w=2e-6 l=40.37e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 495 0 0 {name=l67 lab=e8_p}
C {lab_pin.sym} 3000 555 0 0 {name=l68 lab=t}
C {sg13g2_pr/npn13G2.sym} 0 675 0 0 {name=Q9_p model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 645 0 1 {name=l69 lab=out_p}
C {lab_pin.sym} -20 675 0 0 {name=l70 lab=b_p}
C {lab_pin.sym} 20 705 0 1 {name=l71 lab=e9_p}
C {lab_pin.sym} 20 675 0 1 {name=l72 lab=vss}
C {sg13g2_pr/rppd.sym} 200 675 0 0 {name=RE9_p w=2e-6 l=40.37e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 645 0 0 {name=l73 lab=e9_p}
C {lab_pin.sym} 200 705 0 0 {name=l74 lab=t}
C {sg13g2_pr/npn13G2.sym} 400 675 0 0 {name=Q10_p model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 645 0 1 {name=l75 lab=out_p}
C {lab_pin.sym} 380 675 0 0 {name=l76 lab=b_p}
C {lab_pin.sym} 420 705 0 1 {name=l77 lab=e10_p}
C {lab_pin.sym} 420 675 0 1 {name=l78 lab=vss}
C {sg13g2_pr/rppd.sym} 600 675 0 0 {name=RE10_p w=2e-6 l=40.37e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 645 0 0 {name=l79 lab=e10_p}
C {lab_pin.sym} 600 705 0 0 {name=l80 lab=t}
C {sg13g2_pr/npn13G2.sym} 800 675 0 0 {name=Q11_p model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 645 0 1 {name=l81 lab=out_p}
C {lab_pin.sym} 780 675 0 0 {name=l82 lab=b_p}
C {lab_pin.sym} 820 705 0 1 {name=l83 lab=e11_p}
C {lab_pin.sym} 820 675 0 1 {name=l84 lab=vss}
C {sg13g2_pr/rppd.sym} 1000 675 0 0 {name=RE11_p w=2e-6 l=40.37e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 645 0 0 {name=l85 lab=e11_p}
C {lab_pin.sym} 1000 705 0 0 {name=l86 lab=t}
C {sg13g2_pr/npn13G2.sym} 1200 675 0 0 {name=Q12_p model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 645 0 1 {name=l87 lab=out_p}
C {lab_pin.sym} 1180 675 0 0 {name=l88 lab=b_p}
C {lab_pin.sym} 1220 705 0 1 {name=l89 lab=e12_p}
C {lab_pin.sym} 1220 675 0 1 {name=l90 lab=vss}
C {sg13g2_pr/rppd.sym} 1400 675 0 0 {name=RE12_p w=2e-6 l=40.37e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 645 0 0 {name=l91 lab=e12_p}
C {lab_pin.sym} 1400 705 0 0 {name=l92 lab=t}
C {sg13g2_pr/npn13G2.sym} 1600 675 0 0 {name=Q13_p model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 645 0 1 {name=l93 lab=out_p}
C {lab_pin.sym} 1580 675 0 0 {name=l94 lab=b_p}
C {lab_pin.sym} 1620 705 0 1 {name=l95 lab=e13_p}
C {lab_pin.sym} 1620 675 0 1 {name=l96 lab=vss}
C {sg13g2_pr/rppd.sym} 1800 675 0 0 {name=RE13_p w=2e-6 l=40.37e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 645 0 0 {name=l97 lab=e13_p}
C {lab_pin.sym} 1800 705 0 0 {name=l98 lab=t}
C {sg13g2_pr/npn13G2.sym} 2000 675 0 0 {name=Q14_p model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 645 0 1 {name=l99 lab=out_p}
C {lab_pin.sym} 1980 675 0 0 {name=l100 lab=b_p}
C {lab_pin.sym} 2020 705 0 1 {name=l101 lab=e14_p}
C {lab_pin.sym} 2020 675 0 1 {name=l102 lab=vss}
C {sg13g2_pr/rppd.sym} 2200 675 0 0 {name=RE14_p w=2e-6 l=40.37e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 645 0 0 {name=l103 lab=e14_p}
C {lab_pin.sym} 2200 705 0 0 {name=l104 lab=t}
C {sg13g2_pr/npn13G2.sym} 2400 675 0 0 {name=Q15_p model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 645 0 1 {name=l105 lab=out_p}
C {lab_pin.sym} 2380 675 0 0 {name=l106 lab=b_p}
C {lab_pin.sym} 2420 705 0 1 {name=l107 lab=e15_p}
C {lab_pin.sym} 2420 675 0 1 {name=l108 lab=vss}
C {sg13g2_pr/rppd.sym} 2600 675 0 0 {name=RE15_p w=2e-6 l=40.37e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 645 0 0 {name=l109 lab=e15_p}
C {lab_pin.sym} 2600 705 0 0 {name=l110 lab=t}
C {sg13g2_pr/npn13G2.sym} 2800 675 0 0 {name=Q16_p model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2820 645 0 1 {name=l111 lab=out_p}
C {lab_pin.sym} 2780 675 0 0 {name=l112 lab=b_p}
C {lab_pin.sym} 2820 705 0 1 {name=l113 lab=e16_p}
C {lab_pin.sym} 2820 675 0 1 {name=l114 lab=vss}
C {sg13g2_pr/rppd.sym} 3000 675 0 0 {name=RE16_p w=2e-6 l=40.37e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 645 0 0 {name=l115 lab=e16_p}
C {lab_pin.sym} 3000 705 0 0 {name=l116 lab=t}
C {sg13g2_pr/npn13G2.sym} 0 825 0 0 {name=Q1_n model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 795 0 1 {name=l117 lab=out_n}
C {lab_pin.sym} -20 825 0 0 {name=l118 lab=b_n}
C {lab_pin.sym} 20 855 0 1 {name=l119 lab=e1_n}
C {lab_pin.sym} 20 825 0 1 {name=l120 lab=vss}
C {sg13g2_pr/rppd.sym} 200 825 0 0 {name=RE1_n w=2e-6 l=40.37e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 795 0 0 {name=l121 lab=e1_n}
C {lab_pin.sym} 200 855 0 0 {name=l122 lab=t}
C {sg13g2_pr/npn13G2.sym} 400 825 0 0 {name=Q2_n model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 795 0 1 {name=l123 lab=out_n}
C {lab_pin.sym} 380 825 0 0 {name=l124 lab=b_n}
C {lab_pin.sym} 420 855 0 1 {name=l125 lab=e2_n}
C {lab_pin.sym} 420 825 0 1 {name=l126 lab=vss}
C {sg13g2_pr/rppd.sym} 600 825 0 0 {name=RE2_n w=2e-6 l=40.37e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 795 0 0 {name=l127 lab=e2_n}
C {lab_pin.sym} 600 855 0 0 {name=l128 lab=t}
C {sg13g2_pr/npn13G2.sym} 800 825 0 0 {name=Q3_n model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 795 0 1 {name=l129 lab=out_n}
C {lab_pin.sym} 780 825 0 0 {name=l130 lab=b_n}
C {lab_pin.sym} 820 855 0 1 {name=l131 lab=e3_n}
C {lab_pin.sym} 820 825 0 1 {name=l132 lab=vss}
C {sg13g2_pr/rppd.sym} 1000 825 0 0 {name=RE3_n w=2e-6 l=40.37e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 795 0 0 {name=l133 lab=e3_n}
C {lab_pin.sym} 1000 855 0 0 {name=l134 lab=t}
C {sg13g2_pr/npn13G2.sym} 1200 825 0 0 {name=Q4_n model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 795 0 1 {name=l135 lab=out_n}
C {lab_pin.sym} 1180 825 0 0 {name=l136 lab=b_n}
C {lab_pin.sym} 1220 855 0 1 {name=l137 lab=e4_n}
C {lab_pin.sym} 1220 825 0 1 {name=l138 lab=vss}
C {sg13g2_pr/rppd.sym} 1400 825 0 0 {name=RE4_n w=2e-6 l=40.37e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 795 0 0 {name=l139 lab=e4_n}
C {lab_pin.sym} 1400 855 0 0 {name=l140 lab=t}
C {sg13g2_pr/npn13G2.sym} 1600 825 0 0 {name=Q5_n model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 795 0 1 {name=l141 lab=out_n}
C {lab_pin.sym} 1580 825 0 0 {name=l142 lab=b_n}
C {lab_pin.sym} 1620 855 0 1 {name=l143 lab=e5_n}
C {lab_pin.sym} 1620 825 0 1 {name=l144 lab=vss}
C {sg13g2_pr/rppd.sym} 1800 825 0 0 {name=RE5_n w=2e-6 l=40.37e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 795 0 0 {name=l145 lab=e5_n}
C {lab_pin.sym} 1800 855 0 0 {name=l146 lab=t}
C {sg13g2_pr/npn13G2.sym} 2000 825 0 0 {name=Q6_n model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 795 0 1 {name=l147 lab=out_n}
C {lab_pin.sym} 1980 825 0 0 {name=l148 lab=b_n}
C {lab_pin.sym} 2020 855 0 1 {name=l149 lab=e6_n}
C {lab_pin.sym} 2020 825 0 1 {name=l150 lab=vss}
C {sg13g2_pr/rppd.sym} 2200 825 0 0 {name=RE6_n w=2e-6 l=40.37e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 795 0 0 {name=l151 lab=e6_n}
C {lab_pin.sym} 2200 855 0 0 {name=l152 lab=t}
C {sg13g2_pr/npn13G2.sym} 2400 825 0 0 {name=Q7_n model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 795 0 1 {name=l153 lab=out_n}
C {lab_pin.sym} 2380 825 0 0 {name=l154 lab=b_n}
C {lab_pin.sym} 2420 855 0 1 {name=l155 lab=e7_n}
C {lab_pin.sym} 2420 825 0 1 {name=l156 lab=vss}
C {sg13g2_pr/rppd.sym} 2600 825 0 0 {name=RE7_n w=2e-6 l=40.37e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 795 0 0 {name=l157 lab=e7_n}
C {lab_pin.sym} 2600 855 0 0 {name=l158 lab=t}
C {sg13g2_pr/npn13G2.sym} 2800 825 0 0 {name=Q8_n model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2820 795 0 1 {name=l159 lab=out_n}
C {lab_pin.sym} 2780 825 0 0 {name=l160 lab=b_n}
C {lab_pin.sym} 2820 855 0 1 {name=l161 lab=e8_n}
C {lab_pin.sym} 2820 825 0 1 {name=l162 lab=vss}
C {sg13g2_pr/rppd.sym} 3000 825 0 0 {name=RE8_n w=2e-6 l=40.37e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 795 0 0 {name=l163 lab=e8_n}
C {lab_pin.sym} 3000 855 0 0 {name=l164 lab=t}
C {sg13g2_pr/npn13G2.sym} 0 975 0 0 {name=Q9_n model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 945 0 1 {name=l165 lab=out_n}
C {lab_pin.sym} -20 975 0 0 {name=l166 lab=b_n}
C {lab_pin.sym} 20 1005 0 1 {name=l167 lab=e9_n}
C {lab_pin.sym} 20 975 0 1 {name=l168 lab=vss}
C {sg13g2_pr/rppd.sym} 200 975 0 0 {name=RE9_n w=2e-6 l=40.37e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 945 0 0 {name=l169 lab=e9_n}
C {lab_pin.sym} 200 1005 0 0 {name=l170 lab=t}
C {sg13g2_pr/npn13G2.sym} 400 975 0 0 {name=Q10_n model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 945 0 1 {name=l171 lab=out_n}
C {lab_pin.sym} 380 975 0 0 {name=l172 lab=b_n}
C {lab_pin.sym} 420 1005 0 1 {name=l173 lab=e10_n}
C {lab_pin.sym} 420 975 0 1 {name=l174 lab=vss}
C {sg13g2_pr/rppd.sym} 600 975 0 0 {name=RE10_n w=2e-6 l=40.37e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 945 0 0 {name=l175 lab=e10_n}
C {lab_pin.sym} 600 1005 0 0 {name=l176 lab=t}
C {sg13g2_pr/npn13G2.sym} 800 975 0 0 {name=Q11_n model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 945 0 1 {name=l177 lab=out_n}
C {lab_pin.sym} 780 975 0 0 {name=l178 lab=b_n}
C {lab_pin.sym} 820 1005 0 1 {name=l179 lab=e11_n}
C {lab_pin.sym} 820 975 0 1 {name=l180 lab=vss}
C {sg13g2_pr/rppd.sym} 1000 975 0 0 {name=RE11_n w=2e-6 l=40.37e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 945 0 0 {name=l181 lab=e11_n}
C {lab_pin.sym} 1000 1005 0 0 {name=l182 lab=t}
C {sg13g2_pr/npn13G2.sym} 1200 975 0 0 {name=Q12_n model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 945 0 1 {name=l183 lab=out_n}
C {lab_pin.sym} 1180 975 0 0 {name=l184 lab=b_n}
C {lab_pin.sym} 1220 1005 0 1 {name=l185 lab=e12_n}
C {lab_pin.sym} 1220 975 0 1 {name=l186 lab=vss}
C {sg13g2_pr/rppd.sym} 1400 975 0 0 {name=RE12_n w=2e-6 l=40.37e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 945 0 0 {name=l187 lab=e12_n}
C {lab_pin.sym} 1400 1005 0 0 {name=l188 lab=t}
C {sg13g2_pr/npn13G2.sym} 1600 975 0 0 {name=Q13_n model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 945 0 1 {name=l189 lab=out_n}
C {lab_pin.sym} 1580 975 0 0 {name=l190 lab=b_n}
C {lab_pin.sym} 1620 1005 0 1 {name=l191 lab=e13_n}
C {lab_pin.sym} 1620 975 0 1 {name=l192 lab=vss}
C {sg13g2_pr/rppd.sym} 1800 975 0 0 {name=RE13_n w=2e-6 l=40.37e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 945 0 0 {name=l193 lab=e13_n}
C {lab_pin.sym} 1800 1005 0 0 {name=l194 lab=t}
C {sg13g2_pr/npn13G2.sym} 2000 975 0 0 {name=Q14_n model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 945 0 1 {name=l195 lab=out_n}
C {lab_pin.sym} 1980 975 0 0 {name=l196 lab=b_n}
C {lab_pin.sym} 2020 1005 0 1 {name=l197 lab=e14_n}
C {lab_pin.sym} 2020 975 0 1 {name=l198 lab=vss}
C {sg13g2_pr/rppd.sym} 2200 975 0 0 {name=RE14_n w=2e-6 l=40.37e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 945 0 0 {name=l199 lab=e14_n}
C {lab_pin.sym} 2200 1005 0 0 {name=l200 lab=t}
C {sg13g2_pr/npn13G2.sym} 2400 975 0 0 {name=Q15_n model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 945 0 1 {name=l201 lab=out_n}
C {lab_pin.sym} 2380 975 0 0 {name=l202 lab=b_n}
C {lab_pin.sym} 2420 1005 0 1 {name=l203 lab=e15_n}
C {lab_pin.sym} 2420 975 0 1 {name=l204 lab=vss}
C {sg13g2_pr/rppd.sym} 2600 975 0 0 {name=RE15_n w=2e-6 l=40.37e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 945 0 0 {name=l205 lab=e15_n}
C {lab_pin.sym} 2600 1005 0 0 {name=l206 lab=t}
C {sg13g2_pr/npn13G2.sym} 2800 975 0 0 {name=Q16_n model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2820 945 0 1 {name=l207 lab=out_n}
C {lab_pin.sym} 2780 975 0 0 {name=l208 lab=b_n}
C {lab_pin.sym} 2820 1005 0 1 {name=l209 lab=e16_n}
C {lab_pin.sym} 2820 975 0 1 {name=l210 lab=vss}
C {sg13g2_pr/rppd.sym} 3000 975 0 0 {name=RE16_n w=2e-6 l=40.37e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 945 0 0 {name=l211 lab=e16_n}
C {lab_pin.sym} 3000 1005 0 0 {name=l212 lab=t}
T {tail, four units at 0.5 mA over 470 Ohm} -100 1125 0 0 0.3 0.3 {}
T {The reference unit on vb_n runs 100 uA over 3k.} -100 1150 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 1325 0 0 {name=QT1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1295 0 1 {name=l213 lab=t}
C {lab_pin.sym} -20 1325 0 0 {name=l214 lab=vb_n}
C {lab_pin.sym} 20 1355 0 1 {name=l215 lab=et1}
C {lab_pin.sym} 20 1325 0 1 {name=l216 lab=vss}
C {sg13g2_pr/rppd.sym} 200 1325 0 0 {name=RT1 w=2e-6 l=3.36e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1295 0 0 {name=l217 lab=et1}
C {lab_pin.sym} 200 1355 0 0 {name=l218 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 1325 0 0 {name=QT2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 1295 0 1 {name=l219 lab=t}
C {lab_pin.sym} 380 1325 0 0 {name=l220 lab=vb_n}
C {lab_pin.sym} 420 1355 0 1 {name=l221 lab=et2}
C {lab_pin.sym} 420 1325 0 1 {name=l222 lab=vss}
C {sg13g2_pr/rppd.sym} 600 1325 0 0 {name=RT2 w=2e-6 l=3.36e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1295 0 0 {name=l223 lab=et2}
C {lab_pin.sym} 600 1355 0 0 {name=l224 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 1325 0 0 {name=QT3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 1295 0 1 {name=l225 lab=t}
C {lab_pin.sym} 780 1325 0 0 {name=l226 lab=vb_n}
C {lab_pin.sym} 820 1355 0 1 {name=l227 lab=et3}
C {lab_pin.sym} 820 1325 0 1 {name=l228 lab=vss}
C {sg13g2_pr/rppd.sym} 1000 1325 0 0 {name=RT3 w=2e-6 l=3.36e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1295 0 0 {name=l229 lab=et3}
C {lab_pin.sym} 1000 1355 0 0 {name=l230 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 1325 0 0 {name=QT4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 1295 0 1 {name=l231 lab=t}
C {lab_pin.sym} 1180 1325 0 0 {name=l232 lab=vb_n}
C {lab_pin.sym} 1220 1355 0 1 {name=l233 lab=et4}
C {lab_pin.sym} 1220 1325 0 1 {name=l234 lab=vss}
C {sg13g2_pr/rppd.sym} 1400 1325 0 0 {name=RT4 w=2e-6 l=3.36e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 1295 0 0 {name=l235 lab=et4}
C {lab_pin.sym} 1400 1355 0 0 {name=l236 lab=vss}
T {loads, sense and wire loads} -100 1525 0 0 0.3 0.3 {}
T {MP is eight 50u/1u devices a side, 1 mA at about 1.05 V Vsg. At 0.6 um the kit's 3 nm length spread gave} -100 1550 0 0 0.3 0.3 {}
T {a 0.63% current spread, and 1 um with eight draws a side brings it to 0.17%.} -100 1575 0 0 0.3 0.3 {}
T {RS 10k each puts 20k differential across the 2k load. CW is a 50 fF estimated wire load for the longer out nets.} -100 1600 0 0 0.3 0.3 {}
T {CC 0.73 pF from the gate line to each output sets a 22 to 30 MHz crossover.} -100 1625 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1800 0 0 {name=MP1_p w=50u l=1u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1830 0 1 {name=l237 lab=out_p}
C {lab_pin.sym} -20 1800 0 0 {name=l238 lab=gate}
C {lab_pin.sym} 20 1770 0 1 {name=l239 lab=vdd}
C {lab_pin.sym} 20 1800 0 1 {name=l240 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1800 0 0 {name=MP2_p w=50u l=1u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1830 0 1 {name=l241 lab=out_p}
C {lab_pin.sym} 180 1800 0 0 {name=l242 lab=gate}
C {lab_pin.sym} 220 1770 0 1 {name=l243 lab=vdd}
C {lab_pin.sym} 220 1800 0 1 {name=l244 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1800 0 0 {name=MP3_p w=50u l=1u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1830 0 1 {name=l245 lab=out_p}
C {lab_pin.sym} 380 1800 0 0 {name=l246 lab=gate}
C {lab_pin.sym} 420 1770 0 1 {name=l247 lab=vdd}
C {lab_pin.sym} 420 1800 0 1 {name=l248 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1800 0 0 {name=MP4_p w=50u l=1u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1830 0 1 {name=l249 lab=out_p}
C {lab_pin.sym} 580 1800 0 0 {name=l250 lab=gate}
C {lab_pin.sym} 620 1770 0 1 {name=l251 lab=vdd}
C {lab_pin.sym} 620 1800 0 1 {name=l252 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1800 0 0 {name=MP5_p w=50u l=1u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1830 0 1 {name=l253 lab=out_p}
C {lab_pin.sym} 780 1800 0 0 {name=l254 lab=gate}
C {lab_pin.sym} 820 1770 0 1 {name=l255 lab=vdd}
C {lab_pin.sym} 820 1800 0 1 {name=l256 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1800 0 0 {name=MP6_p w=50u l=1u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1830 0 1 {name=l257 lab=out_p}
C {lab_pin.sym} 980 1800 0 0 {name=l258 lab=gate}
C {lab_pin.sym} 1020 1770 0 1 {name=l259 lab=vdd}
C {lab_pin.sym} 1020 1800 0 1 {name=l260 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1800 0 0 {name=MP7_p w=50u l=1u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1830 0 1 {name=l261 lab=out_p}
C {lab_pin.sym} 1180 1800 0 0 {name=l262 lab=gate}
C {lab_pin.sym} 1220 1770 0 1 {name=l263 lab=vdd}
C {lab_pin.sym} 1220 1800 0 1 {name=l264 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1800 0 0 {name=MP8_p w=50u l=1u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1830 0 1 {name=l265 lab=out_p}
C {lab_pin.sym} 1380 1800 0 0 {name=l266 lab=gate}
C {lab_pin.sym} 1420 1770 0 1 {name=l267 lab=vdd}
C {lab_pin.sym} 1420 1800 0 1 {name=l268 lab=vdd}
C {sg13g2_pr/rppd.sym} 1600 1800 0 0 {name=RS_p w=1e-6 l=38.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1770 0 0 {name=l269 lab=out_p}
C {lab_pin.sym} 1600 1830 0 0 {name=l270 lab=sense}
C {sg13g2_pr/cap_cpara.sym} 1800 1800 0 0 {name=CW_p model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1800 1770 0 0 {name=l271 lab=out_p}
C {lab_pin.sym} 1800 1830 0 0 {name=l272 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2000 1800 0 0 {name=CC_p model=cap_cmim w=22e-6 l=22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1770 0 0 {name=l273 lab=gate}
C {lab_pin.sym} 2000 1830 0 0 {name=l274 lab=out_p}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1950 0 0 {name=MP1_n w=50u l=1u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1980 0 1 {name=l275 lab=out_n}
C {lab_pin.sym} -20 1950 0 0 {name=l276 lab=gate}
C {lab_pin.sym} 20 1920 0 1 {name=l277 lab=vdd}
C {lab_pin.sym} 20 1950 0 1 {name=l278 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1950 0 0 {name=MP2_n w=50u l=1u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1980 0 1 {name=l279 lab=out_n}
C {lab_pin.sym} 180 1950 0 0 {name=l280 lab=gate}
C {lab_pin.sym} 220 1920 0 1 {name=l281 lab=vdd}
C {lab_pin.sym} 220 1950 0 1 {name=l282 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1950 0 0 {name=MP3_n w=50u l=1u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1980 0 1 {name=l283 lab=out_n}
C {lab_pin.sym} 380 1950 0 0 {name=l284 lab=gate}
C {lab_pin.sym} 420 1920 0 1 {name=l285 lab=vdd}
C {lab_pin.sym} 420 1950 0 1 {name=l286 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1950 0 0 {name=MP4_n w=50u l=1u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1980 0 1 {name=l287 lab=out_n}
C {lab_pin.sym} 580 1950 0 0 {name=l288 lab=gate}
C {lab_pin.sym} 620 1920 0 1 {name=l289 lab=vdd}
C {lab_pin.sym} 620 1950 0 1 {name=l290 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1950 0 0 {name=MP5_n w=50u l=1u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1980 0 1 {name=l291 lab=out_n}
C {lab_pin.sym} 780 1950 0 0 {name=l292 lab=gate}
C {lab_pin.sym} 820 1920 0 1 {name=l293 lab=vdd}
C {lab_pin.sym} 820 1950 0 1 {name=l294 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1950 0 0 {name=MP6_n w=50u l=1u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1980 0 1 {name=l295 lab=out_n}
C {lab_pin.sym} 980 1950 0 0 {name=l296 lab=gate}
C {lab_pin.sym} 1020 1920 0 1 {name=l297 lab=vdd}
C {lab_pin.sym} 1020 1950 0 1 {name=l298 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1950 0 0 {name=MP7_n w=50u l=1u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1980 0 1 {name=l299 lab=out_n}
C {lab_pin.sym} 1180 1950 0 0 {name=l300 lab=gate}
C {lab_pin.sym} 1220 1920 0 1 {name=l301 lab=vdd}
C {lab_pin.sym} 1220 1950 0 1 {name=l302 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1950 0 0 {name=MP8_n w=50u l=1u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1980 0 1 {name=l303 lab=out_n}
C {lab_pin.sym} 1380 1950 0 0 {name=l304 lab=gate}
C {lab_pin.sym} 1420 1920 0 1 {name=l305 lab=vdd}
C {lab_pin.sym} 1420 1950 0 1 {name=l306 lab=vdd}
C {sg13g2_pr/rppd.sym} 1600 1950 0 0 {name=RS_n w=1e-6 l=38.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1920 0 0 {name=l307 lab=out_n}
C {lab_pin.sym} 1600 1980 0 0 {name=l308 lab=sense}
C {sg13g2_pr/cap_cpara.sym} 1800 1950 0 0 {name=CW_n model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1800 1920 0 0 {name=l309 lab=out_n}
C {lab_pin.sym} 1800 1980 0 0 {name=l310 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2000 1950 0 0 {name=CC_n model=cap_cmim w=22e-6 l=22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1920 0 0 {name=l311 lab=gate}
C {lab_pin.sym} 2000 1980 0 0 {name=l312 lab=out_n}
T {CMFB error amplifier, 0.3 mA} -100 2150 0 0 0.3 0.3 {}
T {RA 3.6k per side drops 0.54 V above the tail and cuts the error gm to about 0.27 mS, which keeps the crossover} -100 2175 0 0 0.3 0.3 {}
T {under the second pole that the larger load gates bring down.} -100 2200 0 0 0.3 0.3 {}
T {QAT runs 0.3 mA over 850 Ohm and sits at 0.51 to 1.25 V behind RA.} -100 2225 0 0 0.3 0.3 {}
T {MA is 60u/1u, 0.15 of MP at its length, so the gate line rests at the mirror voltage, which leaves the error pair 0.53 to 0.63 V.} -100 2250 0 0 0.3 0.3 {}
T {QA_r and MA_o drive the gate line. The cmfb bench breaks the loop there, in its own copy of this netlist.} -100 2275 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 2475 0 0 {name=QA_s model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 2445 0 1 {name=l313 lab=mir}
C {lab_pin.sym} -20 2475 0 0 {name=l314 lab=sense}
C {lab_pin.sym} 20 2505 0 1 {name=l315 lab=ea_s}
C {lab_pin.sym} 20 2475 0 1 {name=l316 lab=vss}
C {sg13g2_pr/rppd.sym} 200 2475 0 0 {name=RA_s w=1e-6 l=13.66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 2445 0 0 {name=l317 lab=ea_s}
C {lab_pin.sym} 200 2505 0 0 {name=l318 lab=ct}
C {sg13g2_pr/npn13G2.sym} 400 2475 0 0 {name=QA_r model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 2445 0 1 {name=l319 lab=gate}
C {lab_pin.sym} 380 2475 0 0 {name=l320 lab=vcm_ref}
C {lab_pin.sym} 420 2505 0 1 {name=l321 lab=ea_r}
C {lab_pin.sym} 420 2475 0 1 {name=l322 lab=vss}
C {sg13g2_pr/rppd.sym} 600 2475 0 0 {name=RA_r w=1e-6 l=13.66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 2445 0 0 {name=l323 lab=ea_r}
C {lab_pin.sym} 600 2505 0 0 {name=l324 lab=ct}
C {sg13g2_pr/npn13G2.sym} 800 2475 0 0 {name=QAT model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 2445 0 1 {name=l325 lab=ct}
C {lab_pin.sym} 780 2475 0 0 {name=l326 lab=vb_n}
C {lab_pin.sym} 820 2505 0 1 {name=l327 lab=eat}
C {lab_pin.sym} 820 2475 0 1 {name=l328 lab=vss}
C {sg13g2_pr/rppd.sym} 1000 2475 0 0 {name=RAT w=1e-6 l=3.02e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 2445 0 0 {name=l329 lab=eat}
C {lab_pin.sym} 1000 2505 0 0 {name=l330 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2475 0 0 {name=MA_d w=60u l=1u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2505 0 1 {name=l331 lab=mir}
C {lab_pin.sym} 1180 2475 0 0 {name=l332 lab=mir}
C {lab_pin.sym} 1220 2445 0 1 {name=l333 lab=vdd}
C {lab_pin.sym} 1220 2475 0 1 {name=l334 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 2475 0 0 {name=MA_o w=60u l=1u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2505 0 1 {name=l335 lab=gate}
C {lab_pin.sym} 1380 2475 0 0 {name=l336 lab=mir}
C {lab_pin.sym} 1420 2445 0 1 {name=l337 lab=vdd}
C {lab_pin.sym} 1420 2475 0 1 {name=l338 lab=vdd}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in_p}
C {ipin.sym} -400 30 0 0 {name=p2 lab=in_n}
C {opin.sym} -400 60 0 0 {name=p3 lab=out_p}
C {opin.sym} -400 90 0 0 {name=p4 lab=out_n}
C {ipin.sym} -400 120 0 0 {name=p5 lab=vb_n}
C {ipin.sym} -400 150 0 0 {name=p6 lab=vcm_ref}
C {iopin.sym} -400 180 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 210 0 0 {name=p8 lab=vss}
