v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=VREFP}
C {iopin.sym} -600 40 0 0 {name=p2 lab=VREFN}
C {iopin.sym} -600 80 0 0 {name=p3 lab=T8}
C {iopin.sym} -600 120 0 0 {name=p4 lab=T10}
C {iopin.sym} -600 160 0 0 {name=p5 lab=T12}
C {iopin.sym} -600 200 0 0 {name=p6 lab=T14}
C {iopin.sym} -600 240 0 0 {name=p7 lab=T16}
C {iopin.sym} -600 280 0 0 {name=p8 lab=T18}
C {iopin.sym} -600 320 0 0 {name=p9 lab=T20}
C {iopin.sym} -600 360 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/rsil.sym} 0 1400 0 0 {name=RSEGMENT1 w=1u l=42u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1370 0 1 {name=l1 lab=T1}
C {lab_pin.sym} 0 1430 0 1 {name=l2 lab=VREFN}
C {sg13g2_pr/rsil.sym} 200 1400 0 0 {name=RSEGMENT2 w=1u l=42u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1370 0 1 {name=l3 lab=T2}
C {lab_pin.sym} 200 1430 0 1 {name=l4 lab=T1}
C {sg13g2_pr/rsil.sym} 400 1400 0 0 {name=RSEGMENT3 w=1u l=42u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1370 0 1 {name=l5 lab=T3}
C {lab_pin.sym} 400 1430 0 1 {name=l6 lab=T2}
C {sg13g2_pr/rsil.sym} 600 1400 0 0 {name=RSEGMENT4 w=1u l=42u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1370 0 1 {name=l7 lab=T4}
C {lab_pin.sym} 600 1430 0 1 {name=l8 lab=T3}
C {sg13g2_pr/rsil.sym} 800 1400 0 0 {name=RSEGMENT5 w=1u l=42u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1370 0 1 {name=l9 lab=T5}
C {lab_pin.sym} 800 1430 0 1 {name=l10 lab=T4}
C {sg13g2_pr/rsil.sym} 1000 1400 0 0 {name=RSEGMENT6 w=1u l=42u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1370 0 1 {name=l11 lab=T6}
C {lab_pin.sym} 1000 1430 0 1 {name=l12 lab=T5}
C {sg13g2_pr/rsil.sym} 1200 1400 0 0 {name=RSEGMENT7 w=1u l=42u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1370 0 1 {name=l13 lab=T7}
C {lab_pin.sym} 1200 1430 0 1 {name=l14 lab=T6}
C {sg13g2_pr/rsil.sym} 0 1200 0 0 {name=RSEGMENT8 w=1u l=42u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 1 {name=l15 lab=T8}
C {lab_pin.sym} 0 1230 0 1 {name=l16 lab=T7}
C {sg13g2_pr/rsil.sym} 200 1200 0 0 {name=RSEGMENT9 w=1u l=42u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1170 0 1 {name=l17 lab=T9}
C {lab_pin.sym} 200 1230 0 1 {name=l18 lab=T8}
C {sg13g2_pr/rsil.sym} 400 1200 0 0 {name=RSEGMENT10 w=1u l=42u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1170 0 1 {name=l19 lab=T10}
C {lab_pin.sym} 400 1230 0 1 {name=l20 lab=T9}
C {sg13g2_pr/rsil.sym} 600 1200 0 0 {name=RSEGMENT11 w=1u l=42u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1170 0 1 {name=l21 lab=T11}
C {lab_pin.sym} 600 1230 0 1 {name=l22 lab=T10}
C {sg13g2_pr/rsil.sym} 800 1200 0 0 {name=RSEGMENT12 w=1u l=42u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1170 0 1 {name=l23 lab=T12}
C {lab_pin.sym} 800 1230 0 1 {name=l24 lab=T11}
C {sg13g2_pr/rsil.sym} 1000 1200 0 0 {name=RSEGMENT13 w=1u l=42u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1170 0 1 {name=l25 lab=T13}
C {lab_pin.sym} 1000 1230 0 1 {name=l26 lab=T12}
C {sg13g2_pr/rsil.sym} 1200 1200 0 0 {name=RSEGMENT14 w=1u l=42u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1170 0 1 {name=l27 lab=T14}
C {lab_pin.sym} 1200 1230 0 1 {name=l28 lab=T13}
C {sg13g2_pr/rsil.sym} 0 1000 0 0 {name=RSEGMENT15 w=1u l=42u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 1 {name=l29 lab=T15}
C {lab_pin.sym} 0 1030 0 1 {name=l30 lab=T14}
C {sg13g2_pr/rsil.sym} 200 1000 0 0 {name=RSEGMENT16 w=1u l=42u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 970 0 1 {name=l31 lab=T16}
C {lab_pin.sym} 200 1030 0 1 {name=l32 lab=T15}
C {sg13g2_pr/rsil.sym} 400 1000 0 0 {name=RSEGMENT17 w=1u l=42u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 970 0 1 {name=l33 lab=T17}
C {lab_pin.sym} 400 1030 0 1 {name=l34 lab=T16}
C {sg13g2_pr/rsil.sym} 600 1000 0 0 {name=RSEGMENT18 w=1u l=42u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 970 0 1 {name=l35 lab=T18}
C {lab_pin.sym} 600 1030 0 1 {name=l36 lab=T17}
C {sg13g2_pr/rsil.sym} 800 1000 0 0 {name=RSEGMENT19 w=1u l=42u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 970 0 1 {name=l37 lab=T19}
C {lab_pin.sym} 800 1030 0 1 {name=l38 lab=T18}
C {sg13g2_pr/rsil.sym} 1000 1000 0 0 {name=RSEGMENT20 w=1u l=42u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 970 0 1 {name=l39 lab=T20}
C {lab_pin.sym} 1000 1030 0 1 {name=l40 lab=T19}
C {sg13g2_pr/rsil.sym} 1200 1000 0 0 {name=RSEGMENT21 w=1u l=42u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 970 0 1 {name=l41 lab=T21}
C {lab_pin.sym} 1200 1030 0 1 {name=l42 lab=T20}
C {sg13g2_pr/rsil.sym} 0 800 0 0 {name=RSEGMENT22 w=1u l=42u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 1 {name=l43 lab=T22}
C {lab_pin.sym} 0 830 0 1 {name=l44 lab=T21}
C {sg13g2_pr/rsil.sym} 200 800 0 0 {name=RSEGMENT23 w=1u l=42u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 770 0 1 {name=l45 lab=T23}
C {lab_pin.sym} 200 830 0 1 {name=l46 lab=T22}
C {sg13g2_pr/rsil.sym} 400 800 0 0 {name=RSEGMENT24 w=1u l=42u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 770 0 1 {name=l47 lab=T24}
C {lab_pin.sym} 400 830 0 1 {name=l48 lab=T23}
C {sg13g2_pr/rsil.sym} 600 800 0 0 {name=RSEGMENT25 w=1u l=42u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 770 0 1 {name=l49 lab=T25}
C {lab_pin.sym} 600 830 0 1 {name=l50 lab=T24}
C {sg13g2_pr/rsil.sym} 800 800 0 0 {name=RSEGMENT26 w=1u l=42u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 770 0 1 {name=l51 lab=T26}
C {lab_pin.sym} 800 830 0 1 {name=l52 lab=T25}
C {sg13g2_pr/rsil.sym} 1000 800 0 0 {name=RSEGMENT27 w=1u l=42u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 770 0 1 {name=l53 lab=T27}
C {lab_pin.sym} 1000 830 0 1 {name=l54 lab=T26}
C {sg13g2_pr/rsil.sym} 1200 800 0 0 {name=RSEGMENT28 w=1u l=42u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 770 0 1 {name=l55 lab=VREFP}
C {lab_pin.sym} 1200 830 0 1 {name=l56 lab=T27}
T {28 equal rsil segments, 1u x 42u for 300 ohm, 71 uA at tt, about 88 uA expected at fast_cold} 0 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1800 0 0 {name=CDECOUPLE8 model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1770 0 1 {name=l57 lab=T8}
C {lab_pin.sym} 0 1830 0 1 {name=l58 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 1800 0 0 {name=CDECOUPLE10 model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 200 1770 0 1 {name=l59 lab=T10}
C {lab_pin.sym} 200 1830 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 1800 0 0 {name=CDECOUPLE12 model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 400 1770 0 1 {name=l61 lab=T12}
C {lab_pin.sym} 400 1830 0 1 {name=l62 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 1800 0 0 {name=CDECOUPLE14 model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 600 1770 0 1 {name=l63 lab=T14}
C {lab_pin.sym} 600 1830 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 1800 0 0 {name=CDECOUPLE16 model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 800 1770 0 1 {name=l65 lab=T16}
C {lab_pin.sym} 800 1830 0 1 {name=l66 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 1800 0 0 {name=CDECOUPLE18 model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1770 0 1 {name=l67 lab=T18}
C {lab_pin.sym} 1000 1830 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 1800 0 0 {name=CDECOUPLE20 model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1770 0 1 {name=l69 lab=T20}
C {lab_pin.sym} 1200 1830 0 1 {name=l70 lab=VSS}
T {tap decoupling, 9u x 9u balances tap kickback against x2 kickback at tt} 0 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2000 0 0 {name=CWIRE1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 1970 0 1 {name=l71 lab=T8}
C {lab_pin.sym} 0 2030 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 2000 0 0 {name=CWIRE2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 200 1970 0 1 {name=l73 lab=T10}
C {lab_pin.sym} 200 2030 0 1 {name=l74 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 2000 0 0 {name=CWIRE3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 400 1970 0 1 {name=l75 lab=T12}
C {lab_pin.sym} 400 2030 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 2000 0 0 {name=CWIRE4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 1970 0 1 {name=l77 lab=T14}
C {lab_pin.sym} 600 2030 0 1 {name=l78 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 2000 0 0 {name=CWIRE5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 800 1970 0 1 {name=l79 lab=T16}
C {lab_pin.sym} 800 2030 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 2000 0 0 {name=CWIRE6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 1970 0 1 {name=l81 lab=T18}
C {lab_pin.sym} 1000 2030 0 1 {name=l82 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 2000 0 0 {name=CWIRE7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 1970 0 1 {name=l83 lab=T20}
C {lab_pin.sym} 1200 2030 0 1 {name=l84 lab=VSS}
T {estimated tap wiring to seven comparators} 0 1940 0 0 0.2 0.2 {}
