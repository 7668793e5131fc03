v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 40 0 0 {name=p1 lab=IBIAS}
C {iopin.sym} -400 80 0 0 {name=p2 lab=IB1}
C {iopin.sym} -400 120 0 0 {name=p3 lab=IB2}
C {iopin.sym} -400 160 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MREF l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {diode for the 10 uA input, L = 2u for output resistance and matching} 50 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MOUT1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=IB1}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
T {10 uA to the first OTA} 350 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MOUT2 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=IB2}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=IBIAS}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VSS}
T {10 uA to the second OTA} 650 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=CDEC model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l13 lab=IBIAS}
C {lab_pin.sym} 900 30 0 1 {name=l14 lab=VSS}
T {150 fF keeps switching kicks off the mirror gate} 920 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 0 0 0 {name=CWI model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l15 lab=IBIAS}
C {lab_pin.sym} 1100 30 0 1 {name=l16 lab=VSS}
T {input pin wiring} 1120 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 0 0 0 {name=CW1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 lab=IB1}
C {lab_pin.sym} 1300 30 0 1 {name=l18 lab=VSS}
T {route to the first OTA} 1320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 0 0 0 {name=CW2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 1 {name=l19 lab=IB2}
C {lab_pin.sym} 1500 30 0 1 {name=l20 lab=VSS}
T {route to the second OTA} 1520 40 0 0 0.2 0.2 {}
