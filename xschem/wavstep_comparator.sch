v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -600 40 0 0 {name=p2 lab=INN}
C {ipin.sym} -600 80 0 0 {name=p3 lab=REFP}
C {ipin.sym} -600 120 0 0 {name=p4 lab=REFN}
C {ipin.sym} -600 160 0 0 {name=p5 lab=CLK}
C {opin.sym} 1800 200 0 0 {name=p6 lab=OUT}
C {opin.sym} 1800 240 0 0 {name=p7 lab=OUT_B}
C {iopin.sym} 1800 280 0 0 {name=p8 lab=VDDA}
C {iopin.sym} 1800 320 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MINP l=0.8u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l1 lab=DRAIN_LEFT}
C {lab_pin.sym} -20 600 0 0 {name=l2 lab=INP}
C {lab_pin.sym} 20 630 0 1 {name=l3 lab=TAIL}
C {lab_pin.sym} 20 600 0 1 {name=l4 lab=VSS}
T {x2 pair, W*L = 3.2 um2 for 2.2 mV sigma Vt} 60 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MREFN l=0.8u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l5 lab=DRAIN_LEFT}
C {lab_pin.sym} -20 800 0 0 {name=l6 lab=REFN}
C {lab_pin.sym} 20 830 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 20 800 0 1 {name=l8 lab=VSS}
T {ladder pair, a copy of the x2 pair so the threshold is exact} 60 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MINN l=0.8u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l9 lab=DRAIN_RIGHT}
C {lab_pin.sym} 380 600 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 420 630 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 420 600 0 1 {name=l12 lab=VSS}
T {x2 pair, W*L = 3.2 um2 for 2.2 mV sigma Vt} 460 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=MREFP l=0.8u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l13 lab=DRAIN_RIGHT}
C {lab_pin.sym} 380 800 0 0 {name=l14 lab=REFP}
C {lab_pin.sym} 420 830 0 1 {name=l15 lab=TAIL}
C {lab_pin.sym} 420 800 0 1 {name=l16 lab=VSS}
T {ladder pair, a copy of the x2 pair so the threshold is exact} 460 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=MTAIL l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=l17 lab=TAIL}
C {lab_pin.sym} 180 1000 0 0 {name=l18 lab=CLK}
C {lab_pin.sym} 220 1030 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 220 1000 0 1 {name=l20 lab=VSS}
T {minimum L, wide so the tail drops fast} 260 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNLEFT l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l21 lab=REGEN_LEFT}
C {lab_pin.sym} -20 400 0 0 {name=l22 lab=REGEN_RIGHT}
C {lab_pin.sym} 20 430 0 1 {name=l23 lab=DRAIN_LEFT}
C {lab_pin.sym} 20 400 0 1 {name=l24 lab=VSS}
T {L = 0.2u to keep its mismatch small after the input gain} 60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MNRIGHT l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l25 lab=REGEN_RIGHT}
C {lab_pin.sym} 380 400 0 0 {name=l26 lab=REGEN_LEFT}
C {lab_pin.sym} 420 430 0 1 {name=l27 lab=DRAIN_RIGHT}
C {lab_pin.sym} 420 400 0 1 {name=l28 lab=VSS}
T {L = 0.2u to keep its mismatch small after the input gain} 460 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPLEFT l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l29 lab=VDDA}
C {lab_pin.sym} -20 200 0 0 {name=l30 lab=REGEN_RIGHT}
C {lab_pin.sym} 20 230 0 1 {name=l31 lab=REGEN_LEFT}
C {lab_pin.sym} 20 200 0 1 {name=l32 lab=VDDA}
T {L = 0.2u, sized with the NMOS for regeneration} 60 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MPRIGHT l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l33 lab=VDDA}
C {lab_pin.sym} 380 200 0 0 {name=l34 lab=REGEN_LEFT}
C {lab_pin.sym} 420 230 0 1 {name=l35 lab=REGEN_RIGHT}
C {lab_pin.sym} 420 200 0 1 {name=l36 lab=VDDA}
T {L = 0.2u, sized with the NMOS for regeneration} 460 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 200 0 0 {name=MCLEARLEFT l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 170 0 1 {name=l37 lab=VDDA}
C {lab_pin.sym} -420 200 0 0 {name=l38 lab=CLK}
C {lab_pin.sym} -380 230 0 1 {name=l39 lab=REGEN_LEFT}
C {lab_pin.sym} -380 200 0 1 {name=l40 lab=VDDA}
T {small, 28 ns of reset leaves ample time} -340 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MCLEARRIGHT l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l41 lab=VDDA}
C {lab_pin.sym} 780 200 0 0 {name=l42 lab=CLK}
C {lab_pin.sym} 820 230 0 1 {name=l43 lab=REGEN_RIGHT}
C {lab_pin.sym} 820 200 0 1 {name=l44 lab=VDDA}
T {small, 28 ns of reset leaves ample time} 860 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 400 0 0 {name=MCLEARDRAINLEFT l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 370 0 1 {name=l45 lab=VDDA}
C {lab_pin.sym} -420 400 0 0 {name=l46 lab=CLK}
C {lab_pin.sym} -380 430 0 1 {name=l47 lab=DRAIN_LEFT}
C {lab_pin.sym} -380 400 0 1 {name=l48 lab=VDDA}
T {small, 28 ns of reset leaves ample time} -340 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=MCLEARDRAINRIGHT l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l49 lab=VDDA}
C {lab_pin.sym} 780 400 0 0 {name=l50 lab=CLK}
C {lab_pin.sym} 820 430 0 1 {name=l51 lab=DRAIN_RIGHT}
C {lab_pin.sym} 820 400 0 1 {name=l52 lab=VDDA}
T {small, 28 ns of reset leaves ample time} 860 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 1000 0 0 {name=MCLEARTAIL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 970 0 1 {name=l53 lab=VDDA}
C {lab_pin.sym} -420 1000 0 0 {name=l54 lab=CLK}
C {lab_pin.sym} -380 1030 0 1 {name=l55 lab=TAIL}
C {lab_pin.sym} -380 1000 0 1 {name=l56 lab=VDDA}
T {the tail too is reset, or its charge recalls the last x2} -340 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -200 0 0 {name=MPBUFFERHIGH l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -230 0 1 {name=l57 lab=VDDA}
C {lab_pin.sym} 1080 -200 0 0 {name=l58 lab=REGEN_LEFT}
C {lab_pin.sym} 1120 -170 0 1 {name=l59 lab=SET_HIGH}
C {lab_pin.sym} 1120 -200 0 1 {name=l60 lab=VDDA}
T {small, equal load on both regeneration nodes} 1160 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=MNBUFFERHIGH l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l61 lab=SET_HIGH}
C {lab_pin.sym} 1080 0 0 0 {name=l62 lab=REGEN_LEFT}
C {lab_pin.sym} 1120 30 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1120 0 0 1 {name=l64 lab=VSS}
T {small, equal load on both regeneration nodes} 1160 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -200 0 0 {name=MPBUFFERLOW l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 1 {name=l65 lab=VDDA}
C {lab_pin.sym} 1380 -200 0 0 {name=l66 lab=REGEN_RIGHT}
C {lab_pin.sym} 1420 -170 0 1 {name=l67 lab=SET_LOW}
C {lab_pin.sym} 1420 -200 0 1 {name=l68 lab=VDDA}
T {small, equal load on both regeneration nodes} 1460 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MNBUFFERLOW l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l69 lab=SET_LOW}
C {lab_pin.sym} 1380 0 0 0 {name=l70 lab=REGEN_RIGHT}
C {lab_pin.sym} 1420 30 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1420 0 0 1 {name=l72 lab=VSS}
T {small, equal load on both regeneration nodes} 1460 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 200 0 0 {name=MPHOLDA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 170 0 1 {name=l73 lab=VDDA}
C {lab_pin.sym} 1080 200 0 0 {name=l74 lab=HOLD_B}
C {lab_pin.sym} 1120 230 0 1 {name=l75 lab=STACK_HIGH}
C {lab_pin.sym} 1120 200 0 1 {name=l76 lab=VDDA}
T {series pair at twice the NMOS width} 1160 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 400 0 0 {name=MPHOLDB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 370 0 1 {name=l77 lab=STACK_HIGH}
C {lab_pin.sym} 1080 400 0 0 {name=l78 lab=SET_LOW}
C {lab_pin.sym} 1120 430 0 1 {name=l79 lab=HOLD}
C {lab_pin.sym} 1120 400 0 1 {name=l80 lab=VDDA}
T {series pair at twice the NMOS width} 1160 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 600 0 0 {name=MNHOLDA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 570 0 1 {name=l81 lab=HOLD}
C {lab_pin.sym} 1080 600 0 0 {name=l82 lab=SET_LOW}
C {lab_pin.sym} 1120 630 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1120 600 0 1 {name=l84 lab=VSS}
T {minimum L, SR latch} 1160 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 600 0 0 {name=MNHOLDB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 570 0 1 {name=l85 lab=HOLD}
C {lab_pin.sym} 1230 600 0 0 {name=l86 lab=HOLD_B}
C {lab_pin.sym} 1270 630 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1270 600 0 1 {name=l88 lab=VSS}
T {minimum L, SR latch} 1310 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=MPHOLDBA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l89 lab=VDDA}
C {lab_pin.sym} 1380 200 0 0 {name=l90 lab=HOLD}
C {lab_pin.sym} 1420 230 0 1 {name=l91 lab=STACK_LOW}
C {lab_pin.sym} 1420 200 0 1 {name=l92 lab=VDDA}
T {series pair at twice the NMOS width} 1460 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=MPHOLDBB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l93 lab=STACK_LOW}
C {lab_pin.sym} 1380 400 0 0 {name=l94 lab=SET_HIGH}
C {lab_pin.sym} 1420 430 0 1 {name=l95 lab=HOLD_B}
C {lab_pin.sym} 1420 400 0 1 {name=l96 lab=VDDA}
T {series pair at twice the NMOS width} 1460 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=MNHOLDBA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=l97 lab=HOLD_B}
C {lab_pin.sym} 1380 600 0 0 {name=l98 lab=SET_HIGH}
C {lab_pin.sym} 1420 630 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 1420 600 0 1 {name=l100 lab=VSS}
T {minimum L, SR latch} 1460 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 600 0 0 {name=MNHOLDBB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1570 570 0 1 {name=l101 lab=HOLD_B}
C {lab_pin.sym} 1530 600 0 0 {name=l102 lab=HOLD}
C {lab_pin.sym} 1570 630 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 1570 600 0 1 {name=l104 lab=VSS}
T {minimum L, SR latch} 1610 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 800 0 0 {name=MPOUT l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 770 0 1 {name=l105 lab=VDDA}
C {lab_pin.sym} 1080 800 0 0 {name=l106 lab=HOLD_B}
C {lab_pin.sym} 1120 830 0 1 {name=l107 lab=OUT}
C {lab_pin.sym} 1120 800 0 1 {name=l108 lab=VDDA}
T {drives 20 fF of DAC driver inputs in 100 ps} 1160 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1000 0 0 {name=MNOUT l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 970 0 1 {name=l109 lab=OUT}
C {lab_pin.sym} 1080 1000 0 0 {name=l110 lab=HOLD_B}
C {lab_pin.sym} 1120 1030 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1120 1000 0 1 {name=l112 lab=VSS}
T {drives 20 fF of DAC driver inputs in 100 ps} 1160 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 800 0 0 {name=MPOUTB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 770 0 1 {name=l113 lab=VDDA}
C {lab_pin.sym} 1380 800 0 0 {name=l114 lab=HOLD}
C {lab_pin.sym} 1420 830 0 1 {name=l115 lab=OUT_B}
C {lab_pin.sym} 1420 800 0 1 {name=l116 lab=VDDA}
T {drives 20 fF of DAC driver inputs in 100 ps} 1460 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1000 0 0 {name=MNOUTB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 970 0 1 {name=l117 lab=OUT_B}
C {lab_pin.sym} 1380 1000 0 0 {name=l118 lab=HOLD}
C {lab_pin.sym} 1420 1030 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 1420 1000 0 1 {name=l120 lab=VSS}
T {drives 20 fF of DAC driver inputs in 100 ps} 1460 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -400 1300 0 0 {name=CWIRE1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} -400 1270 0 1 {name=l121 lab=TAIL}
C {lab_pin.sym} -400 1330 0 1 {name=l122 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -250 1300 0 0 {name=CWIRE2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -250 1270 0 1 {name=l123 lab=DRAIN_LEFT}
C {lab_pin.sym} -250 1330 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -100 1300 0 0 {name=CWIRE3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -100 1270 0 1 {name=l125 lab=DRAIN_RIGHT}
C {lab_pin.sym} -100 1330 0 1 {name=l126 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 50 1300 0 0 {name=CWIRE4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 50 1270 0 1 {name=l127 lab=REGEN_LEFT}
C {lab_pin.sym} 50 1330 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 1300 0 0 {name=CWIRE5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 200 1270 0 1 {name=l129 lab=REGEN_RIGHT}
C {lab_pin.sym} 200 1330 0 1 {name=l130 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 350 1300 0 0 {name=CWIRE6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 350 1270 0 1 {name=l131 lab=SET_HIGH}
C {lab_pin.sym} 350 1330 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 500 1300 0 0 {name=CWIRE7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 500 1270 0 1 {name=l133 lab=SET_LOW}
C {lab_pin.sym} 500 1330 0 1 {name=l134 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 650 1300 0 0 {name=CWIRE8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 650 1270 0 1 {name=l135 lab=HOLD}
C {lab_pin.sym} 650 1330 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 1300 0 0 {name=CWIRE9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 1270 0 1 {name=l137 lab=HOLD_B}
C {lab_pin.sym} 800 1330 0 1 {name=l138 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 950 1300 0 0 {name=CWIRE10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 950 1270 0 1 {name=l139 lab=OUT}
C {lab_pin.sym} 950 1330 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 1300 0 0 {name=CWIRE11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1100 1270 0 1 {name=l141 lab=OUT_B}
C {lab_pin.sym} 1100 1330 0 1 {name=l142 lab=VSS}
T {estimated wire loads} -400 1220 0 0 0.2 0.2 {}
