v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 -400 0 0 {name=p1 lab=INP}
C {ipin.sym} -800 -360 0 0 {name=p2 lab=INN}
C {opin.sym} -800 -320 0 0 {name=p3 lab=OUTP}
C {opin.sym} -800 -280 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -800 -240 0 0 {name=p5 lab=VCM}
C {iopin.sym} -800 -200 0 0 {name=p6 lab=IBIAS}
C {ipin.sym} -800 -160 0 0 {name=p7 lab=PHI1}
C {ipin.sym} -800 -120 0 0 {name=p8 lab=PHI1_B}
C {ipin.sym} -800 -80 0 0 {name=p9 lab=PHI2}
C {ipin.sym} -800 -40 0 0 {name=p10 lab=PHI2_B}
C {iopin.sym} -800 0 0 0 {name=p11 lab=VDDA}
C {iopin.sym} -800 40 0 0 {name=p12 lab=VSS}
T {BIAS} -540 -410 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -300 0 0 {name=MPB l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -330 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -480 -270 0 1 {name=l2 lab=IBIAS}
C {lab_pin.sym} -520 -300 0 0 {name=l3 lab=IBIAS}
C {lab_pin.sym} -480 -300 0 1 {name=l4 lab=VDDA}
T {diode for the 10 uA from the bias block, sets VBP at 2.5 uA/um} -460 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 -300 0 0 {name=MPN l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -60 -330 0 1 {name=l5 lab=VDDA}
C {lab_pin.sym} -60 -270 0 1 {name=l6 lab=VBN}
C {lab_pin.sym} -100 -300 0 0 {name=l7 lab=IBIAS}
C {lab_pin.sym} -60 -300 0 1 {name=l8 lab=VDDA}
T {copies VBP into the NMOS diode at 1.5 times the input, for 1 % settling in 20 ns} -40 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -300 0 0 {name=MNB l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -330 0 1 {name=l9 lab=VBN}
C {lab_pin.sym} 360 -270 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 320 -300 0 0 {name=l11 lab=VBN}
C {lab_pin.sym} 360 -300 0 1 {name=l12 lab=VSS}
T {NMOS reference at 3.75 uA/um, L as the tail and sinks} 380 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -300 0 0 {name=MPC l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -330 0 1 {name=l13 lab=VDDA}
C {lab_pin.sym} 780 -270 0 1 {name=l14 lab=VCASC}
C {lab_pin.sym} 740 -300 0 0 {name=l15 lab=IBIAS}
C {lab_pin.sym} 780 -300 0 1 {name=l16 lab=VDDA}
T {cascode bias current, scaled with MPN} 800 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -300 0 0 {name=MNC l=1u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 -330 0 1 {name=l17 lab=VCASC}
C {lab_pin.sym} 1200 -270 0 1 {name=l18 lab=TAIL}
C {lab_pin.sym} 1160 -300 0 0 {name=l19 lab=VCASC}
C {lab_pin.sym} 1200 -300 0 1 {name=l20 lab=VSS}
T {diode on TAIL, 1.5u lowers VCASC so that MPC loses less current at slow_hot} 1220 -260 0 0 0.2 0.2 {}
T {INPUT STAGE} -540 -210 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -100 0 0 {name=M0 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 -130 0 1 {name=l21 lab=TAIL}
C {lab_pin.sym} -480 -70 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} -520 -100 0 0 {name=l23 lab=VBN}
C {lab_pin.sym} -480 -100 0 1 {name=l24 lab=VSS}
T {tail, pair current plus the cascode bias} -460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 -100 0 0 {name=M1 l=1.4u w=140u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -60 -130 0 1 {name=l25 lab=XP}
C {lab_pin.sym} -60 -70 0 1 {name=l26 lab=TAIL}
C {lab_pin.sym} -100 -100 0 0 {name=l27 lab=INP}
C {lab_pin.sym} -60 -100 0 1 {name=l28 lab=VSS}
T {196 um2 for the 0.6 mV offset budget, W/L = 100 keeps TAIL low for MPC} -40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -100 0 0 {name=M2 l=1.4u w=140u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -130 0 1 {name=l29 lab=XN}
C {lab_pin.sym} 360 -70 0 1 {name=l30 lab=TAIL}
C {lab_pin.sym} 320 -100 0 0 {name=l31 lab=INN}
C {lab_pin.sym} 360 -100 0 1 {name=l32 lab=VSS}
T {matched to M1, separate instance} 380 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -100 0 0 {name=M1C l=1u w=36u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -130 0 1 {name=l33 lab=O1P}
C {lab_pin.sym} 780 -70 0 1 {name=l34 lab=XP}
C {lab_pin.sym} 740 -100 0 0 {name=l35 lab=VCASC}
C {lab_pin.sym} 780 -100 0 1 {name=l36 lab=VSS}
T {cascode in weak inversion, leaves the pair 50 mV above vdsat at slow_hot} 800 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -100 0 0 {name=M2C l=1u w=36u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 -130 0 1 {name=l37 lab=O1N}
C {lab_pin.sym} 1200 -70 0 1 {name=l38 lab=XN}
C {lab_pin.sym} 1160 -100 0 0 {name=l39 lab=VCASC}
C {lab_pin.sym} 1200 -100 0 1 {name=l40 lab=VSS}
T {cascode} 1220 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -100 0 0 {name=M3A l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 1 {name=l41 lab=VDDA}
C {lab_pin.sym} 1620 -70 0 1 {name=l42 lab=O1P}
C {lab_pin.sym} 1580 -100 0 0 {name=l43 lab=VBP}
C {lab_pin.sym} 1620 -100 0 1 {name=l44 lab=VDDA}
T {fixed part of the load, half of MPD, L = 2u for offset} 1640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 100 0 0 {name=M4A l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 70 0 1 {name=l45 lab=VDDA}
C {lab_pin.sym} -480 130 0 1 {name=l46 lab=O1N}
C {lab_pin.sym} -520 100 0 0 {name=l47 lab=VBP}
C {lab_pin.sym} -480 100 0 1 {name=l48 lab=VDDA}
T {fixed part of the load} -460 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 100 0 0 {name=M3B l=1.5u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -60 70 0 1 {name=l49 lab=VDDA}
C {lab_pin.sym} -60 130 0 1 {name=l50 lab=O1P}
C {lab_pin.sym} -100 100 0 0 {name=l51 lab=VQ}
C {lab_pin.sym} -60 100 0 1 {name=l52 lab=VDDA}
T {controlled part of the load, L = 1.5u for offset, W/L = 4 for headroom} -40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 100 0 0 {name=M4B l=1.5u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 70 0 1 {name=l53 lab=VDDA}
C {lab_pin.sym} 360 130 0 1 {name=l54 lab=O1N}
C {lab_pin.sym} 320 100 0 0 {name=l55 lab=VQ}
C {lab_pin.sym} 360 100 0 1 {name=l56 lab=VDDA}
T {part of the load under common-mode control} 380 140 0 0 0.2 0.2 {}
T {OUTPUT STAGE AND COMPENSATION} -540 190 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 300 0 0 {name=M5 l=0.2u w=50u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 270 0 1 {name=l57 lab=VDDA}
C {lab_pin.sym} -480 330 0 1 {name=l58 lab=OUTP}
C {lab_pin.sym} -520 300 0 0 {name=l59 lab=O1P}
C {lab_pin.sym} -480 300 0 1 {name=l60 lab=VDDA}
T {driver, gm for the second pole into 2.4 pF} -460 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 300 0 0 {name=M6 l=0.2u w=50u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -60 270 0 1 {name=l61 lab=VDDA}
C {lab_pin.sym} -60 330 0 1 {name=l62 lab=OUTN}
C {lab_pin.sym} -100 300 0 0 {name=l63 lab=O1N}
C {lab_pin.sym} -60 300 0 1 {name=l64 lab=VDDA}
T {driver} -40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 300 0 0 {name=M7 l=1u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 270 0 1 {name=l65 lab=OUTP}
C {lab_pin.sym} 360 330 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 320 300 0 0 {name=l67 lab=VBN}
C {lab_pin.sym} 360 300 0 1 {name=l68 lab=VSS}
T {sink, wide for 0.15 V saturation at the low swing end} 380 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 300 0 0 {name=M8 l=1u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 270 0 1 {name=l69 lab=OUTN}
C {lab_pin.sym} 780 330 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 740 300 0 0 {name=l71 lab=VBN}
C {lab_pin.sym} 780 300 0 1 {name=l72 lab=VSS}
T {sink} 800 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1180 300 0 0 {name=RZP w=1u l=16u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1180 270 0 1 {name=l73 lab=O1P}
C {lab_pin.sym} 1180 330 0 1 {name=l74 lab=ZP}
T {nulling resistor, about 4 kOhm keeps 45 degrees in unity feedback} 1220 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 300 0 0 {name=RZN w=1u l=16u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 270 0 1 {name=l75 lab=O1N}
C {lab_pin.sym} 1600 330 0 1 {name=l76 lab=ZN}
T {nulling resistor} 1640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -500 500 0 0 {name=CCP model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} -500 470 0 1 {name=l77 lab=ZP}
C {lab_pin.sym} -500 530 0 1 {name=l78 lab=OUTP}
T {Miller capacitor, sets crossover with gm of M1} -460 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -80 500 0 0 {name=CCN model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} -80 470 0 1 {name=l79 lab=ZN}
C {lab_pin.sym} -80 530 0 1 {name=l80 lab=OUTN}
T {Miller capacitor} -40 540 0 0 0.2 0.2 {}
T {SWITCHED-CAPACITOR COMMON-MODE FEEDBACK} -540 590 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} -500 700 0 0 {name=CSP model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X}
C {lab_pin.sym} -500 670 0 1 {name=l81 lab=OUTP}
C {lab_pin.sym} -500 730 0 1 {name=l82 lab=VC}
T {sense capacitor, small against the load} -460 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -80 700 0 0 {name=CSN model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X}
C {lab_pin.sym} -80 670 0 1 {name=l83 lab=OUTN}
C {lab_pin.sym} -80 730 0 1 {name=l84 lab=VC}
T {sense capacitor} -40 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 340 700 0 0 {name=CRP model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X}
C {lab_pin.sym} 340 670 0 1 {name=l85 lab=RAP}
C {lab_pin.sym} 340 730 0 1 {name=l86 lab=RBP}
T {refresh capacitor, emptied to VCM in PHI1} 380 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 760 700 0 0 {name=CRN model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X}
C {lab_pin.sym} 760 670 0 1 {name=l87 lab=RAN}
C {lab_pin.sym} 760 730 0 1 {name=l88 lab=RBN}
T {refresh capacitor} 800 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 700 0 0 {name=S1AN l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 670 0 1 {name=l89 lab=RAP}
C {lab_pin.sym} 1200 730 0 1 {name=l90 lab=VCM}
C {lab_pin.sym} 1160 700 0 0 {name=l91 lab=PHI1}
C {lab_pin.sym} 1200 700 0 1 {name=l92 lab=VSS}
T {refresh switch, 1/1 um at L = 0.3u, 13 kOhm at slow_cold, refreshes 49 fF to 0.1 % in 9 ns} 1220 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 700 0 0 {name=S1AP l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 670 0 1 {name=l93 lab=VCM}
C {lab_pin.sym} 1620 730 0 1 {name=l94 lab=RAP}
C {lab_pin.sym} 1580 700 0 0 {name=l95 lab=PHI1_B}
C {lab_pin.sym} 1620 700 0 1 {name=l96 lab=VDDA}
T {PMOS half, as wide as the NMOS so their channel charges cancel} 1640 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 900 0 0 {name=S1BN l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 870 0 1 {name=l97 lab=RBP}
C {lab_pin.sym} -480 930 0 1 {name=l98 lab=VCM}
C {lab_pin.sym} -520 900 0 0 {name=l99 lab=PHI1}
C {lab_pin.sym} -480 900 0 1 {name=l100 lab=VSS}
T {refresh switch} -460 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 900 0 0 {name=S1BP l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -60 870 0 1 {name=l101 lab=VCM}
C {lab_pin.sym} -60 930 0 1 {name=l102 lab=RBP}
C {lab_pin.sym} -100 900 0 0 {name=l103 lab=PHI1_B}
C {lab_pin.sym} -60 900 0 1 {name=l104 lab=VDDA}
T {PMOS half, as wide as the NMOS so their channel charges cancel} -40 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 900 0 0 {name=S1CN l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 870 0 1 {name=l105 lab=RAN}
C {lab_pin.sym} 360 930 0 1 {name=l106 lab=VCM}
C {lab_pin.sym} 320 900 0 0 {name=l107 lab=PHI1}
C {lab_pin.sym} 360 900 0 1 {name=l108 lab=VSS}
T {refresh switch} 380 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 900 0 0 {name=S1CP l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 870 0 1 {name=l109 lab=VCM}
C {lab_pin.sym} 780 930 0 1 {name=l110 lab=RAN}
C {lab_pin.sym} 740 900 0 0 {name=l111 lab=PHI1_B}
C {lab_pin.sym} 780 900 0 1 {name=l112 lab=VDDA}
T {PMOS half, as wide as the NMOS so their channel charges cancel} 800 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 900 0 0 {name=S1DN l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 870 0 1 {name=l113 lab=RBN}
C {lab_pin.sym} 1200 930 0 1 {name=l114 lab=VCM}
C {lab_pin.sym} 1160 900 0 0 {name=l115 lab=PHI1}
C {lab_pin.sym} 1200 900 0 1 {name=l116 lab=VSS}
T {refresh switch} 1220 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=S1DP l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 1 {name=l117 lab=VCM}
C {lab_pin.sym} 1620 930 0 1 {name=l118 lab=RBN}
C {lab_pin.sym} 1580 900 0 0 {name=l119 lab=PHI1_B}
C {lab_pin.sym} 1620 900 0 1 {name=l120 lab=VDDA}
T {PMOS half, as wide as the NMOS so their channel charges cancel} 1640 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 1100 0 0 {name=S2AN l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 1070 0 1 {name=l121 lab=RAP}
C {lab_pin.sym} -480 1130 0 1 {name=l122 lab=OUTP}
C {lab_pin.sym} -520 1100 0 0 {name=l123 lab=PHI2}
C {lab_pin.sym} -480 1100 0 1 {name=l124 lab=VSS}
T {joins the refresh capacitor in PHI2} -460 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 1100 0 0 {name=S2AP l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -60 1070 0 1 {name=l125 lab=OUTP}
C {lab_pin.sym} -60 1130 0 1 {name=l126 lab=RAP}
C {lab_pin.sym} -100 1100 0 0 {name=l127 lab=PHI2_B}
C {lab_pin.sym} -60 1100 0 1 {name=l128 lab=VDDA}
T {PMOS half, as wide as the NMOS so their channel charges cancel} -40 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 1100 0 0 {name=S2BN l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 1070 0 1 {name=l129 lab=RBP}
C {lab_pin.sym} 360 1130 0 1 {name=l130 lab=VC}
C {lab_pin.sym} 320 1100 0 0 {name=l131 lab=PHI2}
C {lab_pin.sym} 360 1100 0 1 {name=l132 lab=VSS}
T {refresh switch} 380 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 1100 0 0 {name=S2BP l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1070 0 1 {name=l133 lab=VC}
C {lab_pin.sym} 780 1130 0 1 {name=l134 lab=RBP}
C {lab_pin.sym} 740 1100 0 0 {name=l135 lab=PHI2_B}
C {lab_pin.sym} 780 1100 0 1 {name=l136 lab=VDDA}
T {PMOS half, as wide as the NMOS so their channel charges cancel} 800 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 1100 0 0 {name=S2CN l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 1070 0 1 {name=l137 lab=RAN}
C {lab_pin.sym} 1200 1130 0 1 {name=l138 lab=OUTN}
C {lab_pin.sym} 1160 1100 0 0 {name=l139 lab=PHI2}
C {lab_pin.sym} 1200 1100 0 1 {name=l140 lab=VSS}
T {refresh switch} 1220 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1100 0 0 {name=S2CP l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1070 0 1 {name=l141 lab=OUTN}
C {lab_pin.sym} 1620 1130 0 1 {name=l142 lab=RAN}
C {lab_pin.sym} 1580 1100 0 0 {name=l143 lab=PHI2_B}
C {lab_pin.sym} 1620 1100 0 1 {name=l144 lab=VDDA}
T {PMOS half, as wide as the NMOS so their channel charges cancel} 1640 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 1300 0 0 {name=S2DN l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 1270 0 1 {name=l145 lab=RBN}
C {lab_pin.sym} -480 1330 0 1 {name=l146 lab=VC}
C {lab_pin.sym} -520 1300 0 0 {name=l147 lab=PHI2}
C {lab_pin.sym} -480 1300 0 1 {name=l148 lab=VSS}
T {refresh switch} -460 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 1300 0 0 {name=S2DP l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -60 1270 0 1 {name=l149 lab=VC}
C {lab_pin.sym} -60 1330 0 1 {name=l150 lab=RBN}
C {lab_pin.sym} -100 1300 0 0 {name=l151 lab=PHI2_B}
C {lab_pin.sym} -60 1300 0 1 {name=l152 lab=VDDA}
T {PMOS half, as wide as the NMOS so their channel charges cancel} -40 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 1300 0 0 {name=MCA l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 1270 0 1 {name=l153 lab=VQ}
C {lab_pin.sym} 360 1330 0 1 {name=l154 lab=CT}
C {lab_pin.sym} 320 1300 0 0 {name=l155 lab=VC}
C {lab_pin.sym} 360 1300 0 1 {name=l156 lab=VSS}
T {CMFB pair, VC against VCM, wide for gm against the corner spread of the needed current} 380 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1300 0 0 {name=MCB l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1270 0 1 {name=l157 lab=VQB}
C {lab_pin.sym} 780 1330 0 1 {name=l158 lab=CT}
C {lab_pin.sym} 740 1300 0 0 {name=l159 lab=VCM}
C {lab_pin.sym} 780 1300 0 1 {name=l160 lab=VSS}
T {CMFB pair, gate only on VCM} 800 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 1300 0 0 {name=MCT l=1u w=13.1u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 1270 0 1 {name=l161 lab=CT}
C {lab_pin.sym} 1200 1330 0 1 {name=l162 lab=VSS}
C {lab_pin.sym} 1160 1300 0 0 {name=l163 lab=VBN}
C {lab_pin.sym} 1200 1300 0 1 {name=l164 lab=VSS}
T {CMFB tail, 13.1u centres the static error over the four corners} 1220 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1300 0 0 {name=MQD l=1.5u w=9u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 1 {name=l165 lab=VDDA}
C {lab_pin.sym} 1620 1330 0 1 {name=l166 lab=VQ}
C {lab_pin.sym} 1580 1300 0 0 {name=l167 lab=VQ}
C {lab_pin.sym} 1620 1300 0 1 {name=l168 lab=VDDA}
T {diode that M3B and M4B copy at 2 to 3, more gm on VQ for the CMFB margin} 1640 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 1500 0 0 {name=MQE l=1.5u w=9u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 1470 0 1 {name=l169 lab=VDDA}
C {lab_pin.sym} -480 1530 0 1 {name=l170 lab=VQB}
C {lab_pin.sym} -520 1500 0 0 {name=l171 lab=VQB}
C {lab_pin.sym} -480 1500 0 1 {name=l172 lab=VDDA}
T {sized as MQD, matches the drain voltage of MCB to MCA, else DIBL offsets the output common mode} -460 1540 0 0 0.2 0.2 {}
T {WIRE LOADS} -540 1590 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} -500 1700 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -500 1670 0 1 {name=l173 lab=O1P}
C {lab_pin.sym} -500 1730 0 1 {name=l174 lab=VSS}
T {wire estimate} -460 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -80 1700 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -80 1670 0 1 {name=l175 lab=O1N}
C {lab_pin.sym} -80 1730 0 1 {name=l176 lab=VSS}
T {wire estimate} -40 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 340 1700 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 340 1670 0 1 {name=l177 lab=OUTP}
C {lab_pin.sym} 340 1730 0 1 {name=l178 lab=VSS}
T {wire estimate, output bus} 380 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 760 1700 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 760 1670 0 1 {name=l179 lab=OUTN}
C {lab_pin.sym} 760 1730 0 1 {name=l180 lab=VSS}
T {wire estimate, output bus} 800 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1180 1700 0 0 {name=CW5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1180 1670 0 1 {name=l181 lab=TAIL}
C {lab_pin.sym} 1180 1730 0 1 {name=l182 lab=VSS}
T {wire estimate} 1220 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 1700 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 1670 0 1 {name=l183 lab=VC}
C {lab_pin.sym} 1600 1730 0 1 {name=l184 lab=VSS}
T {wire estimate} 1640 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -500 1900 0 0 {name=CW7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -500 1870 0 1 {name=l185 lab=VQ}
C {lab_pin.sym} -500 1930 0 1 {name=l186 lab=VSS}
T {wire estimate} -460 1940 0 0 0.2 0.2 {}
T {START-UP AND LOAD REPLICA} -540 1990 0 0 0.4 0.4 {}
T {The fixed loads copy a replica of one side of the input stage rather than IBIAS, so that the current left to
the CMFB tracks the tail over corners.} -540 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 2100 0 0 {name=MNR l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 2070 0 1 {name=l201 lab=RT}
C {lab_pin.sym} -480 2130 0 1 {name=l202 lab=VSS}
C {lab_pin.sym} -520 2100 0 0 {name=l203 lab=VBN}
C {lab_pin.sym} -480 2100 0 1 {name=l204 lab=VSS}
T {replica tail, a copy of MNB that sinks 10 uA} -460 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 2100 0 0 {name=MR1 l=1u w=24u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -60 2070 0 1 {name=l205 lab=VBP}
C {lab_pin.sym} -60 2130 0 1 {name=l206 lab=RT}
C {lab_pin.sym} -100 2100 0 0 {name=l207 lab=VCM}
C {lab_pin.sym} -60 2100 0 1 {name=l208 lab=VSS}
T {replica input device in weak inversion as M1, holds RT near the voltage of TAIL} -40 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 2100 0 0 {name=MPD l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 2070 0 1 {name=l209 lab=VDDA}
C {lab_pin.sym} 360 2130 0 1 {name=l210 lab=VBP}
C {lab_pin.sym} 320 2100 0 0 {name=l211 lab=VBP}
C {lab_pin.sym} 360 2100 0 1 {name=l212 lab=VDDA}
T {diode for the replica current, L = 2u as M3A} 380 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 2100 0 0 {name=CW8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 2070 0 1 {name=l221 lab=VBP}
C {lab_pin.sym} 1600 2130 0 1 {name=l222 lab=VSS}
T {wire estimate} 1640 2140 0 0 0.2 0.2 {}
T {Low-output detector. K stays at ground while either output is above about 0.3 V. When both sit low,
K rises and MDP and MDQ pull stage 1 down whatever the pair and the CMFB do.} -540 2230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 2350 0 0 {name=MKP l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 2320 0 1 {name=l301 lab=VDDA}
C {lab_pin.sym} -480 2380 0 1 {name=l302 lab=K}
C {lab_pin.sym} -520 2350 0 0 {name=l303 lab=IBIAS}
C {lab_pin.sym} -480 2350 0 1 {name=l304 lab=VDDA}
T {about 1 uA pull-up on K, weak against MKA or MKB} -460 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 2350 0 0 {name=MKA l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -60 2320 0 1 {name=l305 lab=K}
C {lab_pin.sym} -60 2380 0 1 {name=l306 lab=VSS}
C {lab_pin.sym} -100 2350 0 0 {name=l307 lab=OUTP}
C {lab_pin.sym} -60 2350 0 1 {name=l308 lab=VSS}
T {holds K low from an output 0.1 V below VCM at slow_cold} -40 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 2350 0 0 {name=MKB l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 2320 0 1 {name=l309 lab=K}
C {lab_pin.sym} 360 2380 0 1 {name=l310 lab=VSS}
C {lab_pin.sym} 320 2350 0 0 {name=l311 lab=OUTN}
C {lab_pin.sym} 360 2350 0 1 {name=l312 lab=VSS}
T {as MKA, for the other output} 380 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 2350 0 0 {name=MDP l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 2320 0 1 {name=l313 lab=XP}
C {lab_pin.sym} 780 2380 0 1 {name=l314 lab=VSS}
C {lab_pin.sym} 740 2350 0 0 {name=l315 lab=K}
C {lab_pin.sym} 780 2350 0 1 {name=l316 lab=VSS}
T {start-up sink, off with K at ground} 800 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 2350 0 0 {name=MDQ l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 2320 0 1 {name=l317 lab=XN}
C {lab_pin.sym} 1200 2380 0 1 {name=l318 lab=VSS}
C {lab_pin.sym} 1160 2350 0 0 {name=l319 lab=K}
C {lab_pin.sym} 1200 2350 0 1 {name=l320 lab=VSS}
T {start-up sink, matched to MDP} 1220 2390 0 0 0.2 0.2 {}
