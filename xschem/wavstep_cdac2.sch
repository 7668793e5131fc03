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
C {ipin.sym} -800 240 0 0 {name=p6 lab=PUPB1}
C {ipin.sym} -800 280 0 0 {name=p7 lab=PDN1}
C {ipin.sym} -800 320 0 0 {name=p8 lab=NUPB1}
C {ipin.sym} -800 360 0 0 {name=p9 lab=NDN1}
C {ipin.sym} -800 400 0 0 {name=p10 lab=PUPB2}
C {ipin.sym} -800 440 0 0 {name=p11 lab=PDN2}
C {ipin.sym} -800 480 0 0 {name=p12 lab=NUPB2}
C {ipin.sym} -800 520 0 0 {name=p13 lab=NDN2}
C {ipin.sym} -800 560 0 0 {name=p14 lab=PUPB3}
C {ipin.sym} -800 600 0 0 {name=p15 lab=PDN3}
C {ipin.sym} -800 640 0 0 {name=p16 lab=NUPB3}
C {ipin.sym} -800 680 0 0 {name=p17 lab=NDN3}
C {ipin.sym} -800 720 0 0 {name=p18 lab=PUPB4}
C {ipin.sym} -800 760 0 0 {name=p19 lab=PDN4}
C {ipin.sym} -800 800 0 0 {name=p20 lab=NUPB4}
C {ipin.sym} -800 840 0 0 {name=p21 lab=NDN4}
C {ipin.sym} -800 880 0 0 {name=p22 lab=PUPB5}
C {ipin.sym} -800 920 0 0 {name=p23 lab=PDN5}
C {ipin.sym} -800 960 0 0 {name=p24 lab=NUPB5}
C {ipin.sym} -800 1000 0 0 {name=p25 lab=NDN5}
C {ipin.sym} -800 1040 0 0 {name=p26 lab=PUPB6}
C {ipin.sym} -800 1080 0 0 {name=p27 lab=PDN6}
C {ipin.sym} -800 1120 0 0 {name=p28 lab=NUPB6}
C {ipin.sym} -800 1160 0 0 {name=p29 lab=NDN6}
C {ipin.sym} -800 1200 0 0 {name=p30 lab=PUPB7}
C {ipin.sym} -800 1240 0 0 {name=p31 lab=PDN7}
C {ipin.sym} -800 1280 0 0 {name=p32 lab=NUPB7}
C {ipin.sym} -800 1320 0 0 {name=p33 lab=NDN7}
C {ipin.sym} -600 1360 0 0 {name=p34 lab=PHI2}
C {ipin.sym} -600 1400 0 0 {name=p35 lab=PHI2_B}
C {ipin.sym} -600 1440 0 0 {name=p36 lab=TOPCM}
C {ipin.sym} -600 1480 0 0 {name=p37 lab=TOPCM_B}
C {ipin.sym} -600 1520 0 0 {name=p38 lab=TOPSUM}
C {ipin.sym} -600 1560 0 0 {name=p39 lab=TOPSUM_B}
C {iopin.sym} -600 1600 0 0 {name=p40 lab=VDDA}
C {iopin.sym} -600 1640 0 0 {name=p41 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MRP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 1 {name=l495 lab=VREFP}
C {lab_pin.sym} 1380 0 0 0 {name=l496 lab=PUPB1}
C {lab_pin.sym} 1420 -30 0 1 {name=l497 lab=BP1}
C {lab_pin.sym} 1420 0 0 1 {name=l498 lab=VDDA}
T {to VREFP, strong overdrive at 1.08 V} 1450 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 0 0 0 {name=MFP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l499 lab=VREFN}
C {lab_pin.sym} 1680 0 0 0 {name=l500 lab=PDN1}
C {lab_pin.sym} 1720 30 0 1 {name=l501 lab=BP1}
C {lab_pin.sym} 1720 0 0 1 {name=l502 lab=VSS}
T {to VREFN} 1750 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MCNP1 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l503 lab=VCM}
C {lab_pin.sym} 1980 0 0 0 {name=l504 lab=PHI2_B}
C {lab_pin.sym} 2020 30 0 1 {name=l505 lab=BP1}
C {lab_pin.sym} 2020 0 0 1 {name=l506 lab=VSS}
T {to VCM outside phase 2, small since it settles in phase 1 with the top plate on VCM} 2050 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=MCPP1 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 230 0 1 {name=l507 lab=VCM}
C {lab_pin.sym} 1980 200 0 0 {name=l508 lab=PHI2}
C {lab_pin.sym} 2020 170 0 1 {name=l509 lab=BP1}
C {lab_pin.sym} 2020 200 0 1 {name=l510 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 2300 0 0 0 {name=CUP1 model=cap_cmim w=6.85u l=6.85u m=1 spiceprefix=X}
C {lab_pin.sym} 2300 -30 0 1 {name=l511 lab=TOPP}
C {lab_pin.sym} 2300 30 0 1 {name=l512 lab=BP1}
T {72 fF unit, a2 = 1 with Ci2} 2320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 0 0 0 {name=CWP1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 1 {name=l513 lab=BP1}
C {lab_pin.sym} 2400 30 0 1 {name=l514 lab=VSS}
T {bottom plate wiring} 2420 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=MRN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 430 0 1 {name=l515 lab=VREFP}
C {lab_pin.sym} 1380 400 0 0 {name=l516 lab=NUPB1}
C {lab_pin.sym} 1420 370 0 1 {name=l517 lab=BN1}
C {lab_pin.sym} 1420 400 0 1 {name=l518 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 400 0 0 {name=MFN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 370 0 1 {name=l519 lab=VREFN}
C {lab_pin.sym} 1680 400 0 0 {name=l520 lab=NDN1}
C {lab_pin.sym} 1720 430 0 1 {name=l521 lab=BN1}
C {lab_pin.sym} 1720 400 0 1 {name=l522 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=MCNN1 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=l523 lab=VCM}
C {lab_pin.sym} 1980 400 0 0 {name=l524 lab=PHI2_B}
C {lab_pin.sym} 2020 430 0 1 {name=l525 lab=BN1}
C {lab_pin.sym} 2020 400 0 1 {name=l526 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=MCPN1 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 630 0 1 {name=l527 lab=VCM}
C {lab_pin.sym} 1980 600 0 0 {name=l528 lab=PHI2}
C {lab_pin.sym} 2020 570 0 1 {name=l529 lab=BN1}
C {lab_pin.sym} 2020 600 0 1 {name=l530 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 2300 400 0 0 {name=CUN1 model=cap_cmim w=6.85u l=6.85u m=1 spiceprefix=X}
C {lab_pin.sym} 2300 370 0 1 {name=l531 lab=TOPN}
C {lab_pin.sym} 2300 430 0 1 {name=l532 lab=BN1}
C {sg13g2_pr/cap_cpara.sym} 2400 400 0 0 {name=CWN1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2400 370 0 1 {name=l533 lab=BN1}
C {lab_pin.sym} 2400 430 0 1 {name=l534 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MRP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 30 0 1 {name=l535 lab=VREFP}
C {lab_pin.sym} 2780 0 0 0 {name=l536 lab=PUPB2}
C {lab_pin.sym} 2820 -30 0 1 {name=l537 lab=BP2}
C {lab_pin.sym} 2820 0 0 1 {name=l538 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 0 0 0 {name=MFP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 -30 0 1 {name=l539 lab=VREFN}
C {lab_pin.sym} 3080 0 0 0 {name=l540 lab=PDN2}
C {lab_pin.sym} 3120 30 0 1 {name=l541 lab=BP2}
C {lab_pin.sym} 3120 0 0 1 {name=l542 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 0 0 0 {name=MCNP2 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 -30 0 1 {name=l543 lab=VCM}
C {lab_pin.sym} 3380 0 0 0 {name=l544 lab=PHI2_B}
C {lab_pin.sym} 3420 30 0 1 {name=l545 lab=BP2}
C {lab_pin.sym} 3420 0 0 1 {name=l546 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 200 0 0 {name=MCPP2 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 230 0 1 {name=l547 lab=VCM}
C {lab_pin.sym} 3380 200 0 0 {name=l548 lab=PHI2}
C {lab_pin.sym} 3420 170 0 1 {name=l549 lab=BP2}
C {lab_pin.sym} 3420 200 0 1 {name=l550 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 3700 0 0 0 {name=CUP2 model=cap_cmim w=6.85u l=6.85u m=1 spiceprefix=X}
C {lab_pin.sym} 3700 -30 0 1 {name=l551 lab=TOPP}
C {lab_pin.sym} 3700 30 0 1 {name=l552 lab=BP2}
C {sg13g2_pr/cap_cpara.sym} 3800 0 0 0 {name=CWP2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 3800 -30 0 1 {name=l553 lab=BP2}
C {lab_pin.sym} 3800 30 0 1 {name=l554 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 400 0 0 {name=MRN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 430 0 1 {name=l555 lab=VREFP}
C {lab_pin.sym} 2780 400 0 0 {name=l556 lab=NUPB2}
C {lab_pin.sym} 2820 370 0 1 {name=l557 lab=BN2}
C {lab_pin.sym} 2820 400 0 1 {name=l558 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 400 0 0 {name=MFN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 370 0 1 {name=l559 lab=VREFN}
C {lab_pin.sym} 3080 400 0 0 {name=l560 lab=NDN2}
C {lab_pin.sym} 3120 430 0 1 {name=l561 lab=BN2}
C {lab_pin.sym} 3120 400 0 1 {name=l562 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 400 0 0 {name=MCNN2 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 370 0 1 {name=l563 lab=VCM}
C {lab_pin.sym} 3380 400 0 0 {name=l564 lab=PHI2_B}
C {lab_pin.sym} 3420 430 0 1 {name=l565 lab=BN2}
C {lab_pin.sym} 3420 400 0 1 {name=l566 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 600 0 0 {name=MCPN2 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 630 0 1 {name=l567 lab=VCM}
C {lab_pin.sym} 3380 600 0 0 {name=l568 lab=PHI2}
C {lab_pin.sym} 3420 570 0 1 {name=l569 lab=BN2}
C {lab_pin.sym} 3420 600 0 1 {name=l570 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 3700 400 0 0 {name=CUN2 model=cap_cmim w=6.85u l=6.85u m=1 spiceprefix=X}
C {lab_pin.sym} 3700 370 0 1 {name=l571 lab=TOPN}
C {lab_pin.sym} 3700 430 0 1 {name=l572 lab=BN2}
C {sg13g2_pr/cap_cpara.sym} 3800 400 0 0 {name=CWN2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 3800 370 0 1 {name=l573 lab=BN2}
C {lab_pin.sym} 3800 430 0 1 {name=l574 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 0 0 0 {name=MRP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 30 0 1 {name=l575 lab=VREFP}
C {lab_pin.sym} 4180 0 0 0 {name=l576 lab=PUPB3}
C {lab_pin.sym} 4220 -30 0 1 {name=l577 lab=BP3}
C {lab_pin.sym} 4220 0 0 1 {name=l578 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 0 0 0 {name=MFP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 -30 0 1 {name=l579 lab=VREFN}
C {lab_pin.sym} 4480 0 0 0 {name=l580 lab=PDN3}
C {lab_pin.sym} 4520 30 0 1 {name=l581 lab=BP3}
C {lab_pin.sym} 4520 0 0 1 {name=l582 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 0 0 0 {name=MCNP3 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 -30 0 1 {name=l583 lab=VCM}
C {lab_pin.sym} 4780 0 0 0 {name=l584 lab=PHI2_B}
C {lab_pin.sym} 4820 30 0 1 {name=l585 lab=BP3}
C {lab_pin.sym} 4820 0 0 1 {name=l586 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 200 0 0 {name=MCPP3 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 230 0 1 {name=l587 lab=VCM}
C {lab_pin.sym} 4780 200 0 0 {name=l588 lab=PHI2}
C {lab_pin.sym} 4820 170 0 1 {name=l589 lab=BP3}
C {lab_pin.sym} 4820 200 0 1 {name=l590 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 5100 0 0 0 {name=CUP3 model=cap_cmim w=6.85u l=6.85u m=1 spiceprefix=X}
C {lab_pin.sym} 5100 -30 0 1 {name=l591 lab=TOPP}
C {lab_pin.sym} 5100 30 0 1 {name=l592 lab=BP3}
C {sg13g2_pr/cap_cpara.sym} 5200 0 0 0 {name=CWP3 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 5200 -30 0 1 {name=l593 lab=BP3}
C {lab_pin.sym} 5200 30 0 1 {name=l594 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 400 0 0 {name=MRN3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 430 0 1 {name=l595 lab=VREFP}
C {lab_pin.sym} 4180 400 0 0 {name=l596 lab=NUPB3}
C {lab_pin.sym} 4220 370 0 1 {name=l597 lab=BN3}
C {lab_pin.sym} 4220 400 0 1 {name=l598 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 400 0 0 {name=MFN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 370 0 1 {name=l599 lab=VREFN}
C {lab_pin.sym} 4480 400 0 0 {name=l600 lab=NDN3}
C {lab_pin.sym} 4520 430 0 1 {name=l601 lab=BN3}
C {lab_pin.sym} 4520 400 0 1 {name=l602 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 400 0 0 {name=MCNN3 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 370 0 1 {name=l603 lab=VCM}
C {lab_pin.sym} 4780 400 0 0 {name=l604 lab=PHI2_B}
C {lab_pin.sym} 4820 430 0 1 {name=l605 lab=BN3}
C {lab_pin.sym} 4820 400 0 1 {name=l606 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 600 0 0 {name=MCPN3 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 630 0 1 {name=l607 lab=VCM}
C {lab_pin.sym} 4780 600 0 0 {name=l608 lab=PHI2}
C {lab_pin.sym} 4820 570 0 1 {name=l609 lab=BN3}
C {lab_pin.sym} 4820 600 0 1 {name=l610 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 5100 400 0 0 {name=CUN3 model=cap_cmim w=6.85u l=6.85u m=1 spiceprefix=X}
C {lab_pin.sym} 5100 370 0 1 {name=l611 lab=TOPN}
C {lab_pin.sym} 5100 430 0 1 {name=l612 lab=BN3}
C {sg13g2_pr/cap_cpara.sym} 5200 400 0 0 {name=CWN3 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 5200 370 0 1 {name=l613 lab=BN3}
C {lab_pin.sym} 5200 430 0 1 {name=l614 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 0 0 0 {name=MRP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 30 0 1 {name=l615 lab=VREFP}
C {lab_pin.sym} 5580 0 0 0 {name=l616 lab=PUPB4}
C {lab_pin.sym} 5620 -30 0 1 {name=l617 lab=BP4}
C {lab_pin.sym} 5620 0 0 1 {name=l618 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 5900 0 0 0 {name=MFP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5920 -30 0 1 {name=l619 lab=VREFN}
C {lab_pin.sym} 5880 0 0 0 {name=l620 lab=PDN4}
C {lab_pin.sym} 5920 30 0 1 {name=l621 lab=BP4}
C {lab_pin.sym} 5920 0 0 1 {name=l622 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 6200 0 0 0 {name=MCNP4 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6220 -30 0 1 {name=l623 lab=VCM}
C {lab_pin.sym} 6180 0 0 0 {name=l624 lab=PHI2_B}
C {lab_pin.sym} 6220 30 0 1 {name=l625 lab=BP4}
C {lab_pin.sym} 6220 0 0 1 {name=l626 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 6200 200 0 0 {name=MCPP4 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6220 230 0 1 {name=l627 lab=VCM}
C {lab_pin.sym} 6180 200 0 0 {name=l628 lab=PHI2}
C {lab_pin.sym} 6220 170 0 1 {name=l629 lab=BP4}
C {lab_pin.sym} 6220 200 0 1 {name=l630 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 6500 0 0 0 {name=CUP4 model=cap_cmim w=6.85u l=6.85u m=1 spiceprefix=X}
C {lab_pin.sym} 6500 -30 0 1 {name=l631 lab=TOPP}
C {lab_pin.sym} 6500 30 0 1 {name=l632 lab=BP4}
C {sg13g2_pr/cap_cpara.sym} 6600 0 0 0 {name=CWP4 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 6600 -30 0 1 {name=l633 lab=BP4}
C {lab_pin.sym} 6600 30 0 1 {name=l634 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 400 0 0 {name=MRN4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 430 0 1 {name=l635 lab=VREFP}
C {lab_pin.sym} 5580 400 0 0 {name=l636 lab=NUPB4}
C {lab_pin.sym} 5620 370 0 1 {name=l637 lab=BN4}
C {lab_pin.sym} 5620 400 0 1 {name=l638 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 5900 400 0 0 {name=MFN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5920 370 0 1 {name=l639 lab=VREFN}
C {lab_pin.sym} 5880 400 0 0 {name=l640 lab=NDN4}
C {lab_pin.sym} 5920 430 0 1 {name=l641 lab=BN4}
C {lab_pin.sym} 5920 400 0 1 {name=l642 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 6200 400 0 0 {name=MCNN4 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6220 370 0 1 {name=l643 lab=VCM}
C {lab_pin.sym} 6180 400 0 0 {name=l644 lab=PHI2_B}
C {lab_pin.sym} 6220 430 0 1 {name=l645 lab=BN4}
C {lab_pin.sym} 6220 400 0 1 {name=l646 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 6200 600 0 0 {name=MCPN4 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6220 630 0 1 {name=l647 lab=VCM}
C {lab_pin.sym} 6180 600 0 0 {name=l648 lab=PHI2}
C {lab_pin.sym} 6220 570 0 1 {name=l649 lab=BN4}
C {lab_pin.sym} 6220 600 0 1 {name=l650 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 6500 400 0 0 {name=CUN4 model=cap_cmim w=6.85u l=6.85u m=1 spiceprefix=X}
C {lab_pin.sym} 6500 370 0 1 {name=l651 lab=TOPN}
C {lab_pin.sym} 6500 430 0 1 {name=l652 lab=BN4}
C {sg13g2_pr/cap_cpara.sym} 6600 400 0 0 {name=CWN4 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 6600 370 0 1 {name=l653 lab=BN4}
C {lab_pin.sym} 6600 430 0 1 {name=l654 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 7000 0 0 0 {name=MRP5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7020 30 0 1 {name=l655 lab=VREFP}
C {lab_pin.sym} 6980 0 0 0 {name=l656 lab=PUPB5}
C {lab_pin.sym} 7020 -30 0 1 {name=l657 lab=BP5}
C {lab_pin.sym} 7020 0 0 1 {name=l658 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 7300 0 0 0 {name=MFP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7320 -30 0 1 {name=l659 lab=VREFN}
C {lab_pin.sym} 7280 0 0 0 {name=l660 lab=PDN5}
C {lab_pin.sym} 7320 30 0 1 {name=l661 lab=BP5}
C {lab_pin.sym} 7320 0 0 1 {name=l662 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 7600 0 0 0 {name=MCNP5 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7620 -30 0 1 {name=l663 lab=VCM}
C {lab_pin.sym} 7580 0 0 0 {name=l664 lab=PHI2_B}
C {lab_pin.sym} 7620 30 0 1 {name=l665 lab=BP5}
C {lab_pin.sym} 7620 0 0 1 {name=l666 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 7600 200 0 0 {name=MCPP5 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7620 230 0 1 {name=l667 lab=VCM}
C {lab_pin.sym} 7580 200 0 0 {name=l668 lab=PHI2}
C {lab_pin.sym} 7620 170 0 1 {name=l669 lab=BP5}
C {lab_pin.sym} 7620 200 0 1 {name=l670 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 7900 0 0 0 {name=CUP5 model=cap_cmim w=6.85u l=6.85u m=1 spiceprefix=X}
C {lab_pin.sym} 7900 -30 0 1 {name=l671 lab=TOPP}
C {lab_pin.sym} 7900 30 0 1 {name=l672 lab=BP5}
C {sg13g2_pr/cap_cpara.sym} 8000 0 0 0 {name=CWP5 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 8000 -30 0 1 {name=l673 lab=BP5}
C {lab_pin.sym} 8000 30 0 1 {name=l674 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 7000 400 0 0 {name=MRN5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7020 430 0 1 {name=l675 lab=VREFP}
C {lab_pin.sym} 6980 400 0 0 {name=l676 lab=NUPB5}
C {lab_pin.sym} 7020 370 0 1 {name=l677 lab=BN5}
C {lab_pin.sym} 7020 400 0 1 {name=l678 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 7300 400 0 0 {name=MFN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7320 370 0 1 {name=l679 lab=VREFN}
C {lab_pin.sym} 7280 400 0 0 {name=l680 lab=NDN5}
C {lab_pin.sym} 7320 430 0 1 {name=l681 lab=BN5}
C {lab_pin.sym} 7320 400 0 1 {name=l682 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 7600 400 0 0 {name=MCNN5 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7620 370 0 1 {name=l683 lab=VCM}
C {lab_pin.sym} 7580 400 0 0 {name=l684 lab=PHI2_B}
C {lab_pin.sym} 7620 430 0 1 {name=l685 lab=BN5}
C {lab_pin.sym} 7620 400 0 1 {name=l686 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 7600 600 0 0 {name=MCPN5 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7620 630 0 1 {name=l687 lab=VCM}
C {lab_pin.sym} 7580 600 0 0 {name=l688 lab=PHI2}
C {lab_pin.sym} 7620 570 0 1 {name=l689 lab=BN5}
C {lab_pin.sym} 7620 600 0 1 {name=l690 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 7900 400 0 0 {name=CUN5 model=cap_cmim w=6.85u l=6.85u m=1 spiceprefix=X}
C {lab_pin.sym} 7900 370 0 1 {name=l691 lab=TOPN}
C {lab_pin.sym} 7900 430 0 1 {name=l692 lab=BN5}
C {sg13g2_pr/cap_cpara.sym} 8000 400 0 0 {name=CWN5 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 8000 370 0 1 {name=l693 lab=BN5}
C {lab_pin.sym} 8000 430 0 1 {name=l694 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 8400 0 0 0 {name=MRP6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8420 30 0 1 {name=l695 lab=VREFP}
C {lab_pin.sym} 8380 0 0 0 {name=l696 lab=PUPB6}
C {lab_pin.sym} 8420 -30 0 1 {name=l697 lab=BP6}
C {lab_pin.sym} 8420 0 0 1 {name=l698 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 8700 0 0 0 {name=MFP6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8720 -30 0 1 {name=l699 lab=VREFN}
C {lab_pin.sym} 8680 0 0 0 {name=l700 lab=PDN6}
C {lab_pin.sym} 8720 30 0 1 {name=l701 lab=BP6}
C {lab_pin.sym} 8720 0 0 1 {name=l702 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 9000 0 0 0 {name=MCNP6 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9020 -30 0 1 {name=l703 lab=VCM}
C {lab_pin.sym} 8980 0 0 0 {name=l704 lab=PHI2_B}
C {lab_pin.sym} 9020 30 0 1 {name=l705 lab=BP6}
C {lab_pin.sym} 9020 0 0 1 {name=l706 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 9000 200 0 0 {name=MCPP6 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9020 230 0 1 {name=l707 lab=VCM}
C {lab_pin.sym} 8980 200 0 0 {name=l708 lab=PHI2}
C {lab_pin.sym} 9020 170 0 1 {name=l709 lab=BP6}
C {lab_pin.sym} 9020 200 0 1 {name=l710 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 9300 0 0 0 {name=CUP6 model=cap_cmim w=6.85u l=6.85u m=1 spiceprefix=X}
C {lab_pin.sym} 9300 -30 0 1 {name=l711 lab=TOPP}
C {lab_pin.sym} 9300 30 0 1 {name=l712 lab=BP6}
C {sg13g2_pr/cap_cpara.sym} 9400 0 0 0 {name=CWP6 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 9400 -30 0 1 {name=l713 lab=BP6}
C {lab_pin.sym} 9400 30 0 1 {name=l714 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 8400 400 0 0 {name=MRN6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8420 430 0 1 {name=l715 lab=VREFP}
C {lab_pin.sym} 8380 400 0 0 {name=l716 lab=NUPB6}
C {lab_pin.sym} 8420 370 0 1 {name=l717 lab=BN6}
C {lab_pin.sym} 8420 400 0 1 {name=l718 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 8700 400 0 0 {name=MFN6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8720 370 0 1 {name=l719 lab=VREFN}
C {lab_pin.sym} 8680 400 0 0 {name=l720 lab=NDN6}
C {lab_pin.sym} 8720 430 0 1 {name=l721 lab=BN6}
C {lab_pin.sym} 8720 400 0 1 {name=l722 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 9000 400 0 0 {name=MCNN6 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9020 370 0 1 {name=l723 lab=VCM}
C {lab_pin.sym} 8980 400 0 0 {name=l724 lab=PHI2_B}
C {lab_pin.sym} 9020 430 0 1 {name=l725 lab=BN6}
C {lab_pin.sym} 9020 400 0 1 {name=l726 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 9000 600 0 0 {name=MCPN6 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9020 630 0 1 {name=l727 lab=VCM}
C {lab_pin.sym} 8980 600 0 0 {name=l728 lab=PHI2}
C {lab_pin.sym} 9020 570 0 1 {name=l729 lab=BN6}
C {lab_pin.sym} 9020 600 0 1 {name=l730 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 9300 400 0 0 {name=CUN6 model=cap_cmim w=6.85u l=6.85u m=1 spiceprefix=X}
C {lab_pin.sym} 9300 370 0 1 {name=l731 lab=TOPN}
C {lab_pin.sym} 9300 430 0 1 {name=l732 lab=BN6}
C {sg13g2_pr/cap_cpara.sym} 9400 400 0 0 {name=CWN6 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 9400 370 0 1 {name=l733 lab=BN6}
C {lab_pin.sym} 9400 430 0 1 {name=l734 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 9800 0 0 0 {name=MRP7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9820 30 0 1 {name=l735 lab=VREFP}
C {lab_pin.sym} 9780 0 0 0 {name=l736 lab=PUPB7}
C {lab_pin.sym} 9820 -30 0 1 {name=l737 lab=BP7}
C {lab_pin.sym} 9820 0 0 1 {name=l738 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 10100 0 0 0 {name=MFP7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 10120 -30 0 1 {name=l739 lab=VREFN}
C {lab_pin.sym} 10080 0 0 0 {name=l740 lab=PDN7}
C {lab_pin.sym} 10120 30 0 1 {name=l741 lab=BP7}
C {lab_pin.sym} 10120 0 0 1 {name=l742 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 10400 0 0 0 {name=MCNP7 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 10420 -30 0 1 {name=l743 lab=VCM}
C {lab_pin.sym} 10380 0 0 0 {name=l744 lab=PHI2_B}
C {lab_pin.sym} 10420 30 0 1 {name=l745 lab=BP7}
C {lab_pin.sym} 10420 0 0 1 {name=l746 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 10400 200 0 0 {name=MCPP7 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 10420 230 0 1 {name=l747 lab=VCM}
C {lab_pin.sym} 10380 200 0 0 {name=l748 lab=PHI2}
C {lab_pin.sym} 10420 170 0 1 {name=l749 lab=BP7}
C {lab_pin.sym} 10420 200 0 1 {name=l750 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 10700 0 0 0 {name=CUP7 model=cap_cmim w=6.85u l=6.85u m=1 spiceprefix=X}
C {lab_pin.sym} 10700 -30 0 1 {name=l751 lab=TOPP}
C {lab_pin.sym} 10700 30 0 1 {name=l752 lab=BP7}
C {sg13g2_pr/cap_cpara.sym} 10800 0 0 0 {name=CWP7 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 10800 -30 0 1 {name=l753 lab=BP7}
C {lab_pin.sym} 10800 30 0 1 {name=l754 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 9800 400 0 0 {name=MRN7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9820 430 0 1 {name=l755 lab=VREFP}
C {lab_pin.sym} 9780 400 0 0 {name=l756 lab=NUPB7}
C {lab_pin.sym} 9820 370 0 1 {name=l757 lab=BN7}
C {lab_pin.sym} 9820 400 0 1 {name=l758 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 10100 400 0 0 {name=MFN7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 10120 370 0 1 {name=l759 lab=VREFN}
C {lab_pin.sym} 10080 400 0 0 {name=l760 lab=NDN7}
C {lab_pin.sym} 10120 430 0 1 {name=l761 lab=BN7}
C {lab_pin.sym} 10120 400 0 1 {name=l762 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 10400 400 0 0 {name=MCNN7 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 10420 370 0 1 {name=l763 lab=VCM}
C {lab_pin.sym} 10380 400 0 0 {name=l764 lab=PHI2_B}
C {lab_pin.sym} 10420 430 0 1 {name=l765 lab=BN7}
C {lab_pin.sym} 10420 400 0 1 {name=l766 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 10400 600 0 0 {name=MCPN7 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 10420 630 0 1 {name=l767 lab=VCM}
C {lab_pin.sym} 10380 600 0 0 {name=l768 lab=PHI2}
C {lab_pin.sym} 10420 570 0 1 {name=l769 lab=BN7}
C {lab_pin.sym} 10420 600 0 1 {name=l770 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 10700 400 0 0 {name=CUN7 model=cap_cmim w=6.85u l=6.85u m=1 spiceprefix=X}
C {lab_pin.sym} 10700 370 0 1 {name=l771 lab=TOPN}
C {lab_pin.sym} 10700 430 0 1 {name=l772 lab=BN7}
C {sg13g2_pr/cap_cpara.sym} 10800 400 0 0 {name=CWN7 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 10800 370 0 1 {name=l773 lab=BN7}
C {lab_pin.sym} 10800 430 0 1 {name=l774 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 11000 0 0 0 {name=MTNP l=0.3u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 11020 -30 0 1 {name=l775 lab=VCM}
C {lab_pin.sym} 10980 0 0 0 {name=l776 lab=TOPCM}
C {lab_pin.sym} 11020 30 0 1 {name=l777 lab=TOPP}
C {lab_pin.sym} 11020 0 0 1 {name=l778 lab=VSS}
T {top plates to VCM in phase 1e and the reset phase 2} 11050 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 11000 200 0 0 {name=MTPP l=0.3u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 11020 230 0 1 {name=l779 lab=VCM}
C {lab_pin.sym} 10980 200 0 0 {name=l780 lab=TOPCM_B}
C {lab_pin.sym} 11020 170 0 1 {name=l781 lab=TOPP}
C {lab_pin.sym} 11020 200 0 1 {name=l782 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 11300 0 0 0 {name=MSNP l=0.3u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 11320 -30 0 1 {name=l783 lab=SUMP}
C {lab_pin.sym} 11280 0 0 0 {name=l784 lab=TOPSUM}
C {lab_pin.sym} 11320 30 0 1 {name=l785 lab=TOPP}
C {lab_pin.sym} 11320 0 0 1 {name=l786 lab=VSS}
T {top plates to the summing node in phase 2e} 11350 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 11300 200 0 0 {name=MSPP l=0.3u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 11320 230 0 1 {name=l787 lab=SUMP}
C {lab_pin.sym} 11280 200 0 0 {name=l788 lab=TOPSUM_B}
C {lab_pin.sym} 11320 170 0 1 {name=l789 lab=TOPP}
C {lab_pin.sym} 11320 200 0 1 {name=l790 lab=VDDA}
C {sg13g2_pr/cap_cpara.sym} 11600 0 0 0 {name=CTP model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 11600 -30 0 1 {name=l791 lab=TOPP}
C {lab_pin.sym} 11600 30 0 1 {name=l792 lab=VSS}
T {shared top plate wiring} 11620 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 11000 400 0 0 {name=MTNN l=0.3u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 11020 370 0 1 {name=l793 lab=VCM}
C {lab_pin.sym} 10980 400 0 0 {name=l794 lab=TOPCM}
C {lab_pin.sym} 11020 430 0 1 {name=l795 lab=TOPN}
C {lab_pin.sym} 11020 400 0 1 {name=l796 lab=VSS}
T {top plates to VCM in phase 1e and the reset phase 2} 11050 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 11000 600 0 0 {name=MTPN l=0.3u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 11020 630 0 1 {name=l797 lab=VCM}
C {lab_pin.sym} 10980 600 0 0 {name=l798 lab=TOPCM_B}
C {lab_pin.sym} 11020 570 0 1 {name=l799 lab=TOPN}
C {lab_pin.sym} 11020 600 0 1 {name=l800 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 11300 400 0 0 {name=MSNN l=0.3u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 11320 370 0 1 {name=l801 lab=SUMN}
C {lab_pin.sym} 11280 400 0 0 {name=l802 lab=TOPSUM}
C {lab_pin.sym} 11320 430 0 1 {name=l803 lab=TOPN}
C {lab_pin.sym} 11320 400 0 1 {name=l804 lab=VSS}
T {top plates to the summing node in phase 2e} 11350 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 11300 600 0 0 {name=MSPN l=0.3u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 11320 630 0 1 {name=l805 lab=SUMN}
C {lab_pin.sym} 11280 600 0 0 {name=l806 lab=TOPSUM_B}
C {lab_pin.sym} 11320 570 0 1 {name=l807 lab=TOPN}
C {lab_pin.sym} 11320 600 0 1 {name=l808 lab=VDDA}
C {sg13g2_pr/cap_cpara.sym} 11600 400 0 0 {name=CTN model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 11600 370 0 1 {name=l809 lab=TOPN}
C {lab_pin.sym} 11600 430 0 1 {name=l810 lab=VSS}
T {shared top plate wiring} 11620 440 0 0 0.2 0.2 {}
