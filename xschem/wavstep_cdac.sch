v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 40 0 0 {name=p1 lab=SUMP}
C {iopin.sym} -600 80 0 0 {name=p2 lab=SUMN}
C {iopin.sym} -600 120 0 0 {name=p3 lab=VCM}
C {iopin.sym} -600 160 0 0 {name=p4 lab=VREFP}
C {iopin.sym} -600 200 0 0 {name=p5 lab=VREFN}
C {ipin.sym} -600 240 0 0 {name=p6 lab=D1}
C {ipin.sym} -600 280 0 0 {name=p7 lab=D2}
C {ipin.sym} -600 320 0 0 {name=p8 lab=D3}
C {ipin.sym} -600 360 0 0 {name=p9 lab=D4}
C {ipin.sym} -600 400 0 0 {name=p10 lab=D5}
C {ipin.sym} -600 440 0 0 {name=p11 lab=D6}
C {ipin.sym} -600 480 0 0 {name=p12 lab=D7}
C {ipin.sym} -600 520 0 0 {name=p13 lab=DACFORCE}
C {ipin.sym} -600 560 0 0 {name=p14 lab=DACFORCEVAL}
C {ipin.sym} -600 600 0 0 {name=p15 lab=PHI2}
C {ipin.sym} -600 640 0 0 {name=p16 lab=PHI2_B}
C {ipin.sym} -600 680 0 0 {name=p17 lab=TOPCM}
C {ipin.sym} -600 720 0 0 {name=p18 lab=TOPCM_B}
C {ipin.sym} -600 760 0 0 {name=p19 lab=TOPSUM}
C {ipin.sym} -600 800 0 0 {name=p20 lab=TOPSUM_B}
C {iopin.sym} -600 840 0 0 {name=p21 lab=VDDA}
C {iopin.sym} -600 880 0 0 {name=p22 lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -400 -400 0 0 {name=xforcen VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -440 -400 0 0 {name=l1 lab=DACFORCE}
C {lab_pin.sym} -360 -400 0 1 {name=l2 lab=FORCEN}
T {forced decisions: bits 1 to 3 high, 5 to 7 low, bit 4 from DACFORCEVAL} -350 -440 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 1400 -400 0 0 {name=xe1 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1340 -420 0 0 {name=l3 lab=D1}
C {lab_pin.sym} 1340 -380 0 0 {name=l4 lab=DACFORCE}
C {lab_pin.sym} 1460 -400 0 1 {name=l5 lab=E1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 -400 0 0 {name=xeb1 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1560 -400 0 0 {name=l6 lab=E1}
C {lab_pin.sym} 1640 -400 0 1 {name=l7 lab=EB1}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1400 -200 0 0 {name=xpp1 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1340 -220 0 0 {name=l8 lab=PHI2}
C {lab_pin.sym} 1340 -180 0 0 {name=l9 lab=E1}
C {lab_pin.sym} 1460 -200 0 1 {name=l10 lab=PUPB1}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1600 -200 0 0 {name=xpn1 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1540 -220 0 0 {name=l11 lab=PHI2_B}
C {lab_pin.sym} 1540 -180 0 0 {name=l12 lab=E1}
C {lab_pin.sym} 1660 -200 0 1 {name=l13 lab=PDN1}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1800 -200 0 0 {name=xnp1 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1740 -220 0 0 {name=l14 lab=PHI2}
C {lab_pin.sym} 1740 -180 0 0 {name=l15 lab=EB1}
C {lab_pin.sym} 1860 -200 0 1 {name=l16 lab=NUPB1}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2000 -200 0 0 {name=xnn1 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1940 -220 0 0 {name=l17 lab=PHI2_B}
C {lab_pin.sym} 1940 -180 0 0 {name=l18 lab=EB1}
C {lab_pin.sym} 2060 -200 0 1 {name=l19 lab=NDN1}
T {unit drivers: bottom plates follow the code only while phase 2 is high} 1400 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MRP1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 1 {name=l20 lab=VREFP}
C {lab_pin.sym} 1380 0 0 0 {name=l21 lab=PUPB1}
C {lab_pin.sym} 1420 -30 0 1 {name=l22 lab=BP1}
C {lab_pin.sym} 1420 0 0 1 {name=l23 lab=VDDA}
T {to VREFP, strong overdrive at 1.08 V} 1450 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 0 0 0 {name=MFP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l24 lab=VREFN}
C {lab_pin.sym} 1680 0 0 0 {name=l25 lab=PDN1}
C {lab_pin.sym} 1720 30 0 1 {name=l26 lab=BP1}
C {lab_pin.sym} 1720 0 0 1 {name=l27 lab=VSS}
T {to VREFN} 1750 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MCNP1 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l28 lab=VCM}
C {lab_pin.sym} 1980 0 0 0 {name=l29 lab=PHI2_B}
C {lab_pin.sym} 2020 30 0 1 {name=l30 lab=BP1}
C {lab_pin.sym} 2020 0 0 1 {name=l31 lab=VSS}
T {to VCM outside phase 2, mid-rail TG at L = 0.3u} 2050 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=MCPP1 l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 230 0 1 {name=l32 lab=VCM}
C {lab_pin.sym} 1980 200 0 0 {name=l33 lab=PHI2}
C {lab_pin.sym} 2020 170 0 1 {name=l34 lab=BP1}
C {lab_pin.sym} 2020 200 0 1 {name=l35 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 2300 0 0 0 {name=CUP1 model=cap_cmim w=13.76u l=13.76u m=1 spiceprefix=X}
C {lab_pin.sym} 2300 -30 0 1 {name=l36 lab=TOPP}
C {lab_pin.sym} 2300 30 0 1 {name=l37 lab=BP1}
T {286 fF unit, a1 = 1/2 with Ci1} 2320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 0 0 0 {name=CWP1 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 1 {name=l38 lab=BP1}
C {lab_pin.sym} 2400 30 0 1 {name=l39 lab=VSS}
T {bottom plate wiring} 2420 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=MRN1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 430 0 1 {name=l40 lab=VREFP}
C {lab_pin.sym} 1380 400 0 0 {name=l41 lab=NUPB1}
C {lab_pin.sym} 1420 370 0 1 {name=l42 lab=BN1}
C {lab_pin.sym} 1420 400 0 1 {name=l43 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 400 0 0 {name=MFN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 370 0 1 {name=l44 lab=VREFN}
C {lab_pin.sym} 1680 400 0 0 {name=l45 lab=NDN1}
C {lab_pin.sym} 1720 430 0 1 {name=l46 lab=BN1}
C {lab_pin.sym} 1720 400 0 1 {name=l47 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=MCNN1 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=l48 lab=VCM}
C {lab_pin.sym} 1980 400 0 0 {name=l49 lab=PHI2_B}
C {lab_pin.sym} 2020 430 0 1 {name=l50 lab=BN1}
C {lab_pin.sym} 2020 400 0 1 {name=l51 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=MCPN1 l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 630 0 1 {name=l52 lab=VCM}
C {lab_pin.sym} 1980 600 0 0 {name=l53 lab=PHI2}
C {lab_pin.sym} 2020 570 0 1 {name=l54 lab=BN1}
C {lab_pin.sym} 2020 600 0 1 {name=l55 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 2300 400 0 0 {name=CUN1 model=cap_cmim w=13.76u l=13.76u m=1 spiceprefix=X}
C {lab_pin.sym} 2300 370 0 1 {name=l56 lab=TOPN}
C {lab_pin.sym} 2300 430 0 1 {name=l57 lab=BN1}
C {sg13g2_pr/cap_cpara.sym} 2400 400 0 0 {name=CWN1 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 2400 370 0 1 {name=l58 lab=BN1}
C {lab_pin.sym} 2400 430 0 1 {name=l59 lab=VSS}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 2800 -400 0 0 {name=xe2 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2740 -420 0 0 {name=l60 lab=D2}
C {lab_pin.sym} 2740 -380 0 0 {name=l61 lab=DACFORCE}
C {lab_pin.sym} 2860 -400 0 1 {name=l62 lab=E2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3000 -400 0 0 {name=xeb2 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2960 -400 0 0 {name=l63 lab=E2}
C {lab_pin.sym} 3040 -400 0 1 {name=l64 lab=EB2}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2800 -200 0 0 {name=xpp2 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2740 -220 0 0 {name=l65 lab=PHI2}
C {lab_pin.sym} 2740 -180 0 0 {name=l66 lab=E2}
C {lab_pin.sym} 2860 -200 0 1 {name=l67 lab=PUPB2}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 3000 -200 0 0 {name=xpn2 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2940 -220 0 0 {name=l68 lab=PHI2_B}
C {lab_pin.sym} 2940 -180 0 0 {name=l69 lab=E2}
C {lab_pin.sym} 3060 -200 0 1 {name=l70 lab=PDN2}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 3200 -200 0 0 {name=xnp2 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 3140 -220 0 0 {name=l71 lab=PHI2}
C {lab_pin.sym} 3140 -180 0 0 {name=l72 lab=EB2}
C {lab_pin.sym} 3260 -200 0 1 {name=l73 lab=NUPB2}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 3400 -200 0 0 {name=xnn2 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 3340 -220 0 0 {name=l74 lab=PHI2_B}
C {lab_pin.sym} 3340 -180 0 0 {name=l75 lab=EB2}
C {lab_pin.sym} 3460 -200 0 1 {name=l76 lab=NDN2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MRP2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 30 0 1 {name=l77 lab=VREFP}
C {lab_pin.sym} 2780 0 0 0 {name=l78 lab=PUPB2}
C {lab_pin.sym} 2820 -30 0 1 {name=l79 lab=BP2}
C {lab_pin.sym} 2820 0 0 1 {name=l80 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 0 0 0 {name=MFP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 -30 0 1 {name=l81 lab=VREFN}
C {lab_pin.sym} 3080 0 0 0 {name=l82 lab=PDN2}
C {lab_pin.sym} 3120 30 0 1 {name=l83 lab=BP2}
C {lab_pin.sym} 3120 0 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 0 0 0 {name=MCNP2 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 -30 0 1 {name=l85 lab=VCM}
C {lab_pin.sym} 3380 0 0 0 {name=l86 lab=PHI2_B}
C {lab_pin.sym} 3420 30 0 1 {name=l87 lab=BP2}
C {lab_pin.sym} 3420 0 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 200 0 0 {name=MCPP2 l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 230 0 1 {name=l89 lab=VCM}
C {lab_pin.sym} 3380 200 0 0 {name=l90 lab=PHI2}
C {lab_pin.sym} 3420 170 0 1 {name=l91 lab=BP2}
C {lab_pin.sym} 3420 200 0 1 {name=l92 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 3700 0 0 0 {name=CUP2 model=cap_cmim w=13.76u l=13.76u m=1 spiceprefix=X}
C {lab_pin.sym} 3700 -30 0 1 {name=l93 lab=TOPP}
C {lab_pin.sym} 3700 30 0 1 {name=l94 lab=BP2}
C {sg13g2_pr/cap_cpara.sym} 3800 0 0 0 {name=CWP2 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 3800 -30 0 1 {name=l95 lab=BP2}
C {lab_pin.sym} 3800 30 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 400 0 0 {name=MRN2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 430 0 1 {name=l97 lab=VREFP}
C {lab_pin.sym} 2780 400 0 0 {name=l98 lab=NUPB2}
C {lab_pin.sym} 2820 370 0 1 {name=l99 lab=BN2}
C {lab_pin.sym} 2820 400 0 1 {name=l100 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 400 0 0 {name=MFN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 370 0 1 {name=l101 lab=VREFN}
C {lab_pin.sym} 3080 400 0 0 {name=l102 lab=NDN2}
C {lab_pin.sym} 3120 430 0 1 {name=l103 lab=BN2}
C {lab_pin.sym} 3120 400 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 400 0 0 {name=MCNN2 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 370 0 1 {name=l105 lab=VCM}
C {lab_pin.sym} 3380 400 0 0 {name=l106 lab=PHI2_B}
C {lab_pin.sym} 3420 430 0 1 {name=l107 lab=BN2}
C {lab_pin.sym} 3420 400 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 600 0 0 {name=MCPN2 l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 630 0 1 {name=l109 lab=VCM}
C {lab_pin.sym} 3380 600 0 0 {name=l110 lab=PHI2}
C {lab_pin.sym} 3420 570 0 1 {name=l111 lab=BN2}
C {lab_pin.sym} 3420 600 0 1 {name=l112 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 3700 400 0 0 {name=CUN2 model=cap_cmim w=13.76u l=13.76u m=1 spiceprefix=X}
C {lab_pin.sym} 3700 370 0 1 {name=l113 lab=TOPN}
C {lab_pin.sym} 3700 430 0 1 {name=l114 lab=BN2}
C {sg13g2_pr/cap_cpara.sym} 3800 400 0 0 {name=CWN2 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 3800 370 0 1 {name=l115 lab=BN2}
C {lab_pin.sym} 3800 430 0 1 {name=l116 lab=VSS}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 4200 -400 0 0 {name=xe3 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 4140 -420 0 0 {name=l117 lab=D3}
C {lab_pin.sym} 4140 -380 0 0 {name=l118 lab=DACFORCE}
C {lab_pin.sym} 4260 -400 0 1 {name=l119 lab=E3}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 4400 -400 0 0 {name=xeb3 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 4360 -400 0 0 {name=l120 lab=E3}
C {lab_pin.sym} 4440 -400 0 1 {name=l121 lab=EB3}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 4200 -200 0 0 {name=xpp3 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 4140 -220 0 0 {name=l122 lab=PHI2}
C {lab_pin.sym} 4140 -180 0 0 {name=l123 lab=E3}
C {lab_pin.sym} 4260 -200 0 1 {name=l124 lab=PUPB3}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 4400 -200 0 0 {name=xpn3 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 4340 -220 0 0 {name=l125 lab=PHI2_B}
C {lab_pin.sym} 4340 -180 0 0 {name=l126 lab=E3}
C {lab_pin.sym} 4460 -200 0 1 {name=l127 lab=PDN3}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 4600 -200 0 0 {name=xnp3 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 4540 -220 0 0 {name=l128 lab=PHI2}
C {lab_pin.sym} 4540 -180 0 0 {name=l129 lab=EB3}
C {lab_pin.sym} 4660 -200 0 1 {name=l130 lab=NUPB3}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 4800 -200 0 0 {name=xnn3 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 4740 -220 0 0 {name=l131 lab=PHI2_B}
C {lab_pin.sym} 4740 -180 0 0 {name=l132 lab=EB3}
C {lab_pin.sym} 4860 -200 0 1 {name=l133 lab=NDN3}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 0 0 0 {name=MRP3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 30 0 1 {name=l134 lab=VREFP}
C {lab_pin.sym} 4180 0 0 0 {name=l135 lab=PUPB3}
C {lab_pin.sym} 4220 -30 0 1 {name=l136 lab=BP3}
C {lab_pin.sym} 4220 0 0 1 {name=l137 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 0 0 0 {name=MFP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 -30 0 1 {name=l138 lab=VREFN}
C {lab_pin.sym} 4480 0 0 0 {name=l139 lab=PDN3}
C {lab_pin.sym} 4520 30 0 1 {name=l140 lab=BP3}
C {lab_pin.sym} 4520 0 0 1 {name=l141 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 0 0 0 {name=MCNP3 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 -30 0 1 {name=l142 lab=VCM}
C {lab_pin.sym} 4780 0 0 0 {name=l143 lab=PHI2_B}
C {lab_pin.sym} 4820 30 0 1 {name=l144 lab=BP3}
C {lab_pin.sym} 4820 0 0 1 {name=l145 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 200 0 0 {name=MCPP3 l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 230 0 1 {name=l146 lab=VCM}
C {lab_pin.sym} 4780 200 0 0 {name=l147 lab=PHI2}
C {lab_pin.sym} 4820 170 0 1 {name=l148 lab=BP3}
C {lab_pin.sym} 4820 200 0 1 {name=l149 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 5100 0 0 0 {name=CUP3 model=cap_cmim w=13.76u l=13.76u m=1 spiceprefix=X}
C {lab_pin.sym} 5100 -30 0 1 {name=l150 lab=TOPP}
C {lab_pin.sym} 5100 30 0 1 {name=l151 lab=BP3}
C {sg13g2_pr/cap_cpara.sym} 5200 0 0 0 {name=CWP3 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 5200 -30 0 1 {name=l152 lab=BP3}
C {lab_pin.sym} 5200 30 0 1 {name=l153 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 400 0 0 {name=MRN3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 430 0 1 {name=l154 lab=VREFP}
C {lab_pin.sym} 4180 400 0 0 {name=l155 lab=NUPB3}
C {lab_pin.sym} 4220 370 0 1 {name=l156 lab=BN3}
C {lab_pin.sym} 4220 400 0 1 {name=l157 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 400 0 0 {name=MFN3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 370 0 1 {name=l158 lab=VREFN}
C {lab_pin.sym} 4480 400 0 0 {name=l159 lab=NDN3}
C {lab_pin.sym} 4520 430 0 1 {name=l160 lab=BN3}
C {lab_pin.sym} 4520 400 0 1 {name=l161 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 400 0 0 {name=MCNN3 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 370 0 1 {name=l162 lab=VCM}
C {lab_pin.sym} 4780 400 0 0 {name=l163 lab=PHI2_B}
C {lab_pin.sym} 4820 430 0 1 {name=l164 lab=BN3}
C {lab_pin.sym} 4820 400 0 1 {name=l165 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 600 0 0 {name=MCPN3 l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 630 0 1 {name=l166 lab=VCM}
C {lab_pin.sym} 4780 600 0 0 {name=l167 lab=PHI2}
C {lab_pin.sym} 4820 570 0 1 {name=l168 lab=BN3}
C {lab_pin.sym} 4820 600 0 1 {name=l169 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 5100 400 0 0 {name=CUN3 model=cap_cmim w=13.76u l=13.76u m=1 spiceprefix=X}
C {lab_pin.sym} 5100 370 0 1 {name=l170 lab=TOPN}
C {lab_pin.sym} 5100 430 0 1 {name=l171 lab=BN3}
C {sg13g2_pr/cap_cpara.sym} 5200 400 0 0 {name=CWN3 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 5200 370 0 1 {name=l172 lab=BN3}
C {lab_pin.sym} 5200 430 0 1 {name=l173 lab=VSS}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 5600 -400 0 0 {name=xe4 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 5560 -420 0 0 {name=l174 lab=D4}
C {lab_pin.sym} 5560 -380 0 0 {name=l175 lab=DACFORCEVAL}
C {lab_pin.sym} 5560 -340 0 0 {name=l176 lab=DACFORCE}
C {lab_pin.sym} 5640 -400 0 1 {name=l177 lab=E4}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 5800 -400 0 0 {name=xeb4 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 5760 -400 0 0 {name=l178 lab=E4}
C {lab_pin.sym} 5840 -400 0 1 {name=l179 lab=EB4}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 5600 -200 0 0 {name=xpp4 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 5540 -220 0 0 {name=l180 lab=PHI2}
C {lab_pin.sym} 5540 -180 0 0 {name=l181 lab=E4}
C {lab_pin.sym} 5660 -200 0 1 {name=l182 lab=PUPB4}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 5800 -200 0 0 {name=xpn4 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 5740 -220 0 0 {name=l183 lab=PHI2_B}
C {lab_pin.sym} 5740 -180 0 0 {name=l184 lab=E4}
C {lab_pin.sym} 5860 -200 0 1 {name=l185 lab=PDN4}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 6000 -200 0 0 {name=xnp4 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 5940 -220 0 0 {name=l186 lab=PHI2}
C {lab_pin.sym} 5940 -180 0 0 {name=l187 lab=EB4}
C {lab_pin.sym} 6060 -200 0 1 {name=l188 lab=NUPB4}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 6200 -200 0 0 {name=xnn4 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 6140 -220 0 0 {name=l189 lab=PHI2_B}
C {lab_pin.sym} 6140 -180 0 0 {name=l190 lab=EB4}
C {lab_pin.sym} 6260 -200 0 1 {name=l191 lab=NDN4}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 0 0 0 {name=MRP4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 30 0 1 {name=l192 lab=VREFP}
C {lab_pin.sym} 5580 0 0 0 {name=l193 lab=PUPB4}
C {lab_pin.sym} 5620 -30 0 1 {name=l194 lab=BP4}
C {lab_pin.sym} 5620 0 0 1 {name=l195 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 5900 0 0 0 {name=MFP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5920 -30 0 1 {name=l196 lab=VREFN}
C {lab_pin.sym} 5880 0 0 0 {name=l197 lab=PDN4}
C {lab_pin.sym} 5920 30 0 1 {name=l198 lab=BP4}
C {lab_pin.sym} 5920 0 0 1 {name=l199 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 6200 0 0 0 {name=MCNP4 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6220 -30 0 1 {name=l200 lab=VCM}
C {lab_pin.sym} 6180 0 0 0 {name=l201 lab=PHI2_B}
C {lab_pin.sym} 6220 30 0 1 {name=l202 lab=BP4}
C {lab_pin.sym} 6220 0 0 1 {name=l203 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 6200 200 0 0 {name=MCPP4 l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6220 230 0 1 {name=l204 lab=VCM}
C {lab_pin.sym} 6180 200 0 0 {name=l205 lab=PHI2}
C {lab_pin.sym} 6220 170 0 1 {name=l206 lab=BP4}
C {lab_pin.sym} 6220 200 0 1 {name=l207 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 6500 0 0 0 {name=CUP4 model=cap_cmim w=13.76u l=13.76u m=1 spiceprefix=X}
C {lab_pin.sym} 6500 -30 0 1 {name=l208 lab=TOPP}
C {lab_pin.sym} 6500 30 0 1 {name=l209 lab=BP4}
C {sg13g2_pr/cap_cpara.sym} 6600 0 0 0 {name=CWP4 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 6600 -30 0 1 {name=l210 lab=BP4}
C {lab_pin.sym} 6600 30 0 1 {name=l211 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 400 0 0 {name=MRN4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 430 0 1 {name=l212 lab=VREFP}
C {lab_pin.sym} 5580 400 0 0 {name=l213 lab=NUPB4}
C {lab_pin.sym} 5620 370 0 1 {name=l214 lab=BN4}
C {lab_pin.sym} 5620 400 0 1 {name=l215 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 5900 400 0 0 {name=MFN4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5920 370 0 1 {name=l216 lab=VREFN}
C {lab_pin.sym} 5880 400 0 0 {name=l217 lab=NDN4}
C {lab_pin.sym} 5920 430 0 1 {name=l218 lab=BN4}
C {lab_pin.sym} 5920 400 0 1 {name=l219 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 6200 400 0 0 {name=MCNN4 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6220 370 0 1 {name=l220 lab=VCM}
C {lab_pin.sym} 6180 400 0 0 {name=l221 lab=PHI2_B}
C {lab_pin.sym} 6220 430 0 1 {name=l222 lab=BN4}
C {lab_pin.sym} 6220 400 0 1 {name=l223 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 6200 600 0 0 {name=MCPN4 l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6220 630 0 1 {name=l224 lab=VCM}
C {lab_pin.sym} 6180 600 0 0 {name=l225 lab=PHI2}
C {lab_pin.sym} 6220 570 0 1 {name=l226 lab=BN4}
C {lab_pin.sym} 6220 600 0 1 {name=l227 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 6500 400 0 0 {name=CUN4 model=cap_cmim w=13.76u l=13.76u m=1 spiceprefix=X}
C {lab_pin.sym} 6500 370 0 1 {name=l228 lab=TOPN}
C {lab_pin.sym} 6500 430 0 1 {name=l229 lab=BN4}
C {sg13g2_pr/cap_cpara.sym} 6600 400 0 0 {name=CWN4 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 6600 370 0 1 {name=l230 lab=BN4}
C {lab_pin.sym} 6600 430 0 1 {name=l231 lab=VSS}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 7000 -400 0 0 {name=xe5 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 6940 -420 0 0 {name=l232 lab=D5}
C {lab_pin.sym} 6940 -380 0 0 {name=l233 lab=FORCEN}
C {lab_pin.sym} 7060 -400 0 1 {name=l234 lab=E5}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 7200 -400 0 0 {name=xeb5 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 7160 -400 0 0 {name=l235 lab=E5}
C {lab_pin.sym} 7240 -400 0 1 {name=l236 lab=EB5}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 7000 -200 0 0 {name=xpp5 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 6940 -220 0 0 {name=l237 lab=PHI2}
C {lab_pin.sym} 6940 -180 0 0 {name=l238 lab=E5}
C {lab_pin.sym} 7060 -200 0 1 {name=l239 lab=PUPB5}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 7200 -200 0 0 {name=xpn5 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 7140 -220 0 0 {name=l240 lab=PHI2_B}
C {lab_pin.sym} 7140 -180 0 0 {name=l241 lab=E5}
C {lab_pin.sym} 7260 -200 0 1 {name=l242 lab=PDN5}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 7400 -200 0 0 {name=xnp5 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 7340 -220 0 0 {name=l243 lab=PHI2}
C {lab_pin.sym} 7340 -180 0 0 {name=l244 lab=EB5}
C {lab_pin.sym} 7460 -200 0 1 {name=l245 lab=NUPB5}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 7600 -200 0 0 {name=xnn5 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 7540 -220 0 0 {name=l246 lab=PHI2_B}
C {lab_pin.sym} 7540 -180 0 0 {name=l247 lab=EB5}
C {lab_pin.sym} 7660 -200 0 1 {name=l248 lab=NDN5}
C {sg13g2_pr/sg13_lv_pmos.sym} 7000 0 0 0 {name=MRP5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7020 30 0 1 {name=l249 lab=VREFP}
C {lab_pin.sym} 6980 0 0 0 {name=l250 lab=PUPB5}
C {lab_pin.sym} 7020 -30 0 1 {name=l251 lab=BP5}
C {lab_pin.sym} 7020 0 0 1 {name=l252 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 7300 0 0 0 {name=MFP5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7320 -30 0 1 {name=l253 lab=VREFN}
C {lab_pin.sym} 7280 0 0 0 {name=l254 lab=PDN5}
C {lab_pin.sym} 7320 30 0 1 {name=l255 lab=BP5}
C {lab_pin.sym} 7320 0 0 1 {name=l256 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 7600 0 0 0 {name=MCNP5 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7620 -30 0 1 {name=l257 lab=VCM}
C {lab_pin.sym} 7580 0 0 0 {name=l258 lab=PHI2_B}
C {lab_pin.sym} 7620 30 0 1 {name=l259 lab=BP5}
C {lab_pin.sym} 7620 0 0 1 {name=l260 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 7600 200 0 0 {name=MCPP5 l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7620 230 0 1 {name=l261 lab=VCM}
C {lab_pin.sym} 7580 200 0 0 {name=l262 lab=PHI2}
C {lab_pin.sym} 7620 170 0 1 {name=l263 lab=BP5}
C {lab_pin.sym} 7620 200 0 1 {name=l264 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 7900 0 0 0 {name=CUP5 model=cap_cmim w=13.76u l=13.76u m=1 spiceprefix=X}
C {lab_pin.sym} 7900 -30 0 1 {name=l265 lab=TOPP}
C {lab_pin.sym} 7900 30 0 1 {name=l266 lab=BP5}
C {sg13g2_pr/cap_cpara.sym} 8000 0 0 0 {name=CWP5 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 8000 -30 0 1 {name=l267 lab=BP5}
C {lab_pin.sym} 8000 30 0 1 {name=l268 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 7000 400 0 0 {name=MRN5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7020 430 0 1 {name=l269 lab=VREFP}
C {lab_pin.sym} 6980 400 0 0 {name=l270 lab=NUPB5}
C {lab_pin.sym} 7020 370 0 1 {name=l271 lab=BN5}
C {lab_pin.sym} 7020 400 0 1 {name=l272 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 7300 400 0 0 {name=MFN5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7320 370 0 1 {name=l273 lab=VREFN}
C {lab_pin.sym} 7280 400 0 0 {name=l274 lab=NDN5}
C {lab_pin.sym} 7320 430 0 1 {name=l275 lab=BN5}
C {lab_pin.sym} 7320 400 0 1 {name=l276 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 7600 400 0 0 {name=MCNN5 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7620 370 0 1 {name=l277 lab=VCM}
C {lab_pin.sym} 7580 400 0 0 {name=l278 lab=PHI2_B}
C {lab_pin.sym} 7620 430 0 1 {name=l279 lab=BN5}
C {lab_pin.sym} 7620 400 0 1 {name=l280 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 7600 600 0 0 {name=MCPN5 l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7620 630 0 1 {name=l281 lab=VCM}
C {lab_pin.sym} 7580 600 0 0 {name=l282 lab=PHI2}
C {lab_pin.sym} 7620 570 0 1 {name=l283 lab=BN5}
C {lab_pin.sym} 7620 600 0 1 {name=l284 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 7900 400 0 0 {name=CUN5 model=cap_cmim w=13.76u l=13.76u m=1 spiceprefix=X}
C {lab_pin.sym} 7900 370 0 1 {name=l285 lab=TOPN}
C {lab_pin.sym} 7900 430 0 1 {name=l286 lab=BN5}
C {sg13g2_pr/cap_cpara.sym} 8000 400 0 0 {name=CWN5 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 8000 370 0 1 {name=l287 lab=BN5}
C {lab_pin.sym} 8000 430 0 1 {name=l288 lab=VSS}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 8400 -400 0 0 {name=xe6 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 8340 -420 0 0 {name=l289 lab=D6}
C {lab_pin.sym} 8340 -380 0 0 {name=l290 lab=FORCEN}
C {lab_pin.sym} 8460 -400 0 1 {name=l291 lab=E6}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 8600 -400 0 0 {name=xeb6 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 8560 -400 0 0 {name=l292 lab=E6}
C {lab_pin.sym} 8640 -400 0 1 {name=l293 lab=EB6}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 8400 -200 0 0 {name=xpp6 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 8340 -220 0 0 {name=l294 lab=PHI2}
C {lab_pin.sym} 8340 -180 0 0 {name=l295 lab=E6}
C {lab_pin.sym} 8460 -200 0 1 {name=l296 lab=PUPB6}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 8600 -200 0 0 {name=xpn6 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 8540 -220 0 0 {name=l297 lab=PHI2_B}
C {lab_pin.sym} 8540 -180 0 0 {name=l298 lab=E6}
C {lab_pin.sym} 8660 -200 0 1 {name=l299 lab=PDN6}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 8800 -200 0 0 {name=xnp6 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 8740 -220 0 0 {name=l300 lab=PHI2}
C {lab_pin.sym} 8740 -180 0 0 {name=l301 lab=EB6}
C {lab_pin.sym} 8860 -200 0 1 {name=l302 lab=NUPB6}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 9000 -200 0 0 {name=xnn6 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 8940 -220 0 0 {name=l303 lab=PHI2_B}
C {lab_pin.sym} 8940 -180 0 0 {name=l304 lab=EB6}
C {lab_pin.sym} 9060 -200 0 1 {name=l305 lab=NDN6}
C {sg13g2_pr/sg13_lv_pmos.sym} 8400 0 0 0 {name=MRP6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8420 30 0 1 {name=l306 lab=VREFP}
C {lab_pin.sym} 8380 0 0 0 {name=l307 lab=PUPB6}
C {lab_pin.sym} 8420 -30 0 1 {name=l308 lab=BP6}
C {lab_pin.sym} 8420 0 0 1 {name=l309 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 8700 0 0 0 {name=MFP6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8720 -30 0 1 {name=l310 lab=VREFN}
C {lab_pin.sym} 8680 0 0 0 {name=l311 lab=PDN6}
C {lab_pin.sym} 8720 30 0 1 {name=l312 lab=BP6}
C {lab_pin.sym} 8720 0 0 1 {name=l313 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 9000 0 0 0 {name=MCNP6 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9020 -30 0 1 {name=l314 lab=VCM}
C {lab_pin.sym} 8980 0 0 0 {name=l315 lab=PHI2_B}
C {lab_pin.sym} 9020 30 0 1 {name=l316 lab=BP6}
C {lab_pin.sym} 9020 0 0 1 {name=l317 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 9000 200 0 0 {name=MCPP6 l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9020 230 0 1 {name=l318 lab=VCM}
C {lab_pin.sym} 8980 200 0 0 {name=l319 lab=PHI2}
C {lab_pin.sym} 9020 170 0 1 {name=l320 lab=BP6}
C {lab_pin.sym} 9020 200 0 1 {name=l321 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 9300 0 0 0 {name=CUP6 model=cap_cmim w=13.76u l=13.76u m=1 spiceprefix=X}
C {lab_pin.sym} 9300 -30 0 1 {name=l322 lab=TOPP}
C {lab_pin.sym} 9300 30 0 1 {name=l323 lab=BP6}
C {sg13g2_pr/cap_cpara.sym} 9400 0 0 0 {name=CWP6 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 9400 -30 0 1 {name=l324 lab=BP6}
C {lab_pin.sym} 9400 30 0 1 {name=l325 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 8400 400 0 0 {name=MRN6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8420 430 0 1 {name=l326 lab=VREFP}
C {lab_pin.sym} 8380 400 0 0 {name=l327 lab=NUPB6}
C {lab_pin.sym} 8420 370 0 1 {name=l328 lab=BN6}
C {lab_pin.sym} 8420 400 0 1 {name=l329 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 8700 400 0 0 {name=MFN6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8720 370 0 1 {name=l330 lab=VREFN}
C {lab_pin.sym} 8680 400 0 0 {name=l331 lab=NDN6}
C {lab_pin.sym} 8720 430 0 1 {name=l332 lab=BN6}
C {lab_pin.sym} 8720 400 0 1 {name=l333 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 9000 400 0 0 {name=MCNN6 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9020 370 0 1 {name=l334 lab=VCM}
C {lab_pin.sym} 8980 400 0 0 {name=l335 lab=PHI2_B}
C {lab_pin.sym} 9020 430 0 1 {name=l336 lab=BN6}
C {lab_pin.sym} 9020 400 0 1 {name=l337 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 9000 600 0 0 {name=MCPN6 l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9020 630 0 1 {name=l338 lab=VCM}
C {lab_pin.sym} 8980 600 0 0 {name=l339 lab=PHI2}
C {lab_pin.sym} 9020 570 0 1 {name=l340 lab=BN6}
C {lab_pin.sym} 9020 600 0 1 {name=l341 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 9300 400 0 0 {name=CUN6 model=cap_cmim w=13.76u l=13.76u m=1 spiceprefix=X}
C {lab_pin.sym} 9300 370 0 1 {name=l342 lab=TOPN}
C {lab_pin.sym} 9300 430 0 1 {name=l343 lab=BN6}
C {sg13g2_pr/cap_cpara.sym} 9400 400 0 0 {name=CWN6 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 9400 370 0 1 {name=l344 lab=BN6}
C {lab_pin.sym} 9400 430 0 1 {name=l345 lab=VSS}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 9800 -400 0 0 {name=xe7 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 9740 -420 0 0 {name=l346 lab=D7}
C {lab_pin.sym} 9740 -380 0 0 {name=l347 lab=FORCEN}
C {lab_pin.sym} 9860 -400 0 1 {name=l348 lab=E7}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 10000 -400 0 0 {name=xeb7 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 9960 -400 0 0 {name=l349 lab=E7}
C {lab_pin.sym} 10040 -400 0 1 {name=l350 lab=EB7}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 9800 -200 0 0 {name=xpp7 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 9740 -220 0 0 {name=l351 lab=PHI2}
C {lab_pin.sym} 9740 -180 0 0 {name=l352 lab=E7}
C {lab_pin.sym} 9860 -200 0 1 {name=l353 lab=PUPB7}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 10000 -200 0 0 {name=xpn7 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 9940 -220 0 0 {name=l354 lab=PHI2_B}
C {lab_pin.sym} 9940 -180 0 0 {name=l355 lab=E7}
C {lab_pin.sym} 10060 -200 0 1 {name=l356 lab=PDN7}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 10200 -200 0 0 {name=xnp7 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 10140 -220 0 0 {name=l357 lab=PHI2}
C {lab_pin.sym} 10140 -180 0 0 {name=l358 lab=EB7}
C {lab_pin.sym} 10260 -200 0 1 {name=l359 lab=NUPB7}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 10400 -200 0 0 {name=xnn7 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 10340 -220 0 0 {name=l360 lab=PHI2_B}
C {lab_pin.sym} 10340 -180 0 0 {name=l361 lab=EB7}
C {lab_pin.sym} 10460 -200 0 1 {name=l362 lab=NDN7}
C {sg13g2_pr/sg13_lv_pmos.sym} 9800 0 0 0 {name=MRP7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9820 30 0 1 {name=l363 lab=VREFP}
C {lab_pin.sym} 9780 0 0 0 {name=l364 lab=PUPB7}
C {lab_pin.sym} 9820 -30 0 1 {name=l365 lab=BP7}
C {lab_pin.sym} 9820 0 0 1 {name=l366 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 10100 0 0 0 {name=MFP7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 10120 -30 0 1 {name=l367 lab=VREFN}
C {lab_pin.sym} 10080 0 0 0 {name=l368 lab=PDN7}
C {lab_pin.sym} 10120 30 0 1 {name=l369 lab=BP7}
C {lab_pin.sym} 10120 0 0 1 {name=l370 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 10400 0 0 0 {name=MCNP7 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 10420 -30 0 1 {name=l371 lab=VCM}
C {lab_pin.sym} 10380 0 0 0 {name=l372 lab=PHI2_B}
C {lab_pin.sym} 10420 30 0 1 {name=l373 lab=BP7}
C {lab_pin.sym} 10420 0 0 1 {name=l374 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 10400 200 0 0 {name=MCPP7 l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 10420 230 0 1 {name=l375 lab=VCM}
C {lab_pin.sym} 10380 200 0 0 {name=l376 lab=PHI2}
C {lab_pin.sym} 10420 170 0 1 {name=l377 lab=BP7}
C {lab_pin.sym} 10420 200 0 1 {name=l378 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 10700 0 0 0 {name=CUP7 model=cap_cmim w=13.76u l=13.76u m=1 spiceprefix=X}
C {lab_pin.sym} 10700 -30 0 1 {name=l379 lab=TOPP}
C {lab_pin.sym} 10700 30 0 1 {name=l380 lab=BP7}
C {sg13g2_pr/cap_cpara.sym} 10800 0 0 0 {name=CWP7 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 10800 -30 0 1 {name=l381 lab=BP7}
C {lab_pin.sym} 10800 30 0 1 {name=l382 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 9800 400 0 0 {name=MRN7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9820 430 0 1 {name=l383 lab=VREFP}
C {lab_pin.sym} 9780 400 0 0 {name=l384 lab=NUPB7}
C {lab_pin.sym} 9820 370 0 1 {name=l385 lab=BN7}
C {lab_pin.sym} 9820 400 0 1 {name=l386 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 10100 400 0 0 {name=MFN7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 10120 370 0 1 {name=l387 lab=VREFN}
C {lab_pin.sym} 10080 400 0 0 {name=l388 lab=NDN7}
C {lab_pin.sym} 10120 430 0 1 {name=l389 lab=BN7}
C {lab_pin.sym} 10120 400 0 1 {name=l390 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 10400 400 0 0 {name=MCNN7 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 10420 370 0 1 {name=l391 lab=VCM}
C {lab_pin.sym} 10380 400 0 0 {name=l392 lab=PHI2_B}
C {lab_pin.sym} 10420 430 0 1 {name=l393 lab=BN7}
C {lab_pin.sym} 10420 400 0 1 {name=l394 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 10400 600 0 0 {name=MCPN7 l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 10420 630 0 1 {name=l395 lab=VCM}
C {lab_pin.sym} 10380 600 0 0 {name=l396 lab=PHI2}
C {lab_pin.sym} 10420 570 0 1 {name=l397 lab=BN7}
C {lab_pin.sym} 10420 600 0 1 {name=l398 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 10700 400 0 0 {name=CUN7 model=cap_cmim w=13.76u l=13.76u m=1 spiceprefix=X}
C {lab_pin.sym} 10700 370 0 1 {name=l399 lab=TOPN}
C {lab_pin.sym} 10700 430 0 1 {name=l400 lab=BN7}
C {sg13g2_pr/cap_cpara.sym} 10800 400 0 0 {name=CWN7 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 10800 370 0 1 {name=l401 lab=BN7}
C {lab_pin.sym} 10800 430 0 1 {name=l402 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 11000 0 0 0 {name=MTNP l=0.3u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 11020 -30 0 1 {name=l403 lab=VCM}
C {lab_pin.sym} 10980 0 0 0 {name=l404 lab=TOPCM}
C {lab_pin.sym} 11020 30 0 1 {name=l405 lab=TOPP}
C {lab_pin.sym} 11020 0 0 1 {name=l406 lab=VSS}
T {top plates to VCM in phase 1e and the reset phase 2} 11050 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 11000 200 0 0 {name=MTPP l=0.3u w=40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 11020 230 0 1 {name=l407 lab=VCM}
C {lab_pin.sym} 10980 200 0 0 {name=l408 lab=TOPCM_B}
C {lab_pin.sym} 11020 170 0 1 {name=l409 lab=TOPP}
C {lab_pin.sym} 11020 200 0 1 {name=l410 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 11300 0 0 0 {name=MSNP l=0.3u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 11320 -30 0 1 {name=l411 lab=SUMP}
C {lab_pin.sym} 11280 0 0 0 {name=l412 lab=TOPSUM}
C {lab_pin.sym} 11320 30 0 1 {name=l413 lab=TOPP}
C {lab_pin.sym} 11320 0 0 1 {name=l414 lab=VSS}
T {top plates to the summing node in phase 2e} 11350 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 11300 200 0 0 {name=MSPP l=0.3u w=40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 11320 230 0 1 {name=l415 lab=SUMP}
C {lab_pin.sym} 11280 200 0 0 {name=l416 lab=TOPSUM_B}
C {lab_pin.sym} 11320 170 0 1 {name=l417 lab=TOPP}
C {lab_pin.sym} 11320 200 0 1 {name=l418 lab=VDDA}
C {sg13g2_pr/cap_cpara.sym} 11600 0 0 0 {name=CTP model=cparasitic C=80f spiceprefix=X}
C {lab_pin.sym} 11600 -30 0 1 {name=l419 lab=TOPP}
C {lab_pin.sym} 11600 30 0 1 {name=l420 lab=VSS}
T {shared top plate wiring} 11620 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 11000 400 0 0 {name=MTNN l=0.3u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 11020 370 0 1 {name=l421 lab=VCM}
C {lab_pin.sym} 10980 400 0 0 {name=l422 lab=TOPCM}
C {lab_pin.sym} 11020 430 0 1 {name=l423 lab=TOPN}
C {lab_pin.sym} 11020 400 0 1 {name=l424 lab=VSS}
T {top plates to VCM in phase 1e and the reset phase 2} 11050 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 11000 600 0 0 {name=MTPN l=0.3u w=40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 11020 630 0 1 {name=l425 lab=VCM}
C {lab_pin.sym} 10980 600 0 0 {name=l426 lab=TOPCM_B}
C {lab_pin.sym} 11020 570 0 1 {name=l427 lab=TOPN}
C {lab_pin.sym} 11020 600 0 1 {name=l428 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 11300 400 0 0 {name=MSNN l=0.3u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 11320 370 0 1 {name=l429 lab=SUMN}
C {lab_pin.sym} 11280 400 0 0 {name=l430 lab=TOPSUM}
C {lab_pin.sym} 11320 430 0 1 {name=l431 lab=TOPN}
C {lab_pin.sym} 11320 400 0 1 {name=l432 lab=VSS}
T {top plates to the summing node in phase 2e} 11350 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 11300 600 0 0 {name=MSPN l=0.3u w=40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 11320 630 0 1 {name=l433 lab=SUMN}
C {lab_pin.sym} 11280 600 0 0 {name=l434 lab=TOPSUM_B}
C {lab_pin.sym} 11320 570 0 1 {name=l435 lab=TOPN}
C {lab_pin.sym} 11320 600 0 1 {name=l436 lab=VDDA}
C {sg13g2_pr/cap_cpara.sym} 11600 400 0 0 {name=CTN model=cparasitic C=80f spiceprefix=X}
C {lab_pin.sym} 11600 370 0 1 {name=l437 lab=TOPN}
C {lab_pin.sym} 11600 430 0 1 {name=l438 lab=VSS}
T {shared top plate wiring} 11620 440 0 0 0.2 0.2 {}
