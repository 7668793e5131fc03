v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 40 0 0 {name=p1 lab=D1}
C {ipin.sym} -600 80 0 0 {name=p2 lab=D2}
C {ipin.sym} -600 120 0 0 {name=p3 lab=D3}
C {ipin.sym} -600 160 0 0 {name=p4 lab=D4}
C {ipin.sym} -600 200 0 0 {name=p5 lab=D5}
C {ipin.sym} -600 240 0 0 {name=p6 lab=D6}
C {ipin.sym} -600 280 0 0 {name=p7 lab=D7}
C {ipin.sym} -600 320 0 0 {name=p8 lab=DACFORCE}
C {ipin.sym} -600 360 0 0 {name=p9 lab=DACFORCEVAL}
C {ipin.sym} -600 400 0 0 {name=p10 lab=PHI2}
C {ipin.sym} -600 440 0 0 {name=p11 lab=PHI2_B}
C {opin.sym} -800 480 0 0 {name=p12 lab=PUPB1}
C {opin.sym} -800 520 0 0 {name=p13 lab=PDN1}
C {opin.sym} -800 560 0 0 {name=p14 lab=NUPB1}
C {opin.sym} -800 600 0 0 {name=p15 lab=NDN1}
C {opin.sym} -800 640 0 0 {name=p16 lab=PUPB2}
C {opin.sym} -800 680 0 0 {name=p17 lab=PDN2}
C {opin.sym} -800 720 0 0 {name=p18 lab=NUPB2}
C {opin.sym} -800 760 0 0 {name=p19 lab=NDN2}
C {opin.sym} -800 800 0 0 {name=p20 lab=PUPB3}
C {opin.sym} -800 840 0 0 {name=p21 lab=PDN3}
C {opin.sym} -800 880 0 0 {name=p22 lab=NUPB3}
C {opin.sym} -800 920 0 0 {name=p23 lab=NDN3}
C {opin.sym} -800 960 0 0 {name=p24 lab=PUPB4}
C {opin.sym} -800 1000 0 0 {name=p25 lab=PDN4}
C {opin.sym} -800 1040 0 0 {name=p26 lab=NUPB4}
C {opin.sym} -800 1080 0 0 {name=p27 lab=NDN4}
C {opin.sym} -800 1120 0 0 {name=p28 lab=PUPB5}
C {opin.sym} -800 1160 0 0 {name=p29 lab=PDN5}
C {opin.sym} -800 1200 0 0 {name=p30 lab=NUPB5}
C {opin.sym} -800 1240 0 0 {name=p31 lab=NDN5}
C {opin.sym} -800 1280 0 0 {name=p32 lab=PUPB6}
C {opin.sym} -800 1320 0 0 {name=p33 lab=PDN6}
C {opin.sym} -800 1360 0 0 {name=p34 lab=NUPB6}
C {opin.sym} -800 1400 0 0 {name=p35 lab=NDN6}
C {opin.sym} -800 1440 0 0 {name=p36 lab=PUPB7}
C {opin.sym} -800 1480 0 0 {name=p37 lab=PDN7}
C {opin.sym} -800 1520 0 0 {name=p38 lab=NUPB7}
C {opin.sym} -800 1560 0 0 {name=p39 lab=NDN7}
C {iopin.sym} -600 1600 0 0 {name=p40 lab=VDDA}
C {iopin.sym} -600 1640 0 0 {name=p41 lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -400 -400 0 0 {name=xforcen VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -440 -400 0 0 {name=l1 lab=DACFORCE}
C {lab_pin.sym} -360 -400 0 1 {name=l2 lab=FORCEN}
T {forced decisions: bits 1 to 3 high, bits 5 to 7 low, bit 4 from DACFORCEVAL} -350 -440 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 1000 0 0 0 {name=xeffective1 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 940 -20 0 0 {name=l3 lab=D1}
C {lab_pin.sym} 940 20 0 0 {name=l4 lab=DACFORCE}
C {lab_pin.sym} 1060 0 0 1 {name=l5 lab=E1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 0 0 0 {name=xcomplement1 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1160 0 0 0 {name=l6 lab=E1}
C {lab_pin.sym} 1240 0 0 1 {name=l7 lab=EB1}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1000 200 0 0 {name=xpup1 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 940 180 0 0 {name=l8 lab=PHI2}
C {lab_pin.sym} 940 220 0 0 {name=l9 lab=E1}
C {lab_pin.sym} 1060 200 0 1 {name=l10 lab=PUPB1}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1200 200 0 0 {name=xpdn1 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1140 180 0 0 {name=l11 lab=PHI2_B}
C {lab_pin.sym} 1140 220 0 0 {name=l12 lab=E1}
C {lab_pin.sym} 1260 200 0 1 {name=l13 lab=PDN1}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1400 200 0 0 {name=xnup1 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1340 180 0 0 {name=l14 lab=PHI2}
C {lab_pin.sym} 1340 220 0 0 {name=l15 lab=EB1}
C {lab_pin.sym} 1460 200 0 1 {name=l16 lab=NUPB1}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1600 200 0 0 {name=xndn1 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1540 180 0 0 {name=l17 lab=PHI2_B}
C {lab_pin.sym} 1540 220 0 0 {name=l18 lab=EB1}
C {lab_pin.sym} 1660 200 0 1 {name=l19 lab=NDN1}
C {sg13g2_pr/cap_cpara.sym} 1000 400 0 0 {name=CWPUPB1 model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 1000 370 0 1 {name=l20 lab=PUPB1}
C {lab_pin.sym} 1000 430 0 1 {name=l21 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 400 0 0 {name=CWPDN1 model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 1200 370 0 1 {name=l22 lab=PDN1}
C {lab_pin.sym} 1200 430 0 1 {name=l23 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 400 0 0 {name=CWNUPB1 model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 1400 370 0 1 {name=l24 lab=NUPB1}
C {lab_pin.sym} 1400 430 0 1 {name=l25 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 400 0 0 {name=CWNDN1 model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 1600 370 0 1 {name=l26 lab=NDN1}
C {lab_pin.sym} 1600 430 0 1 {name=l27 lab=VSS}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 2000 0 0 0 {name=xeffective2 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1940 -20 0 0 {name=l28 lab=D2}
C {lab_pin.sym} 1940 20 0 0 {name=l29 lab=DACFORCE}
C {lab_pin.sym} 2060 0 0 1 {name=l30 lab=E2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2200 0 0 0 {name=xcomplement2 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2160 0 0 0 {name=l31 lab=E2}
C {lab_pin.sym} 2240 0 0 1 {name=l32 lab=EB2}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2000 200 0 0 {name=xpup2 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1940 180 0 0 {name=l33 lab=PHI2}
C {lab_pin.sym} 1940 220 0 0 {name=l34 lab=E2}
C {lab_pin.sym} 2060 200 0 1 {name=l35 lab=PUPB2}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2200 200 0 0 {name=xpdn2 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2140 180 0 0 {name=l36 lab=PHI2_B}
C {lab_pin.sym} 2140 220 0 0 {name=l37 lab=E2}
C {lab_pin.sym} 2260 200 0 1 {name=l38 lab=PDN2}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2400 200 0 0 {name=xnup2 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2340 180 0 0 {name=l39 lab=PHI2}
C {lab_pin.sym} 2340 220 0 0 {name=l40 lab=EB2}
C {lab_pin.sym} 2460 200 0 1 {name=l41 lab=NUPB2}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2600 200 0 0 {name=xndn2 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2540 180 0 0 {name=l42 lab=PHI2_B}
C {lab_pin.sym} 2540 220 0 0 {name=l43 lab=EB2}
C {lab_pin.sym} 2660 200 0 1 {name=l44 lab=NDN2}
C {sg13g2_pr/cap_cpara.sym} 2000 400 0 0 {name=CWPUPB2 model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 2000 370 0 1 {name=l45 lab=PUPB2}
C {lab_pin.sym} 2000 430 0 1 {name=l46 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2200 400 0 0 {name=CWPDN2 model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 2200 370 0 1 {name=l47 lab=PDN2}
C {lab_pin.sym} 2200 430 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2400 400 0 0 {name=CWNUPB2 model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 2400 370 0 1 {name=l49 lab=NUPB2}
C {lab_pin.sym} 2400 430 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2600 400 0 0 {name=CWNDN2 model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 2600 370 0 1 {name=l51 lab=NDN2}
C {lab_pin.sym} 2600 430 0 1 {name=l52 lab=VSS}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 3000 0 0 0 {name=xeffective3 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2940 -20 0 0 {name=l53 lab=D3}
C {lab_pin.sym} 2940 20 0 0 {name=l54 lab=DACFORCE}
C {lab_pin.sym} 3060 0 0 1 {name=l55 lab=E3}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3200 0 0 0 {name=xcomplement3 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 3160 0 0 0 {name=l56 lab=E3}
C {lab_pin.sym} 3240 0 0 1 {name=l57 lab=EB3}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 3000 200 0 0 {name=xpup3 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2940 180 0 0 {name=l58 lab=PHI2}
C {lab_pin.sym} 2940 220 0 0 {name=l59 lab=E3}
C {lab_pin.sym} 3060 200 0 1 {name=l60 lab=PUPB3}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 3200 200 0 0 {name=xpdn3 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 3140 180 0 0 {name=l61 lab=PHI2_B}
C {lab_pin.sym} 3140 220 0 0 {name=l62 lab=E3}
C {lab_pin.sym} 3260 200 0 1 {name=l63 lab=PDN3}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 3400 200 0 0 {name=xnup3 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 3340 180 0 0 {name=l64 lab=PHI2}
C {lab_pin.sym} 3340 220 0 0 {name=l65 lab=EB3}
C {lab_pin.sym} 3460 200 0 1 {name=l66 lab=NUPB3}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 3600 200 0 0 {name=xndn3 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 3540 180 0 0 {name=l67 lab=PHI2_B}
C {lab_pin.sym} 3540 220 0 0 {name=l68 lab=EB3}
C {lab_pin.sym} 3660 200 0 1 {name=l69 lab=NDN3}
C {sg13g2_pr/cap_cpara.sym} 3000 400 0 0 {name=CWPUPB3 model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 3000 370 0 1 {name=l70 lab=PUPB3}
C {lab_pin.sym} 3000 430 0 1 {name=l71 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3200 400 0 0 {name=CWPDN3 model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 3200 370 0 1 {name=l72 lab=PDN3}
C {lab_pin.sym} 3200 430 0 1 {name=l73 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3400 400 0 0 {name=CWNUPB3 model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 3400 370 0 1 {name=l74 lab=NUPB3}
C {lab_pin.sym} 3400 430 0 1 {name=l75 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3600 400 0 0 {name=CWNDN3 model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 3600 370 0 1 {name=l76 lab=NDN3}
C {lab_pin.sym} 3600 430 0 1 {name=l77 lab=VSS}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 4000 0 0 0 {name=xeffective4 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 3960 -20 0 0 {name=l78 lab=D4}
C {lab_pin.sym} 3960 20 0 0 {name=l79 lab=DACFORCEVAL}
C {lab_pin.sym} 3960 60 0 0 {name=l80 lab=DACFORCE}
C {lab_pin.sym} 4040 0 0 1 {name=l81 lab=E4}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 4200 0 0 0 {name=xcomplement4 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 4160 0 0 0 {name=l82 lab=E4}
C {lab_pin.sym} 4240 0 0 1 {name=l83 lab=EB4}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 4000 200 0 0 {name=xpup4 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 3940 180 0 0 {name=l84 lab=PHI2}
C {lab_pin.sym} 3940 220 0 0 {name=l85 lab=E4}
C {lab_pin.sym} 4060 200 0 1 {name=l86 lab=PUPB4}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 4200 200 0 0 {name=xpdn4 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 4140 180 0 0 {name=l87 lab=PHI2_B}
C {lab_pin.sym} 4140 220 0 0 {name=l88 lab=E4}
C {lab_pin.sym} 4260 200 0 1 {name=l89 lab=PDN4}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 4400 200 0 0 {name=xnup4 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 4340 180 0 0 {name=l90 lab=PHI2}
C {lab_pin.sym} 4340 220 0 0 {name=l91 lab=EB4}
C {lab_pin.sym} 4460 200 0 1 {name=l92 lab=NUPB4}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 4600 200 0 0 {name=xndn4 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 4540 180 0 0 {name=l93 lab=PHI2_B}
C {lab_pin.sym} 4540 220 0 0 {name=l94 lab=EB4}
C {lab_pin.sym} 4660 200 0 1 {name=l95 lab=NDN4}
C {sg13g2_pr/cap_cpara.sym} 4000 400 0 0 {name=CWPUPB4 model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 4000 370 0 1 {name=l96 lab=PUPB4}
C {lab_pin.sym} 4000 430 0 1 {name=l97 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4200 400 0 0 {name=CWPDN4 model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 4200 370 0 1 {name=l98 lab=PDN4}
C {lab_pin.sym} 4200 430 0 1 {name=l99 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4400 400 0 0 {name=CWNUPB4 model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 4400 370 0 1 {name=l100 lab=NUPB4}
C {lab_pin.sym} 4400 430 0 1 {name=l101 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4600 400 0 0 {name=CWNDN4 model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 4600 370 0 1 {name=l102 lab=NDN4}
C {lab_pin.sym} 4600 430 0 1 {name=l103 lab=VSS}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 5000 0 0 0 {name=xeffective5 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 4940 -20 0 0 {name=l104 lab=D5}
C {lab_pin.sym} 4940 20 0 0 {name=l105 lab=FORCEN}
C {lab_pin.sym} 5060 0 0 1 {name=l106 lab=E5}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 5200 0 0 0 {name=xcomplement5 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 5160 0 0 0 {name=l107 lab=E5}
C {lab_pin.sym} 5240 0 0 1 {name=l108 lab=EB5}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 5000 200 0 0 {name=xpup5 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 4940 180 0 0 {name=l109 lab=PHI2}
C {lab_pin.sym} 4940 220 0 0 {name=l110 lab=E5}
C {lab_pin.sym} 5060 200 0 1 {name=l111 lab=PUPB5}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 5200 200 0 0 {name=xpdn5 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 5140 180 0 0 {name=l112 lab=PHI2_B}
C {lab_pin.sym} 5140 220 0 0 {name=l113 lab=E5}
C {lab_pin.sym} 5260 200 0 1 {name=l114 lab=PDN5}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 5400 200 0 0 {name=xnup5 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 5340 180 0 0 {name=l115 lab=PHI2}
C {lab_pin.sym} 5340 220 0 0 {name=l116 lab=EB5}
C {lab_pin.sym} 5460 200 0 1 {name=l117 lab=NUPB5}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 5600 200 0 0 {name=xndn5 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 5540 180 0 0 {name=l118 lab=PHI2_B}
C {lab_pin.sym} 5540 220 0 0 {name=l119 lab=EB5}
C {lab_pin.sym} 5660 200 0 1 {name=l120 lab=NDN5}
C {sg13g2_pr/cap_cpara.sym} 5000 400 0 0 {name=CWPUPB5 model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 5000 370 0 1 {name=l121 lab=PUPB5}
C {lab_pin.sym} 5000 430 0 1 {name=l122 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 5200 400 0 0 {name=CWPDN5 model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 5200 370 0 1 {name=l123 lab=PDN5}
C {lab_pin.sym} 5200 430 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 5400 400 0 0 {name=CWNUPB5 model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 5400 370 0 1 {name=l125 lab=NUPB5}
C {lab_pin.sym} 5400 430 0 1 {name=l126 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 5600 400 0 0 {name=CWNDN5 model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 5600 370 0 1 {name=l127 lab=NDN5}
C {lab_pin.sym} 5600 430 0 1 {name=l128 lab=VSS}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 6000 0 0 0 {name=xeffective6 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 5940 -20 0 0 {name=l129 lab=D6}
C {lab_pin.sym} 5940 20 0 0 {name=l130 lab=FORCEN}
C {lab_pin.sym} 6060 0 0 1 {name=l131 lab=E6}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 6200 0 0 0 {name=xcomplement6 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 6160 0 0 0 {name=l132 lab=E6}
C {lab_pin.sym} 6240 0 0 1 {name=l133 lab=EB6}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 6000 200 0 0 {name=xpup6 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 5940 180 0 0 {name=l134 lab=PHI2}
C {lab_pin.sym} 5940 220 0 0 {name=l135 lab=E6}
C {lab_pin.sym} 6060 200 0 1 {name=l136 lab=PUPB6}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 6200 200 0 0 {name=xpdn6 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 6140 180 0 0 {name=l137 lab=PHI2_B}
C {lab_pin.sym} 6140 220 0 0 {name=l138 lab=E6}
C {lab_pin.sym} 6260 200 0 1 {name=l139 lab=PDN6}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 6400 200 0 0 {name=xnup6 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 6340 180 0 0 {name=l140 lab=PHI2}
C {lab_pin.sym} 6340 220 0 0 {name=l141 lab=EB6}
C {lab_pin.sym} 6460 200 0 1 {name=l142 lab=NUPB6}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 6600 200 0 0 {name=xndn6 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 6540 180 0 0 {name=l143 lab=PHI2_B}
C {lab_pin.sym} 6540 220 0 0 {name=l144 lab=EB6}
C {lab_pin.sym} 6660 200 0 1 {name=l145 lab=NDN6}
C {sg13g2_pr/cap_cpara.sym} 6000 400 0 0 {name=CWPUPB6 model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 6000 370 0 1 {name=l146 lab=PUPB6}
C {lab_pin.sym} 6000 430 0 1 {name=l147 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 6200 400 0 0 {name=CWPDN6 model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 6200 370 0 1 {name=l148 lab=PDN6}
C {lab_pin.sym} 6200 430 0 1 {name=l149 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 6400 400 0 0 {name=CWNUPB6 model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 6400 370 0 1 {name=l150 lab=NUPB6}
C {lab_pin.sym} 6400 430 0 1 {name=l151 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 6600 400 0 0 {name=CWNDN6 model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 6600 370 0 1 {name=l152 lab=NDN6}
C {lab_pin.sym} 6600 430 0 1 {name=l153 lab=VSS}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 7000 0 0 0 {name=xeffective7 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 6940 -20 0 0 {name=l154 lab=D7}
C {lab_pin.sym} 6940 20 0 0 {name=l155 lab=FORCEN}
C {lab_pin.sym} 7060 0 0 1 {name=l156 lab=E7}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 7200 0 0 0 {name=xcomplement7 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 7160 0 0 0 {name=l157 lab=E7}
C {lab_pin.sym} 7240 0 0 1 {name=l158 lab=EB7}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 7000 200 0 0 {name=xpup7 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 6940 180 0 0 {name=l159 lab=PHI2}
C {lab_pin.sym} 6940 220 0 0 {name=l160 lab=E7}
C {lab_pin.sym} 7060 200 0 1 {name=l161 lab=PUPB7}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 7200 200 0 0 {name=xpdn7 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 7140 180 0 0 {name=l162 lab=PHI2_B}
C {lab_pin.sym} 7140 220 0 0 {name=l163 lab=E7}
C {lab_pin.sym} 7260 200 0 1 {name=l164 lab=PDN7}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 7400 200 0 0 {name=xnup7 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 7340 180 0 0 {name=l165 lab=PHI2}
C {lab_pin.sym} 7340 220 0 0 {name=l166 lab=EB7}
C {lab_pin.sym} 7460 200 0 1 {name=l167 lab=NUPB7}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 7600 200 0 0 {name=xndn7 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 7540 180 0 0 {name=l168 lab=PHI2_B}
C {lab_pin.sym} 7540 220 0 0 {name=l169 lab=EB7}
C {lab_pin.sym} 7660 200 0 1 {name=l170 lab=NDN7}
C {sg13g2_pr/cap_cpara.sym} 7000 400 0 0 {name=CWPUPB7 model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 7000 370 0 1 {name=l171 lab=PUPB7}
C {lab_pin.sym} 7000 430 0 1 {name=l172 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 7200 400 0 0 {name=CWPDN7 model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 7200 370 0 1 {name=l173 lab=PDN7}
C {lab_pin.sym} 7200 430 0 1 {name=l174 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 7400 400 0 0 {name=CWNUPB7 model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 7400 370 0 1 {name=l175 lab=NUPB7}
C {lab_pin.sym} 7400 430 0 1 {name=l176 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 7600 400 0 0 {name=CWNDN7 model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 7600 370 0 1 {name=l177 lab=NDN7}
C {lab_pin.sym} 7600 430 0 1 {name=l178 lab=VSS}
T {select lines follow the code only while phase 2 is high, kit gates of drive 1 for about 30 fF each} 1000 160 0 0 0.2 0.2 {}
T {wire to the switches of both DACs} 1000 460 0 0 0.2 0.2 {}
