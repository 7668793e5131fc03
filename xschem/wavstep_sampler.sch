v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 40 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 80 0 0 {name=p2 lab=INN}
C {iopin.sym} -400 120 0 0 {name=p3 lab=SUMP}
C {iopin.sym} -400 160 0 0 {name=p4 lab=SUMN}
C {iopin.sym} -400 200 0 0 {name=p5 lab=VCM}
C {ipin.sym} -400 240 0 0 {name=p6 lab=PHI1}
C {ipin.sym} -400 280 0 0 {name=p7 lab=PHI1_B}
C {ipin.sym} -400 320 0 0 {name=p8 lab=PHI2}
C {ipin.sym} -400 360 0 0 {name=p9 lab=PHI2_B}
C {ipin.sym} -400 400 0 0 {name=p10 lab=TOPCM}
C {ipin.sym} -400 440 0 0 {name=p11 lab=TOPCM_B}
C {ipin.sym} -400 480 0 0 {name=p12 lab=TOPSUM}
C {ipin.sym} -400 520 0 0 {name=p13 lab=TOPSUM_B}
C {iopin.sym} -400 560 0 0 {name=p14 lab=VDDA}
C {iopin.sym} -400 600 0 0 {name=p15 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MINP l=0.3u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=INP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PHI1}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=BOTP}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {input switch, L = 0.3u keeps a mid-rail TG on at slow_cold, fingers as drawn} 50 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MIPP l=0.3u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l5 lab=INP}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=PHI1_B}
C {lab_pin.sym} 20 170 0 1 {name=l7 lab=BOTP}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MBNP l=0.3u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l9 lab=VCM}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=PHI2}
C {lab_pin.sym} 320 30 0 1 {name=l11 lab=BOTP}
C {lab_pin.sym} 320 0 0 1 {name=l12 lab=VSS}
T {bottom plate to VCM in phase 2} 350 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MBPP l=0.3u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 230 0 1 {name=l13 lab=VCM}
C {lab_pin.sym} 280 200 0 0 {name=l14 lab=PHI2_B}
C {lab_pin.sym} 320 170 0 1 {name=l15 lab=BOTP}
C {lab_pin.sym} 320 200 0 1 {name=l16 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 600 100 0 0 {name=CSP1 model=cap_cmim w=13.76u l=13.76u m=1 spiceprefix=X}
C {lab_pin.sym} 600 70 0 1 {name=lCSP1t lab=TOPP}
C {lab_pin.sym} 600 130 0 1 {name=lCSP1b lab=BOTP}
C {sg13g2_pr/cap_cmim.sym} 600 200 0 0 {name=CSP2 model=cap_cmim w=13.76u l=13.76u m=1 spiceprefix=X}
C {lab_pin.sym} 600 170 0 1 {name=lCSP2t lab=TOPP}
C {lab_pin.sym} 600 230 0 1 {name=lCSP2b lab=BOTP}
C {sg13g2_pr/cap_cmim.sym} 600 300 0 0 {name=CSP3 model=cap_cmim w=13.76u l=13.76u m=1 spiceprefix=X}
C {lab_pin.sym} 600 270 0 1 {name=lCSP3t lab=TOPP}
C {lab_pin.sym} 600 330 0 1 {name=lCSP3b lab=BOTP}
C {sg13g2_pr/cap_cmim.sym} 600 400 0 0 {name=CSP4 model=cap_cmim w=13.76u l=13.76u m=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 1 {name=lCSP4t lab=TOPP}
C {lab_pin.sym} 600 430 0 1 {name=lCSP4b lab=BOTP}
C {sg13g2_pr/cap_cmim.sym} 600 500 0 0 {name=CSP5 model=cap_cmim w=13.76u l=13.76u m=1 spiceprefix=X}
C {lab_pin.sym} 600 470 0 1 {name=lCSP5t lab=TOPP}
C {lab_pin.sym} 600 530 0 1 {name=lCSP5b lab=BOTP}
C {sg13g2_pr/cap_cmim.sym} 600 600 0 0 {name=CSP6 model=cap_cmim w=13.76u l=13.76u m=1 spiceprefix=X}
C {lab_pin.sym} 600 570 0 1 {name=lCSP6t lab=TOPP}
C {lab_pin.sym} 600 630 0 1 {name=lCSP6b lab=BOTP}
C {sg13g2_pr/cap_cmim.sym} 600 700 0 0 {name=CSP7 model=cap_cmim w=13.76u l=13.76u m=1 spiceprefix=X}
C {lab_pin.sym} 600 670 0 1 {name=lCSP7t lab=TOPP}
C {lab_pin.sym} 600 730 0 1 {name=lCSP7b lab=BOTP}
T {Cs1 = 2.0 pF in seven 286 fF units, 10 kT/C budget} 620 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MTNP l=0.3u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l21 lab=VCM}
C {lab_pin.sym} 880 0 0 0 {name=l22 lab=TOPCM}
C {lab_pin.sym} 920 30 0 1 {name=l23 lab=TOPP}
C {lab_pin.sym} 920 0 0 1 {name=l24 lab=VSS}
T {top plate to VCM, opened first by phase 1e} 950 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=MTPP l=0.3u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 230 0 1 {name=l25 lab=VCM}
C {lab_pin.sym} 880 200 0 0 {name=l26 lab=TOPCM_B}
C {lab_pin.sym} 920 170 0 1 {name=l27 lab=TOPP}
C {lab_pin.sym} 920 200 0 1 {name=l28 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MSNP l=0.3u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l29 lab=SUMP}
C {lab_pin.sym} 1180 0 0 0 {name=l30 lab=TOPSUM}
C {lab_pin.sym} 1220 30 0 1 {name=l31 lab=TOPP}
C {lab_pin.sym} 1220 0 0 1 {name=l32 lab=VSS}
T {top plate to the summing node in phase 2e} 1250 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MSPP l=0.3u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l33 lab=SUMP}
C {lab_pin.sym} 1180 200 0 0 {name=l34 lab=TOPSUM_B}
C {lab_pin.sym} 1220 170 0 1 {name=l35 lab=TOPP}
C {lab_pin.sym} 1220 200 0 1 {name=l36 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MINN l=0.3u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l39 lab=INN}
C {lab_pin.sym} 1980 0 0 0 {name=l40 lab=PHI1}
C {lab_pin.sym} 2020 30 0 1 {name=l41 lab=BOTN}
C {lab_pin.sym} 2020 0 0 1 {name=l42 lab=VSS}
T {input switch, L = 0.3u keeps a mid-rail TG on at slow_cold, fingers as drawn} 2050 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=MIPN l=0.3u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 230 0 1 {name=l43 lab=INN}
C {lab_pin.sym} 1980 200 0 0 {name=l44 lab=PHI1_B}
C {lab_pin.sym} 2020 170 0 1 {name=l45 lab=BOTN}
C {lab_pin.sym} 2020 200 0 1 {name=l46 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 0 0 0 {name=MBNN l=0.3u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 1 {name=l47 lab=VCM}
C {lab_pin.sym} 2280 0 0 0 {name=l48 lab=PHI2}
C {lab_pin.sym} 2320 30 0 1 {name=l49 lab=BOTN}
C {lab_pin.sym} 2320 0 0 1 {name=l50 lab=VSS}
T {bottom plate to VCM in phase 2} 2350 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 200 0 0 {name=MBPN l=0.3u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 230 0 1 {name=l51 lab=VCM}
C {lab_pin.sym} 2280 200 0 0 {name=l52 lab=PHI2_B}
C {lab_pin.sym} 2320 170 0 1 {name=l53 lab=BOTN}
C {lab_pin.sym} 2320 200 0 1 {name=l54 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 2600 100 0 0 {name=CSN1 model=cap_cmim w=13.76u l=13.76u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 70 0 1 {name=lCSN1t lab=TOPN}
C {lab_pin.sym} 2600 130 0 1 {name=lCSN1b lab=BOTN}
C {sg13g2_pr/cap_cmim.sym} 2600 200 0 0 {name=CSN2 model=cap_cmim w=13.76u l=13.76u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 170 0 1 {name=lCSN2t lab=TOPN}
C {lab_pin.sym} 2600 230 0 1 {name=lCSN2b lab=BOTN}
C {sg13g2_pr/cap_cmim.sym} 2600 300 0 0 {name=CSN3 model=cap_cmim w=13.76u l=13.76u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 270 0 1 {name=lCSN3t lab=TOPN}
C {lab_pin.sym} 2600 330 0 1 {name=lCSN3b lab=BOTN}
C {sg13g2_pr/cap_cmim.sym} 2600 400 0 0 {name=CSN4 model=cap_cmim w=13.76u l=13.76u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 370 0 1 {name=lCSN4t lab=TOPN}
C {lab_pin.sym} 2600 430 0 1 {name=lCSN4b lab=BOTN}
C {sg13g2_pr/cap_cmim.sym} 2600 500 0 0 {name=CSN5 model=cap_cmim w=13.76u l=13.76u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 470 0 1 {name=lCSN5t lab=TOPN}
C {lab_pin.sym} 2600 530 0 1 {name=lCSN5b lab=BOTN}
C {sg13g2_pr/cap_cmim.sym} 2600 600 0 0 {name=CSN6 model=cap_cmim w=13.76u l=13.76u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 570 0 1 {name=lCSN6t lab=TOPN}
C {lab_pin.sym} 2600 630 0 1 {name=lCSN6b lab=BOTN}
C {sg13g2_pr/cap_cmim.sym} 2600 700 0 0 {name=CSN7 model=cap_cmim w=13.76u l=13.76u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 670 0 1 {name=lCSN7t lab=TOPN}
C {lab_pin.sym} 2600 730 0 1 {name=lCSN7b lab=BOTN}
T {Cs1 = 2.0 pF in seven 286 fF units, 10 kT/C budget} 2620 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 0 0 0 {name=MTNN l=0.3u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 -30 0 1 {name=l59 lab=VCM}
C {lab_pin.sym} 2880 0 0 0 {name=l60 lab=TOPCM}
C {lab_pin.sym} 2920 30 0 1 {name=l61 lab=TOPN}
C {lab_pin.sym} 2920 0 0 1 {name=l62 lab=VSS}
T {top plate to VCM, opened first by phase 1e} 2950 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 200 0 0 {name=MTPN l=0.3u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 230 0 1 {name=l63 lab=VCM}
C {lab_pin.sym} 2880 200 0 0 {name=l64 lab=TOPCM_B}
C {lab_pin.sym} 2920 170 0 1 {name=l65 lab=TOPN}
C {lab_pin.sym} 2920 200 0 1 {name=l66 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 0 0 0 {name=MSNN l=0.3u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 1 {name=l67 lab=SUMN}
C {lab_pin.sym} 3180 0 0 0 {name=l68 lab=TOPSUM}
C {lab_pin.sym} 3220 30 0 1 {name=l69 lab=TOPN}
C {lab_pin.sym} 3220 0 0 1 {name=l70 lab=VSS}
T {top plate to the summing node in phase 2e} 3250 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 200 0 0 {name=MSPN l=0.3u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 230 0 1 {name=l71 lab=SUMN}
C {lab_pin.sym} 3180 200 0 0 {name=l72 lab=TOPSUM_B}
C {lab_pin.sym} 3220 170 0 1 {name=l73 lab=TOPN}
C {lab_pin.sym} 3220 200 0 1 {name=l74 lab=VDDA}
