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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MINP l=0.3u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l77 lab=INP}
C {lab_pin.sym} -20 0 0 0 {name=l78 lab=PHI1}
C {lab_pin.sym} 20 30 0 1 {name=l79 lab=BOTP}
C {lab_pin.sym} 20 0 0 1 {name=l80 lab=VSS}
T {input switch, L = 0.3u keeps a mid-rail TG on at slow_cold} 50 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MIPP l=0.3u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l81 lab=INP}
C {lab_pin.sym} -20 200 0 0 {name=l82 lab=PHI1_B}
C {lab_pin.sym} 20 170 0 1 {name=l83 lab=BOTP}
C {lab_pin.sym} 20 200 0 1 {name=l84 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MBNP l=0.3u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l85 lab=VCM}
C {lab_pin.sym} 280 0 0 0 {name=l86 lab=PHI2}
C {lab_pin.sym} 320 30 0 1 {name=l87 lab=BOTP}
C {lab_pin.sym} 320 0 0 1 {name=l88 lab=VSS}
T {bottom plate to VCM in phase 2} 350 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MBPP l=0.3u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 230 0 1 {name=l89 lab=VCM}
C {lab_pin.sym} 280 200 0 0 {name=l90 lab=PHI2_B}
C {lab_pin.sym} 320 170 0 1 {name=l91 lab=BOTP}
C {lab_pin.sym} 320 200 0 1 {name=l92 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 600 100 0 0 {name=CSP model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 600 70 0 1 {name=l93 lab=TOPP}
C {lab_pin.sym} 600 130 0 1 {name=l94 lab=BOTP}
T {Cs2 = 0.5 pF, quarter of Cs1} 620 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 100 0 0 {name=CBP model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 700 70 0 1 {name=l95 lab=BOTP}
C {lab_pin.sym} 700 130 0 1 {name=l96 lab=VSS}
T {bottom plate and input wiring} 720 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MTNP l=0.3u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l97 lab=VCM}
C {lab_pin.sym} 880 0 0 0 {name=l98 lab=TOPCM}
C {lab_pin.sym} 920 30 0 1 {name=l99 lab=TOPP}
C {lab_pin.sym} 920 0 0 1 {name=l100 lab=VSS}
T {top plate to VCM, opened first by phase 1e} 950 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=MTPP l=0.3u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 230 0 1 {name=l101 lab=VCM}
C {lab_pin.sym} 880 200 0 0 {name=l102 lab=TOPCM_B}
C {lab_pin.sym} 920 170 0 1 {name=l103 lab=TOPP}
C {lab_pin.sym} 920 200 0 1 {name=l104 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MSNP l=0.3u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l105 lab=SUMP}
C {lab_pin.sym} 1180 0 0 0 {name=l106 lab=TOPSUM}
C {lab_pin.sym} 1220 30 0 1 {name=l107 lab=TOPP}
C {lab_pin.sym} 1220 0 0 1 {name=l108 lab=VSS}
T {top plate to the summing node in phase 2e} 1250 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MSPP l=0.3u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l109 lab=SUMP}
C {lab_pin.sym} 1180 200 0 0 {name=l110 lab=TOPSUM_B}
C {lab_pin.sym} 1220 170 0 1 {name=l111 lab=TOPP}
C {lab_pin.sym} 1220 200 0 1 {name=l112 lab=VDDA}
C {sg13g2_pr/cap_cpara.sym} 1500 100 0 0 {name=CTP model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1500 70 0 1 {name=l113 lab=TOPP}
C {lab_pin.sym} 1500 130 0 1 {name=l114 lab=VSS}
T {top plate wiring and switch junctions} 1520 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MINN l=0.3u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l115 lab=INN}
C {lab_pin.sym} 1980 0 0 0 {name=l116 lab=PHI1}
C {lab_pin.sym} 2020 30 0 1 {name=l117 lab=BOTN}
C {lab_pin.sym} 2020 0 0 1 {name=l118 lab=VSS}
T {input switch, L = 0.3u keeps a mid-rail TG on at slow_cold} 2050 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=MIPN l=0.3u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 230 0 1 {name=l119 lab=INN}
C {lab_pin.sym} 1980 200 0 0 {name=l120 lab=PHI1_B}
C {lab_pin.sym} 2020 170 0 1 {name=l121 lab=BOTN}
C {lab_pin.sym} 2020 200 0 1 {name=l122 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 0 0 0 {name=MBNN l=0.3u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 1 {name=l123 lab=VCM}
C {lab_pin.sym} 2280 0 0 0 {name=l124 lab=PHI2}
C {lab_pin.sym} 2320 30 0 1 {name=l125 lab=BOTN}
C {lab_pin.sym} 2320 0 0 1 {name=l126 lab=VSS}
T {bottom plate to VCM in phase 2} 2350 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 200 0 0 {name=MBPN l=0.3u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 230 0 1 {name=l127 lab=VCM}
C {lab_pin.sym} 2280 200 0 0 {name=l128 lab=PHI2_B}
C {lab_pin.sym} 2320 170 0 1 {name=l129 lab=BOTN}
C {lab_pin.sym} 2320 200 0 1 {name=l130 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 2600 100 0 0 {name=CSN model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 70 0 1 {name=l131 lab=TOPN}
C {lab_pin.sym} 2600 130 0 1 {name=l132 lab=BOTN}
T {Cs2 = 0.5 pF, quarter of Cs1} 2620 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2700 100 0 0 {name=CBN model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2700 70 0 1 {name=l133 lab=BOTN}
C {lab_pin.sym} 2700 130 0 1 {name=l134 lab=VSS}
T {bottom plate and input wiring} 2720 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 0 0 0 {name=MTNN l=0.3u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 -30 0 1 {name=l135 lab=VCM}
C {lab_pin.sym} 2880 0 0 0 {name=l136 lab=TOPCM}
C {lab_pin.sym} 2920 30 0 1 {name=l137 lab=TOPN}
C {lab_pin.sym} 2920 0 0 1 {name=l138 lab=VSS}
T {top plate to VCM, opened first by phase 1e} 2950 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 200 0 0 {name=MTPN l=0.3u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 230 0 1 {name=l139 lab=VCM}
C {lab_pin.sym} 2880 200 0 0 {name=l140 lab=TOPCM_B}
C {lab_pin.sym} 2920 170 0 1 {name=l141 lab=TOPN}
C {lab_pin.sym} 2920 200 0 1 {name=l142 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 0 0 0 {name=MSNN l=0.3u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 1 {name=l143 lab=SUMN}
C {lab_pin.sym} 3180 0 0 0 {name=l144 lab=TOPSUM}
C {lab_pin.sym} 3220 30 0 1 {name=l145 lab=TOPN}
C {lab_pin.sym} 3220 0 0 1 {name=l146 lab=VSS}
T {top plate to the summing node in phase 2e} 3250 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 200 0 0 {name=MSPN l=0.3u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 230 0 1 {name=l147 lab=SUMN}
C {lab_pin.sym} 3180 200 0 0 {name=l148 lab=TOPSUM_B}
C {lab_pin.sym} 3220 170 0 1 {name=l149 lab=TOPN}
C {lab_pin.sym} 3220 200 0 1 {name=l150 lab=VDDA}
C {sg13g2_pr/cap_cpara.sym} 3500 100 0 0 {name=CTN model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 3500 70 0 1 {name=l151 lab=TOPN}
C {lab_pin.sym} 3500 130 0 1 {name=l152 lab=VSS}
T {top plate wiring and switch junctions} 3520 140 0 0 0.2 0.2 {}
