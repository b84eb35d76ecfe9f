v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input level shift and sinks} -100 -150 0 0 0.3 0.3 {}
T {RSH 5.1k drops about 0.27 V (50 uA sink plus base current), so the pair sits at 0.83 to 1.12 V.} -100 -125 0 0 0.3 0.3 {}
T {QS runs 50 uA over 6k, half the reference density. RSC 21k takes the rest of the drop,} -100 -100 0 0 0.3 0.3 {}
T {which keeps QS at 0.6 to 1.26 V.} -100 -75 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=RSH_p w=1e-6 l=19.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 70 0 0 {name=l1 lab=in_p}
C {lab_pin.sym} 0 130 0 0 {name=l2 lab=b_p}
C {sg13g2_pr/rppd.sym} 200 100 0 0 {name=RSC_p w=1e-6 l=80.98e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 70 0 0 {name=l3 lab=b_p}
C {lab_pin.sym} 200 130 0 0 {name=l4 lab=ks_p}
C {sg13g2_pr/npn13G2.sym} 400 100 0 0 {name=QS_p model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 70 0 1 {name=l5 lab=ks_p}
C {lab_pin.sym} 380 100 0 0 {name=l6 lab=vb_n}
C {lab_pin.sym} 420 130 0 1 {name=l7 lab=es_p}
C {lab_pin.sym} 420 100 0 1 {name=l8 lab=vss}
C {sg13g2_pr/rppd.sym} 600 100 0 0 {name=RSE_p w=1e-6 l=22.94e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 70 0 0 {name=l9 lab=es_p}
C {lab_pin.sym} 600 130 0 0 {name=l10 lab=vss}
C {sg13g2_pr/rppd.sym} 800 100 0 0 {name=RSH_n w=1e-6 l=19.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 70 0 0 {name=l11 lab=in_n}
C {lab_pin.sym} 800 130 0 0 {name=l12 lab=b_n}
C {sg13g2_pr/rppd.sym} 1000 100 0 0 {name=RSC_n w=1e-6 l=80.98e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 70 0 0 {name=l13 lab=b_n}
C {lab_pin.sym} 1000 130 0 0 {name=l14 lab=ks_n}
C {sg13g2_pr/npn13G2.sym} 1200 100 0 0 {name=QS_n model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 70 0 1 {name=l15 lab=ks_n}
C {lab_pin.sym} 1180 100 0 0 {name=l16 lab=vb_n}
C {lab_pin.sym} 1220 130 0 1 {name=l17 lab=es_n}
C {lab_pin.sym} 1220 100 0 1 {name=l18 lab=vss}
C {sg13g2_pr/rppd.sym} 1400 100 0 0 {name=RSE_n w=1e-6 l=22.94e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 70 0 0 {name=l19 lab=es_n}
C {lab_pin.sym} 1400 130 0 0 {name=l20 lab=vss}
T {IF pair, two units per side at 0.5 mA each} -100 300 0 0 0.3 0.3 {}
T {RE 560 per unit drops 0.28 V at 1 mA per side. RDEG 180 between the tails carries no DC.} -100 325 0 0 0.3 0.3 {}
T {Together they set 6 dB into 2k || 1p at 20 MHz (gm RE near 15).} -100 350 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 525 0 0 {name=Q1_p model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 495 0 1 {name=l21 lab=out_p}
C {lab_pin.sym} -20 525 0 0 {name=l22 lab=b_p}
C {lab_pin.sym} 20 555 0 1 {name=l23 lab=e1_p}
C {lab_pin.sym} 20 525 0 1 {name=l24 lab=vss}
C {sg13g2_pr/rppd.sym} 200 525 0 0 {name=RE1_p w=2e-6 l=4.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 495 0 0 {name=l25 lab=e1_p}
C {lab_pin.sym} 200 555 0 0 {name=l26 lab=t_p}
C {sg13g2_pr/npn13G2.sym} 400 525 0 0 {name=Q2_p model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 495 0 1 {name=l27 lab=out_p}
C {lab_pin.sym} 380 525 0 0 {name=l28 lab=b_p}
C {lab_pin.sym} 420 555 0 1 {name=l29 lab=e2_p}
C {lab_pin.sym} 420 525 0 1 {name=l30 lab=vss}
C {sg13g2_pr/rppd.sym} 600 525 0 0 {name=RE2_p w=2e-6 l=4.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 495 0 0 {name=l31 lab=e2_p}
C {lab_pin.sym} 600 555 0 0 {name=l32 lab=t_p}
C {sg13g2_pr/npn13G2.sym} 800 525 0 0 {name=Q1_n model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 495 0 1 {name=l33 lab=out_n}
C {lab_pin.sym} 780 525 0 0 {name=l34 lab=b_n}
C {lab_pin.sym} 820 555 0 1 {name=l35 lab=e1_n}
C {lab_pin.sym} 820 525 0 1 {name=l36 lab=vss}
C {sg13g2_pr/rppd.sym} 1000 525 0 0 {name=RE1_n w=2e-6 l=4.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 495 0 0 {name=l37 lab=e1_n}
C {lab_pin.sym} 1000 555 0 0 {name=l38 lab=t_n}
C {sg13g2_pr/npn13G2.sym} 1200 525 0 0 {name=Q2_n model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 495 0 1 {name=l39 lab=out_n}
C {lab_pin.sym} 1180 525 0 0 {name=l40 lab=b_n}
C {lab_pin.sym} 1220 555 0 1 {name=l41 lab=e2_n}
C {lab_pin.sym} 1220 525 0 1 {name=l42 lab=vss}
C {sg13g2_pr/rppd.sym} 1400 525 0 0 {name=RE2_n w=2e-6 l=4.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 495 0 0 {name=l43 lab=e2_n}
C {lab_pin.sym} 1400 555 0 0 {name=l44 lab=t_n}
C {sg13g2_pr/rppd.sym} 1600 525 0 0 {name=RDEG w=2e-6 l=1.12e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 495 0 0 {name=l45 lab=t_p}
C {lab_pin.sym} 1600 555 0 0 {name=l46 lab=t_n}
T {tail, four units at 0.5 mA over 470 Ohm} -100 725 0 0 0.3 0.3 {}
T {The reference unit on vb_n runs 100 uA over 3k. The tail is split in two so that RDEG carries no DC.} -100 750 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 925 0 0 {name=QT1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 895 0 1 {name=l47 lab=t_p}
C {lab_pin.sym} -20 925 0 0 {name=l48 lab=vb_n}
C {lab_pin.sym} 20 955 0 1 {name=l49 lab=et1}
C {lab_pin.sym} 20 925 0 1 {name=l50 lab=vss}
C {sg13g2_pr/rppd.sym} 200 925 0 0 {name=RT1 w=2e-6 l=3.36e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 895 0 0 {name=l51 lab=et1}
C {lab_pin.sym} 200 955 0 0 {name=l52 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 925 0 0 {name=QT2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 895 0 1 {name=l53 lab=t_p}
C {lab_pin.sym} 380 925 0 0 {name=l54 lab=vb_n}
C {lab_pin.sym} 420 955 0 1 {name=l55 lab=et2}
C {lab_pin.sym} 420 925 0 1 {name=l56 lab=vss}
C {sg13g2_pr/rppd.sym} 600 925 0 0 {name=RT2 w=2e-6 l=3.36e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 895 0 0 {name=l57 lab=et2}
C {lab_pin.sym} 600 955 0 0 {name=l58 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 925 0 0 {name=QT3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 895 0 1 {name=l59 lab=t_n}
C {lab_pin.sym} 780 925 0 0 {name=l60 lab=vb_n}
C {lab_pin.sym} 820 955 0 1 {name=l61 lab=et3}
C {lab_pin.sym} 820 925 0 1 {name=l62 lab=vss}
C {sg13g2_pr/rppd.sym} 1000 925 0 0 {name=RT3 w=2e-6 l=3.36e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 895 0 0 {name=l63 lab=et3}
C {lab_pin.sym} 1000 955 0 0 {name=l64 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 925 0 0 {name=QT4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 895 0 1 {name=l65 lab=t_n}
C {lab_pin.sym} 1180 925 0 0 {name=l66 lab=vb_n}
C {lab_pin.sym} 1220 955 0 1 {name=l67 lab=et4}
C {lab_pin.sym} 1220 925 0 1 {name=l68 lab=vss}
C {sg13g2_pr/rppd.sym} 1400 925 0 0 {name=RT4 w=2e-6 l=3.36e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 895 0 0 {name=l69 lab=et4}
C {lab_pin.sym} 1400 955 0 0 {name=l70 lab=vss}
T {loads, sense and wire loads} -100 1125 0 0 0.3 0.3 {}
T {MP 300u/0.6u carries 1 mA at about 0.95 V Vsg, which leaves the error pair 0.65 V of Vce.} -100 1150 0 0 0.3 0.3 {}
T {RS 10k each puts 20k differential across the 2k load. CW is a 20 fF estimated wire load.} -100 1175 0 0 0.3 0.3 {}
T {CC 0.73 pF from the gate line to each output sets a 30 to 42 MHz crossover.} -100 1200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1375 0 0 {name=MP_p w=300u l=0.6u ng=30 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1405 0 1 {name=l71 lab=out_p}
C {lab_pin.sym} -20 1375 0 0 {name=l72 lab=gate}
C {lab_pin.sym} 20 1345 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 20 1375 0 1 {name=l74 lab=vdd}
C {sg13g2_pr/rppd.sym} 200 1375 0 0 {name=RS_p w=1e-6 l=38.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1345 0 0 {name=l75 lab=out_p}
C {lab_pin.sym} 200 1405 0 0 {name=l76 lab=sense}
C {sg13g2_pr/cap_cpara.sym} 400 1375 0 0 {name=CW_p model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 400 1345 0 0 {name=l77 lab=out_p}
C {lab_pin.sym} 400 1405 0 0 {name=l78 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 1375 0 0 {name=CC_p model=cap_cmim w=22e-6 l=22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1345 0 0 {name=l79 lab=gate}
C {lab_pin.sym} 600 1405 0 0 {name=l80 lab=out_p}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1375 0 0 {name=MP_n w=300u l=0.6u ng=30 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1405 0 1 {name=l81 lab=out_n}
C {lab_pin.sym} 780 1375 0 0 {name=l82 lab=gate}
C {lab_pin.sym} 820 1345 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 820 1375 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/rppd.sym} 1000 1375 0 0 {name=RS_n w=1e-6 l=38.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1345 0 0 {name=l85 lab=out_n}
C {lab_pin.sym} 1000 1405 0 0 {name=l86 lab=sense}
C {sg13g2_pr/cap_cpara.sym} 1200 1375 0 0 {name=CW_n model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1200 1345 0 0 {name=l87 lab=out_n}
C {lab_pin.sym} 1200 1405 0 0 {name=l88 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 1375 0 0 {name=CC_n model=cap_cmim w=22e-6 l=22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1345 0 0 {name=l89 lab=gate}
C {lab_pin.sym} 1400 1405 0 0 {name=l90 lab=out_n}
T {CMFB error amplifier, 0.3 mA} -100 1575 0 0 0.3 0.3 {}
T {RA 2.6k per side drops 0.39 V above the tail and cuts the error gm to about 0.36 mS.} -100 1600 0 0 0.3 0.3 {}
T {QAT runs 0.3 mA over 850 Ohm and sits at 0.71 to 1.29 V behind RA.} -100 1625 0 0 0.3 0.3 {}
T {MA is 0.15 of MP, so the gate line rests at the mirror voltage.} -100 1650 0 0 0.3 0.3 {}
T {Vloop is the loop-gain probe, 0 V and a wire in layout. The cmfb testbench sets its AC with alter.} -100 1675 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 1850 0 0 {name=QA_s model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1820 0 1 {name=l91 lab=mir}
C {lab_pin.sym} -20 1850 0 0 {name=l92 lab=sense}
C {lab_pin.sym} 20 1880 0 1 {name=l93 lab=ea_s}
C {lab_pin.sym} 20 1850 0 1 {name=l94 lab=vss}
C {sg13g2_pr/rppd.sym} 200 1850 0 0 {name=RA_s w=1e-6 l=9.79e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1820 0 0 {name=l95 lab=ea_s}
C {lab_pin.sym} 200 1880 0 0 {name=l96 lab=ct}
C {sg13g2_pr/npn13G2.sym} 400 1850 0 0 {name=QA_r model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 1820 0 1 {name=l97 lab=cmfb_out}
C {lab_pin.sym} 380 1850 0 0 {name=l98 lab=vcm_ref}
C {lab_pin.sym} 420 1880 0 1 {name=l99 lab=ea_r}
C {lab_pin.sym} 420 1850 0 1 {name=l100 lab=vss}
C {sg13g2_pr/rppd.sym} 600 1850 0 0 {name=RA_r w=1e-6 l=9.79e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1820 0 0 {name=l101 lab=ea_r}
C {lab_pin.sym} 600 1880 0 0 {name=l102 lab=ct}
C {sg13g2_pr/npn13G2.sym} 800 1850 0 0 {name=QAT model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 1820 0 1 {name=l103 lab=ct}
C {lab_pin.sym} 780 1850 0 0 {name=l104 lab=vb_n}
C {lab_pin.sym} 820 1880 0 1 {name=l105 lab=eat}
C {lab_pin.sym} 820 1850 0 1 {name=l106 lab=vss}
C {sg13g2_pr/rppd.sym} 1000 1850 0 0 {name=RAT w=1e-6 l=3.02e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1820 0 0 {name=l107 lab=eat}
C {lab_pin.sym} 1000 1880 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1850 0 0 {name=MA_d w=45u l=0.6u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1880 0 1 {name=l109 lab=mir}
C {lab_pin.sym} 1180 1850 0 0 {name=l110 lab=mir}
C {lab_pin.sym} 1220 1820 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 1220 1850 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1850 0 0 {name=MA_o w=45u l=0.6u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1880 0 1 {name=l113 lab=cmfb_out}
C {lab_pin.sym} 1380 1850 0 0 {name=l114 lab=mir}
C {lab_pin.sym} 1420 1820 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 1420 1850 0 1 {name=l116 lab=vdd}
C {vsource.sym} 1600 1850 0 0 {name=Vloop value=0 savecurrent=false}
C {lab_pin.sym} 1600 1820 0 0 {name=l117 lab=gate}
C {lab_pin.sym} 1600 1880 0 0 {name=l118 lab=cmfb_out}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in_p}
C {ipin.sym} -400 30 0 0 {name=p2 lab=in_n}
C {opin.sym} -400 60 0 0 {name=p3 lab=out_p}
C {opin.sym} -400 90 0 0 {name=p4 lab=out_n}
C {ipin.sym} -400 120 0 0 {name=p5 lab=vb_n}
C {ipin.sym} -400 150 0 0 {name=p6 lab=vcm_ref}
C {iopin.sym} -400 180 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 210 0 0 {name=p8 lab=vss}
