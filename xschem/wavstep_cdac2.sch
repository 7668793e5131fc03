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
C {lab_pin.sym} -440 -400 0 0 {name=l439 lab=DACFORCE}
C {lab_pin.sym} -360 -400 0 1 {name=l440 lab=FORCEN}
T {forced decisions: bits 1 to 3 high, 5 to 7 low, bit 4 from DACFORCEVAL} -350 -440 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 1400 -400 0 0 {name=xe1 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1340 -420 0 0 {name=l441 lab=D1}
C {lab_pin.sym} 1340 -380 0 0 {name=l442 lab=DACFORCE}
C {lab_pin.sym} 1460 -400 0 1 {name=l443 lab=E1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 -400 0 0 {name=xeb1 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1560 -400 0 0 {name=l444 lab=E1}
C {lab_pin.sym} 1640 -400 0 1 {name=l445 lab=EB1}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1400 -200 0 0 {name=xpp1 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1340 -220 0 0 {name=l446 lab=PHI2}
C {lab_pin.sym} 1340 -180 0 0 {name=l447 lab=E1}
C {lab_pin.sym} 1460 -200 0 1 {name=l448 lab=PUPB1}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1600 -200 0 0 {name=xpn1 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1540 -220 0 0 {name=l449 lab=PHI2_B}
C {lab_pin.sym} 1540 -180 0 0 {name=l450 lab=E1}
C {lab_pin.sym} 1660 -200 0 1 {name=l451 lab=PDN1}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1800 -200 0 0 {name=xnp1 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1740 -220 0 0 {name=l452 lab=PHI2}
C {lab_pin.sym} 1740 -180 0 0 {name=l453 lab=EB1}
C {lab_pin.sym} 1860 -200 0 1 {name=l454 lab=NUPB1}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2000 -200 0 0 {name=xnn1 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1940 -220 0 0 {name=l455 lab=PHI2_B}
C {lab_pin.sym} 1940 -180 0 0 {name=l456 lab=EB1}
C {lab_pin.sym} 2060 -200 0 1 {name=l457 lab=NDN1}
T {unit drivers: bottom plates follow the code only while phase 2 is high} 1400 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MRP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 1 {name=l458 lab=VREFP}
C {lab_pin.sym} 1380 0 0 0 {name=l459 lab=PUPB1}
C {lab_pin.sym} 1420 -30 0 1 {name=l460 lab=BP1}
C {lab_pin.sym} 1420 0 0 1 {name=l461 lab=VDDA}
T {to VREFP, strong overdrive at 1.08 V} 1450 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 0 0 0 {name=MFP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l462 lab=VREFN}
C {lab_pin.sym} 1680 0 0 0 {name=l463 lab=PDN1}
C {lab_pin.sym} 1720 30 0 1 {name=l464 lab=BP1}
C {lab_pin.sym} 1720 0 0 1 {name=l465 lab=VSS}
T {to VREFN} 1750 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MCNP1 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l466 lab=VCM}
C {lab_pin.sym} 1980 0 0 0 {name=l467 lab=PHI2_B}
C {lab_pin.sym} 2020 30 0 1 {name=l468 lab=BP1}
C {lab_pin.sym} 2020 0 0 1 {name=l469 lab=VSS}
T {to VCM outside phase 2, mid-rail TG at L = 0.3u} 2050 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=MCPP1 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 230 0 1 {name=l470 lab=VCM}
C {lab_pin.sym} 1980 200 0 0 {name=l471 lab=PHI2}
C {lab_pin.sym} 2020 170 0 1 {name=l472 lab=BP1}
C {lab_pin.sym} 2020 200 0 1 {name=l473 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 2300 0 0 0 {name=CUP1 model=cap_cmim w=6.85u l=6.85u m=1 spiceprefix=X}
C {lab_pin.sym} 2300 -30 0 1 {name=l474 lab=TOPP}
C {lab_pin.sym} 2300 30 0 1 {name=l475 lab=BP1}
T {72 fF unit, a2 = 1 with Ci2} 2320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 0 0 0 {name=CWP1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 1 {name=l476 lab=BP1}
C {lab_pin.sym} 2400 30 0 1 {name=l477 lab=VSS}
T {bottom plate wiring} 2420 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=MRN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 430 0 1 {name=l478 lab=VREFP}
C {lab_pin.sym} 1380 400 0 0 {name=l479 lab=NUPB1}
C {lab_pin.sym} 1420 370 0 1 {name=l480 lab=BN1}
C {lab_pin.sym} 1420 400 0 1 {name=l481 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 400 0 0 {name=MFN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 370 0 1 {name=l482 lab=VREFN}
C {lab_pin.sym} 1680 400 0 0 {name=l483 lab=NDN1}
C {lab_pin.sym} 1720 430 0 1 {name=l484 lab=BN1}
C {lab_pin.sym} 1720 400 0 1 {name=l485 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=MCNN1 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=l486 lab=VCM}
C {lab_pin.sym} 1980 400 0 0 {name=l487 lab=PHI2_B}
C {lab_pin.sym} 2020 430 0 1 {name=l488 lab=BN1}
C {lab_pin.sym} 2020 400 0 1 {name=l489 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=MCPN1 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 630 0 1 {name=l490 lab=VCM}
C {lab_pin.sym} 1980 600 0 0 {name=l491 lab=PHI2}
C {lab_pin.sym} 2020 570 0 1 {name=l492 lab=BN1}
C {lab_pin.sym} 2020 600 0 1 {name=l493 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 2300 400 0 0 {name=CUN1 model=cap_cmim w=6.85u l=6.85u m=1 spiceprefix=X}
C {lab_pin.sym} 2300 370 0 1 {name=l494 lab=TOPN}
C {lab_pin.sym} 2300 430 0 1 {name=l495 lab=BN1}
C {sg13g2_pr/cap_cpara.sym} 2400 400 0 0 {name=CWN1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2400 370 0 1 {name=l496 lab=BN1}
C {lab_pin.sym} 2400 430 0 1 {name=l497 lab=VSS}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 2800 -400 0 0 {name=xe2 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2740 -420 0 0 {name=l498 lab=D2}
C {lab_pin.sym} 2740 -380 0 0 {name=l499 lab=DACFORCE}
C {lab_pin.sym} 2860 -400 0 1 {name=l500 lab=E2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3000 -400 0 0 {name=xeb2 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2960 -400 0 0 {name=l501 lab=E2}
C {lab_pin.sym} 3040 -400 0 1 {name=l502 lab=EB2}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2800 -200 0 0 {name=xpp2 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2740 -220 0 0 {name=l503 lab=PHI2}
C {lab_pin.sym} 2740 -180 0 0 {name=l504 lab=E2}
C {lab_pin.sym} 2860 -200 0 1 {name=l505 lab=PUPB2}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 3000 -200 0 0 {name=xpn2 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2940 -220 0 0 {name=l506 lab=PHI2_B}
C {lab_pin.sym} 2940 -180 0 0 {name=l507 lab=E2}
C {lab_pin.sym} 3060 -200 0 1 {name=l508 lab=PDN2}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 3200 -200 0 0 {name=xnp2 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 3140 -220 0 0 {name=l509 lab=PHI2}
C {lab_pin.sym} 3140 -180 0 0 {name=l510 lab=EB2}
C {lab_pin.sym} 3260 -200 0 1 {name=l511 lab=NUPB2}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 3400 -200 0 0 {name=xnn2 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 3340 -220 0 0 {name=l512 lab=PHI2_B}
C {lab_pin.sym} 3340 -180 0 0 {name=l513 lab=EB2}
C {lab_pin.sym} 3460 -200 0 1 {name=l514 lab=NDN2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MRP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 30 0 1 {name=l515 lab=VREFP}
C {lab_pin.sym} 2780 0 0 0 {name=l516 lab=PUPB2}
C {lab_pin.sym} 2820 -30 0 1 {name=l517 lab=BP2}
C {lab_pin.sym} 2820 0 0 1 {name=l518 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 0 0 0 {name=MFP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 -30 0 1 {name=l519 lab=VREFN}
C {lab_pin.sym} 3080 0 0 0 {name=l520 lab=PDN2}
C {lab_pin.sym} 3120 30 0 1 {name=l521 lab=BP2}
C {lab_pin.sym} 3120 0 0 1 {name=l522 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 0 0 0 {name=MCNP2 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 -30 0 1 {name=l523 lab=VCM}
C {lab_pin.sym} 3380 0 0 0 {name=l524 lab=PHI2_B}
C {lab_pin.sym} 3420 30 0 1 {name=l525 lab=BP2}
C {lab_pin.sym} 3420 0 0 1 {name=l526 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 200 0 0 {name=MCPP2 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 230 0 1 {name=l527 lab=VCM}
C {lab_pin.sym} 3380 200 0 0 {name=l528 lab=PHI2}
C {lab_pin.sym} 3420 170 0 1 {name=l529 lab=BP2}
C {lab_pin.sym} 3420 200 0 1 {name=l530 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 3700 0 0 0 {name=CUP2 model=cap_cmim w=6.85u l=6.85u m=1 spiceprefix=X}
C {lab_pin.sym} 3700 -30 0 1 {name=l531 lab=TOPP}
C {lab_pin.sym} 3700 30 0 1 {name=l532 lab=BP2}
C {sg13g2_pr/cap_cpara.sym} 3800 0 0 0 {name=CWP2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 3800 -30 0 1 {name=l533 lab=BP2}
C {lab_pin.sym} 3800 30 0 1 {name=l534 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 400 0 0 {name=MRN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 430 0 1 {name=l535 lab=VREFP}
C {lab_pin.sym} 2780 400 0 0 {name=l536 lab=NUPB2}
C {lab_pin.sym} 2820 370 0 1 {name=l537 lab=BN2}
C {lab_pin.sym} 2820 400 0 1 {name=l538 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 400 0 0 {name=MFN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 370 0 1 {name=l539 lab=VREFN}
C {lab_pin.sym} 3080 400 0 0 {name=l540 lab=NDN2}
C {lab_pin.sym} 3120 430 0 1 {name=l541 lab=BN2}
C {lab_pin.sym} 3120 400 0 1 {name=l542 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 400 0 0 {name=MCNN2 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 370 0 1 {name=l543 lab=VCM}
C {lab_pin.sym} 3380 400 0 0 {name=l544 lab=PHI2_B}
C {lab_pin.sym} 3420 430 0 1 {name=l545 lab=BN2}
C {lab_pin.sym} 3420 400 0 1 {name=l546 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 600 0 0 {name=MCPN2 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 630 0 1 {name=l547 lab=VCM}
C {lab_pin.sym} 3380 600 0 0 {name=l548 lab=PHI2}
C {lab_pin.sym} 3420 570 0 1 {name=l549 lab=BN2}
C {lab_pin.sym} 3420 600 0 1 {name=l550 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 3700 400 0 0 {name=CUN2 model=cap_cmim w=6.85u l=6.85u m=1 spiceprefix=X}
C {lab_pin.sym} 3700 370 0 1 {name=l551 lab=TOPN}
C {lab_pin.sym} 3700 430 0 1 {name=l552 lab=BN2}
C {sg13g2_pr/cap_cpara.sym} 3800 400 0 0 {name=CWN2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 3800 370 0 1 {name=l553 lab=BN2}
C {lab_pin.sym} 3800 430 0 1 {name=l554 lab=VSS}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 4200 -400 0 0 {name=xe3 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 4140 -420 0 0 {name=l555 lab=D3}
C {lab_pin.sym} 4140 -380 0 0 {name=l556 lab=DACFORCE}
C {lab_pin.sym} 4260 -400 0 1 {name=l557 lab=E3}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 4400 -400 0 0 {name=xeb3 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 4360 -400 0 0 {name=l558 lab=E3}
C {lab_pin.sym} 4440 -400 0 1 {name=l559 lab=EB3}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 4200 -200 0 0 {name=xpp3 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 4140 -220 0 0 {name=l560 lab=PHI2}
C {lab_pin.sym} 4140 -180 0 0 {name=l561 lab=E3}
C {lab_pin.sym} 4260 -200 0 1 {name=l562 lab=PUPB3}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 4400 -200 0 0 {name=xpn3 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 4340 -220 0 0 {name=l563 lab=PHI2_B}
C {lab_pin.sym} 4340 -180 0 0 {name=l564 lab=E3}
C {lab_pin.sym} 4460 -200 0 1 {name=l565 lab=PDN3}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 4600 -200 0 0 {name=xnp3 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 4540 -220 0 0 {name=l566 lab=PHI2}
C {lab_pin.sym} 4540 -180 0 0 {name=l567 lab=EB3}
C {lab_pin.sym} 4660 -200 0 1 {name=l568 lab=NUPB3}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 4800 -200 0 0 {name=xnn3 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 4740 -220 0 0 {name=l569 lab=PHI2_B}
C {lab_pin.sym} 4740 -180 0 0 {name=l570 lab=EB3}
C {lab_pin.sym} 4860 -200 0 1 {name=l571 lab=NDN3}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 0 0 0 {name=MRP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 30 0 1 {name=l572 lab=VREFP}
C {lab_pin.sym} 4180 0 0 0 {name=l573 lab=PUPB3}
C {lab_pin.sym} 4220 -30 0 1 {name=l574 lab=BP3}
C {lab_pin.sym} 4220 0 0 1 {name=l575 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 0 0 0 {name=MFP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 -30 0 1 {name=l576 lab=VREFN}
C {lab_pin.sym} 4480 0 0 0 {name=l577 lab=PDN3}
C {lab_pin.sym} 4520 30 0 1 {name=l578 lab=BP3}
C {lab_pin.sym} 4520 0 0 1 {name=l579 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 0 0 0 {name=MCNP3 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 -30 0 1 {name=l580 lab=VCM}
C {lab_pin.sym} 4780 0 0 0 {name=l581 lab=PHI2_B}
C {lab_pin.sym} 4820 30 0 1 {name=l582 lab=BP3}
C {lab_pin.sym} 4820 0 0 1 {name=l583 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 200 0 0 {name=MCPP3 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 230 0 1 {name=l584 lab=VCM}
C {lab_pin.sym} 4780 200 0 0 {name=l585 lab=PHI2}
C {lab_pin.sym} 4820 170 0 1 {name=l586 lab=BP3}
C {lab_pin.sym} 4820 200 0 1 {name=l587 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 5100 0 0 0 {name=CUP3 model=cap_cmim w=6.85u l=6.85u m=1 spiceprefix=X}
C {lab_pin.sym} 5100 -30 0 1 {name=l588 lab=TOPP}
C {lab_pin.sym} 5100 30 0 1 {name=l589 lab=BP3}
C {sg13g2_pr/cap_cpara.sym} 5200 0 0 0 {name=CWP3 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 5200 -30 0 1 {name=l590 lab=BP3}
C {lab_pin.sym} 5200 30 0 1 {name=l591 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 400 0 0 {name=MRN3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 430 0 1 {name=l592 lab=VREFP}
C {lab_pin.sym} 4180 400 0 0 {name=l593 lab=NUPB3}
C {lab_pin.sym} 4220 370 0 1 {name=l594 lab=BN3}
C {lab_pin.sym} 4220 400 0 1 {name=l595 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 400 0 0 {name=MFN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 370 0 1 {name=l596 lab=VREFN}
C {lab_pin.sym} 4480 400 0 0 {name=l597 lab=NDN3}
C {lab_pin.sym} 4520 430 0 1 {name=l598 lab=BN3}
C {lab_pin.sym} 4520 400 0 1 {name=l599 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 400 0 0 {name=MCNN3 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 370 0 1 {name=l600 lab=VCM}
C {lab_pin.sym} 4780 400 0 0 {name=l601 lab=PHI2_B}
C {lab_pin.sym} 4820 430 0 1 {name=l602 lab=BN3}
C {lab_pin.sym} 4820 400 0 1 {name=l603 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 600 0 0 {name=MCPN3 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 630 0 1 {name=l604 lab=VCM}
C {lab_pin.sym} 4780 600 0 0 {name=l605 lab=PHI2}
C {lab_pin.sym} 4820 570 0 1 {name=l606 lab=BN3}
C {lab_pin.sym} 4820 600 0 1 {name=l607 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 5100 400 0 0 {name=CUN3 model=cap_cmim w=6.85u l=6.85u m=1 spiceprefix=X}
C {lab_pin.sym} 5100 370 0 1 {name=l608 lab=TOPN}
C {lab_pin.sym} 5100 430 0 1 {name=l609 lab=BN3}
C {sg13g2_pr/cap_cpara.sym} 5200 400 0 0 {name=CWN3 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 5200 370 0 1 {name=l610 lab=BN3}
C {lab_pin.sym} 5200 430 0 1 {name=l611 lab=VSS}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 5600 -400 0 0 {name=xe4 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 5560 -420 0 0 {name=l612 lab=D4}
C {lab_pin.sym} 5560 -380 0 0 {name=l613 lab=DACFORCEVAL}
C {lab_pin.sym} 5560 -340 0 0 {name=l614 lab=DACFORCE}
C {lab_pin.sym} 5640 -400 0 1 {name=l615 lab=E4}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 5800 -400 0 0 {name=xeb4 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 5760 -400 0 0 {name=l616 lab=E4}
C {lab_pin.sym} 5840 -400 0 1 {name=l617 lab=EB4}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 5600 -200 0 0 {name=xpp4 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 5540 -220 0 0 {name=l618 lab=PHI2}
C {lab_pin.sym} 5540 -180 0 0 {name=l619 lab=E4}
C {lab_pin.sym} 5660 -200 0 1 {name=l620 lab=PUPB4}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 5800 -200 0 0 {name=xpn4 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 5740 -220 0 0 {name=l621 lab=PHI2_B}
C {lab_pin.sym} 5740 -180 0 0 {name=l622 lab=E4}
C {lab_pin.sym} 5860 -200 0 1 {name=l623 lab=PDN4}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 6000 -200 0 0 {name=xnp4 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 5940 -220 0 0 {name=l624 lab=PHI2}
C {lab_pin.sym} 5940 -180 0 0 {name=l625 lab=EB4}
C {lab_pin.sym} 6060 -200 0 1 {name=l626 lab=NUPB4}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 6200 -200 0 0 {name=xnn4 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 6140 -220 0 0 {name=l627 lab=PHI2_B}
C {lab_pin.sym} 6140 -180 0 0 {name=l628 lab=EB4}
C {lab_pin.sym} 6260 -200 0 1 {name=l629 lab=NDN4}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 0 0 0 {name=MRP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 30 0 1 {name=l630 lab=VREFP}
C {lab_pin.sym} 5580 0 0 0 {name=l631 lab=PUPB4}
C {lab_pin.sym} 5620 -30 0 1 {name=l632 lab=BP4}
C {lab_pin.sym} 5620 0 0 1 {name=l633 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 5900 0 0 0 {name=MFP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5920 -30 0 1 {name=l634 lab=VREFN}
C {lab_pin.sym} 5880 0 0 0 {name=l635 lab=PDN4}
C {lab_pin.sym} 5920 30 0 1 {name=l636 lab=BP4}
C {lab_pin.sym} 5920 0 0 1 {name=l637 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 6200 0 0 0 {name=MCNP4 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6220 -30 0 1 {name=l638 lab=VCM}
C {lab_pin.sym} 6180 0 0 0 {name=l639 lab=PHI2_B}
C {lab_pin.sym} 6220 30 0 1 {name=l640 lab=BP4}
C {lab_pin.sym} 6220 0 0 1 {name=l641 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 6200 200 0 0 {name=MCPP4 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6220 230 0 1 {name=l642 lab=VCM}
C {lab_pin.sym} 6180 200 0 0 {name=l643 lab=PHI2}
C {lab_pin.sym} 6220 170 0 1 {name=l644 lab=BP4}
C {lab_pin.sym} 6220 200 0 1 {name=l645 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 6500 0 0 0 {name=CUP4 model=cap_cmim w=6.85u l=6.85u m=1 spiceprefix=X}
C {lab_pin.sym} 6500 -30 0 1 {name=l646 lab=TOPP}
C {lab_pin.sym} 6500 30 0 1 {name=l647 lab=BP4}
C {sg13g2_pr/cap_cpara.sym} 6600 0 0 0 {name=CWP4 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 6600 -30 0 1 {name=l648 lab=BP4}
C {lab_pin.sym} 6600 30 0 1 {name=l649 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 400 0 0 {name=MRN4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 430 0 1 {name=l650 lab=VREFP}
C {lab_pin.sym} 5580 400 0 0 {name=l651 lab=NUPB4}
C {lab_pin.sym} 5620 370 0 1 {name=l652 lab=BN4}
C {lab_pin.sym} 5620 400 0 1 {name=l653 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 5900 400 0 0 {name=MFN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5920 370 0 1 {name=l654 lab=VREFN}
C {lab_pin.sym} 5880 400 0 0 {name=l655 lab=NDN4}
C {lab_pin.sym} 5920 430 0 1 {name=l656 lab=BN4}
C {lab_pin.sym} 5920 400 0 1 {name=l657 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 6200 400 0 0 {name=MCNN4 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6220 370 0 1 {name=l658 lab=VCM}
C {lab_pin.sym} 6180 400 0 0 {name=l659 lab=PHI2_B}
C {lab_pin.sym} 6220 430 0 1 {name=l660 lab=BN4}
C {lab_pin.sym} 6220 400 0 1 {name=l661 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 6200 600 0 0 {name=MCPN4 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6220 630 0 1 {name=l662 lab=VCM}
C {lab_pin.sym} 6180 600 0 0 {name=l663 lab=PHI2}
C {lab_pin.sym} 6220 570 0 1 {name=l664 lab=BN4}
C {lab_pin.sym} 6220 600 0 1 {name=l665 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 6500 400 0 0 {name=CUN4 model=cap_cmim w=6.85u l=6.85u m=1 spiceprefix=X}
C {lab_pin.sym} 6500 370 0 1 {name=l666 lab=TOPN}
C {lab_pin.sym} 6500 430 0 1 {name=l667 lab=BN4}
C {sg13g2_pr/cap_cpara.sym} 6600 400 0 0 {name=CWN4 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 6600 370 0 1 {name=l668 lab=BN4}
C {lab_pin.sym} 6600 430 0 1 {name=l669 lab=VSS}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 7000 -400 0 0 {name=xe5 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 6940 -420 0 0 {name=l670 lab=D5}
C {lab_pin.sym} 6940 -380 0 0 {name=l671 lab=FORCEN}
C {lab_pin.sym} 7060 -400 0 1 {name=l672 lab=E5}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 7200 -400 0 0 {name=xeb5 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 7160 -400 0 0 {name=l673 lab=E5}
C {lab_pin.sym} 7240 -400 0 1 {name=l674 lab=EB5}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 7000 -200 0 0 {name=xpp5 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 6940 -220 0 0 {name=l675 lab=PHI2}
C {lab_pin.sym} 6940 -180 0 0 {name=l676 lab=E5}
C {lab_pin.sym} 7060 -200 0 1 {name=l677 lab=PUPB5}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 7200 -200 0 0 {name=xpn5 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 7140 -220 0 0 {name=l678 lab=PHI2_B}
C {lab_pin.sym} 7140 -180 0 0 {name=l679 lab=E5}
C {lab_pin.sym} 7260 -200 0 1 {name=l680 lab=PDN5}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 7400 -200 0 0 {name=xnp5 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 7340 -220 0 0 {name=l681 lab=PHI2}
C {lab_pin.sym} 7340 -180 0 0 {name=l682 lab=EB5}
C {lab_pin.sym} 7460 -200 0 1 {name=l683 lab=NUPB5}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 7600 -200 0 0 {name=xnn5 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 7540 -220 0 0 {name=l684 lab=PHI2_B}
C {lab_pin.sym} 7540 -180 0 0 {name=l685 lab=EB5}
C {lab_pin.sym} 7660 -200 0 1 {name=l686 lab=NDN5}
C {sg13g2_pr/sg13_lv_pmos.sym} 7000 0 0 0 {name=MRP5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7020 30 0 1 {name=l687 lab=VREFP}
C {lab_pin.sym} 6980 0 0 0 {name=l688 lab=PUPB5}
C {lab_pin.sym} 7020 -30 0 1 {name=l689 lab=BP5}
C {lab_pin.sym} 7020 0 0 1 {name=l690 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 7300 0 0 0 {name=MFP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7320 -30 0 1 {name=l691 lab=VREFN}
C {lab_pin.sym} 7280 0 0 0 {name=l692 lab=PDN5}
C {lab_pin.sym} 7320 30 0 1 {name=l693 lab=BP5}
C {lab_pin.sym} 7320 0 0 1 {name=l694 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 7600 0 0 0 {name=MCNP5 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7620 -30 0 1 {name=l695 lab=VCM}
C {lab_pin.sym} 7580 0 0 0 {name=l696 lab=PHI2_B}
C {lab_pin.sym} 7620 30 0 1 {name=l697 lab=BP5}
C {lab_pin.sym} 7620 0 0 1 {name=l698 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 7600 200 0 0 {name=MCPP5 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7620 230 0 1 {name=l699 lab=VCM}
C {lab_pin.sym} 7580 200 0 0 {name=l700 lab=PHI2}
C {lab_pin.sym} 7620 170 0 1 {name=l701 lab=BP5}
C {lab_pin.sym} 7620 200 0 1 {name=l702 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 7900 0 0 0 {name=CUP5 model=cap_cmim w=6.85u l=6.85u m=1 spiceprefix=X}
C {lab_pin.sym} 7900 -30 0 1 {name=l703 lab=TOPP}
C {lab_pin.sym} 7900 30 0 1 {name=l704 lab=BP5}
C {sg13g2_pr/cap_cpara.sym} 8000 0 0 0 {name=CWP5 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 8000 -30 0 1 {name=l705 lab=BP5}
C {lab_pin.sym} 8000 30 0 1 {name=l706 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 7000 400 0 0 {name=MRN5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7020 430 0 1 {name=l707 lab=VREFP}
C {lab_pin.sym} 6980 400 0 0 {name=l708 lab=NUPB5}
C {lab_pin.sym} 7020 370 0 1 {name=l709 lab=BN5}
C {lab_pin.sym} 7020 400 0 1 {name=l710 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 7300 400 0 0 {name=MFN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7320 370 0 1 {name=l711 lab=VREFN}
C {lab_pin.sym} 7280 400 0 0 {name=l712 lab=NDN5}
C {lab_pin.sym} 7320 430 0 1 {name=l713 lab=BN5}
C {lab_pin.sym} 7320 400 0 1 {name=l714 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 7600 400 0 0 {name=MCNN5 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7620 370 0 1 {name=l715 lab=VCM}
C {lab_pin.sym} 7580 400 0 0 {name=l716 lab=PHI2_B}
C {lab_pin.sym} 7620 430 0 1 {name=l717 lab=BN5}
C {lab_pin.sym} 7620 400 0 1 {name=l718 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 7600 600 0 0 {name=MCPN5 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7620 630 0 1 {name=l719 lab=VCM}
C {lab_pin.sym} 7580 600 0 0 {name=l720 lab=PHI2}
C {lab_pin.sym} 7620 570 0 1 {name=l721 lab=BN5}
C {lab_pin.sym} 7620 600 0 1 {name=l722 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 7900 400 0 0 {name=CUN5 model=cap_cmim w=6.85u l=6.85u m=1 spiceprefix=X}
C {lab_pin.sym} 7900 370 0 1 {name=l723 lab=TOPN}
C {lab_pin.sym} 7900 430 0 1 {name=l724 lab=BN5}
C {sg13g2_pr/cap_cpara.sym} 8000 400 0 0 {name=CWN5 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 8000 370 0 1 {name=l725 lab=BN5}
C {lab_pin.sym} 8000 430 0 1 {name=l726 lab=VSS}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 8400 -400 0 0 {name=xe6 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 8340 -420 0 0 {name=l727 lab=D6}
C {lab_pin.sym} 8340 -380 0 0 {name=l728 lab=FORCEN}
C {lab_pin.sym} 8460 -400 0 1 {name=l729 lab=E6}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 8600 -400 0 0 {name=xeb6 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 8560 -400 0 0 {name=l730 lab=E6}
C {lab_pin.sym} 8640 -400 0 1 {name=l731 lab=EB6}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 8400 -200 0 0 {name=xpp6 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 8340 -220 0 0 {name=l732 lab=PHI2}
C {lab_pin.sym} 8340 -180 0 0 {name=l733 lab=E6}
C {lab_pin.sym} 8460 -200 0 1 {name=l734 lab=PUPB6}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 8600 -200 0 0 {name=xpn6 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 8540 -220 0 0 {name=l735 lab=PHI2_B}
C {lab_pin.sym} 8540 -180 0 0 {name=l736 lab=E6}
C {lab_pin.sym} 8660 -200 0 1 {name=l737 lab=PDN6}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 8800 -200 0 0 {name=xnp6 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 8740 -220 0 0 {name=l738 lab=PHI2}
C {lab_pin.sym} 8740 -180 0 0 {name=l739 lab=EB6}
C {lab_pin.sym} 8860 -200 0 1 {name=l740 lab=NUPB6}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 9000 -200 0 0 {name=xnn6 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 8940 -220 0 0 {name=l741 lab=PHI2_B}
C {lab_pin.sym} 8940 -180 0 0 {name=l742 lab=EB6}
C {lab_pin.sym} 9060 -200 0 1 {name=l743 lab=NDN6}
C {sg13g2_pr/sg13_lv_pmos.sym} 8400 0 0 0 {name=MRP6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8420 30 0 1 {name=l744 lab=VREFP}
C {lab_pin.sym} 8380 0 0 0 {name=l745 lab=PUPB6}
C {lab_pin.sym} 8420 -30 0 1 {name=l746 lab=BP6}
C {lab_pin.sym} 8420 0 0 1 {name=l747 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 8700 0 0 0 {name=MFP6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8720 -30 0 1 {name=l748 lab=VREFN}
C {lab_pin.sym} 8680 0 0 0 {name=l749 lab=PDN6}
C {lab_pin.sym} 8720 30 0 1 {name=l750 lab=BP6}
C {lab_pin.sym} 8720 0 0 1 {name=l751 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 9000 0 0 0 {name=MCNP6 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9020 -30 0 1 {name=l752 lab=VCM}
C {lab_pin.sym} 8980 0 0 0 {name=l753 lab=PHI2_B}
C {lab_pin.sym} 9020 30 0 1 {name=l754 lab=BP6}
C {lab_pin.sym} 9020 0 0 1 {name=l755 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 9000 200 0 0 {name=MCPP6 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9020 230 0 1 {name=l756 lab=VCM}
C {lab_pin.sym} 8980 200 0 0 {name=l757 lab=PHI2}
C {lab_pin.sym} 9020 170 0 1 {name=l758 lab=BP6}
C {lab_pin.sym} 9020 200 0 1 {name=l759 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 9300 0 0 0 {name=CUP6 model=cap_cmim w=6.85u l=6.85u m=1 spiceprefix=X}
C {lab_pin.sym} 9300 -30 0 1 {name=l760 lab=TOPP}
C {lab_pin.sym} 9300 30 0 1 {name=l761 lab=BP6}
C {sg13g2_pr/cap_cpara.sym} 9400 0 0 0 {name=CWP6 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 9400 -30 0 1 {name=l762 lab=BP6}
C {lab_pin.sym} 9400 30 0 1 {name=l763 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 8400 400 0 0 {name=MRN6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8420 430 0 1 {name=l764 lab=VREFP}
C {lab_pin.sym} 8380 400 0 0 {name=l765 lab=NUPB6}
C {lab_pin.sym} 8420 370 0 1 {name=l766 lab=BN6}
C {lab_pin.sym} 8420 400 0 1 {name=l767 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 8700 400 0 0 {name=MFN6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8720 370 0 1 {name=l768 lab=VREFN}
C {lab_pin.sym} 8680 400 0 0 {name=l769 lab=NDN6}
C {lab_pin.sym} 8720 430 0 1 {name=l770 lab=BN6}
C {lab_pin.sym} 8720 400 0 1 {name=l771 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 9000 400 0 0 {name=MCNN6 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9020 370 0 1 {name=l772 lab=VCM}
C {lab_pin.sym} 8980 400 0 0 {name=l773 lab=PHI2_B}
C {lab_pin.sym} 9020 430 0 1 {name=l774 lab=BN6}
C {lab_pin.sym} 9020 400 0 1 {name=l775 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 9000 600 0 0 {name=MCPN6 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9020 630 0 1 {name=l776 lab=VCM}
C {lab_pin.sym} 8980 600 0 0 {name=l777 lab=PHI2}
C {lab_pin.sym} 9020 570 0 1 {name=l778 lab=BN6}
C {lab_pin.sym} 9020 600 0 1 {name=l779 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 9300 400 0 0 {name=CUN6 model=cap_cmim w=6.85u l=6.85u m=1 spiceprefix=X}
C {lab_pin.sym} 9300 370 0 1 {name=l780 lab=TOPN}
C {lab_pin.sym} 9300 430 0 1 {name=l781 lab=BN6}
C {sg13g2_pr/cap_cpara.sym} 9400 400 0 0 {name=CWN6 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 9400 370 0 1 {name=l782 lab=BN6}
C {lab_pin.sym} 9400 430 0 1 {name=l783 lab=VSS}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 9800 -400 0 0 {name=xe7 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 9740 -420 0 0 {name=l784 lab=D7}
C {lab_pin.sym} 9740 -380 0 0 {name=l785 lab=FORCEN}
C {lab_pin.sym} 9860 -400 0 1 {name=l786 lab=E7}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 10000 -400 0 0 {name=xeb7 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 9960 -400 0 0 {name=l787 lab=E7}
C {lab_pin.sym} 10040 -400 0 1 {name=l788 lab=EB7}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 9800 -200 0 0 {name=xpp7 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 9740 -220 0 0 {name=l789 lab=PHI2}
C {lab_pin.sym} 9740 -180 0 0 {name=l790 lab=E7}
C {lab_pin.sym} 9860 -200 0 1 {name=l791 lab=PUPB7}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 10000 -200 0 0 {name=xpn7 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 9940 -220 0 0 {name=l792 lab=PHI2_B}
C {lab_pin.sym} 9940 -180 0 0 {name=l793 lab=E7}
C {lab_pin.sym} 10060 -200 0 1 {name=l794 lab=PDN7}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 10200 -200 0 0 {name=xnp7 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 10140 -220 0 0 {name=l795 lab=PHI2}
C {lab_pin.sym} 10140 -180 0 0 {name=l796 lab=EB7}
C {lab_pin.sym} 10260 -200 0 1 {name=l797 lab=NUPB7}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 10400 -200 0 0 {name=xnn7 VDD=VDDA VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 10340 -220 0 0 {name=l798 lab=PHI2_B}
C {lab_pin.sym} 10340 -180 0 0 {name=l799 lab=EB7}
C {lab_pin.sym} 10460 -200 0 1 {name=l800 lab=NDN7}
C {sg13g2_pr/sg13_lv_pmos.sym} 9800 0 0 0 {name=MRP7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9820 30 0 1 {name=l801 lab=VREFP}
C {lab_pin.sym} 9780 0 0 0 {name=l802 lab=PUPB7}
C {lab_pin.sym} 9820 -30 0 1 {name=l803 lab=BP7}
C {lab_pin.sym} 9820 0 0 1 {name=l804 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 10100 0 0 0 {name=MFP7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 10120 -30 0 1 {name=l805 lab=VREFN}
C {lab_pin.sym} 10080 0 0 0 {name=l806 lab=PDN7}
C {lab_pin.sym} 10120 30 0 1 {name=l807 lab=BP7}
C {lab_pin.sym} 10120 0 0 1 {name=l808 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 10400 0 0 0 {name=MCNP7 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 10420 -30 0 1 {name=l809 lab=VCM}
C {lab_pin.sym} 10380 0 0 0 {name=l810 lab=PHI2_B}
C {lab_pin.sym} 10420 30 0 1 {name=l811 lab=BP7}
C {lab_pin.sym} 10420 0 0 1 {name=l812 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 10400 200 0 0 {name=MCPP7 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 10420 230 0 1 {name=l813 lab=VCM}
C {lab_pin.sym} 10380 200 0 0 {name=l814 lab=PHI2}
C {lab_pin.sym} 10420 170 0 1 {name=l815 lab=BP7}
C {lab_pin.sym} 10420 200 0 1 {name=l816 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 10700 0 0 0 {name=CUP7 model=cap_cmim w=6.85u l=6.85u m=1 spiceprefix=X}
C {lab_pin.sym} 10700 -30 0 1 {name=l817 lab=TOPP}
C {lab_pin.sym} 10700 30 0 1 {name=l818 lab=BP7}
C {sg13g2_pr/cap_cpara.sym} 10800 0 0 0 {name=CWP7 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 10800 -30 0 1 {name=l819 lab=BP7}
C {lab_pin.sym} 10800 30 0 1 {name=l820 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 9800 400 0 0 {name=MRN7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9820 430 0 1 {name=l821 lab=VREFP}
C {lab_pin.sym} 9780 400 0 0 {name=l822 lab=NUPB7}
C {lab_pin.sym} 9820 370 0 1 {name=l823 lab=BN7}
C {lab_pin.sym} 9820 400 0 1 {name=l824 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 10100 400 0 0 {name=MFN7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 10120 370 0 1 {name=l825 lab=VREFN}
C {lab_pin.sym} 10080 400 0 0 {name=l826 lab=NDN7}
C {lab_pin.sym} 10120 430 0 1 {name=l827 lab=BN7}
C {lab_pin.sym} 10120 400 0 1 {name=l828 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 10400 400 0 0 {name=MCNN7 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 10420 370 0 1 {name=l829 lab=VCM}
C {lab_pin.sym} 10380 400 0 0 {name=l830 lab=PHI2_B}
C {lab_pin.sym} 10420 430 0 1 {name=l831 lab=BN7}
C {lab_pin.sym} 10420 400 0 1 {name=l832 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 10400 600 0 0 {name=MCPN7 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 10420 630 0 1 {name=l833 lab=VCM}
C {lab_pin.sym} 10380 600 0 0 {name=l834 lab=PHI2}
C {lab_pin.sym} 10420 570 0 1 {name=l835 lab=BN7}
C {lab_pin.sym} 10420 600 0 1 {name=l836 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 10700 400 0 0 {name=CUN7 model=cap_cmim w=6.85u l=6.85u m=1 spiceprefix=X}
C {lab_pin.sym} 10700 370 0 1 {name=l837 lab=TOPN}
C {lab_pin.sym} 10700 430 0 1 {name=l838 lab=BN7}
C {sg13g2_pr/cap_cpara.sym} 10800 400 0 0 {name=CWN7 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 10800 370 0 1 {name=l839 lab=BN7}
C {lab_pin.sym} 10800 430 0 1 {name=l840 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 11000 0 0 0 {name=MTNP l=0.3u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 11020 -30 0 1 {name=l841 lab=VCM}
C {lab_pin.sym} 10980 0 0 0 {name=l842 lab=TOPCM}
C {lab_pin.sym} 11020 30 0 1 {name=l843 lab=TOPP}
C {lab_pin.sym} 11020 0 0 1 {name=l844 lab=VSS}
T {top plates to VCM in phase 1e and the reset phase 2} 11050 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 11000 200 0 0 {name=MTPP l=0.3u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 11020 230 0 1 {name=l845 lab=VCM}
C {lab_pin.sym} 10980 200 0 0 {name=l846 lab=TOPCM_B}
C {lab_pin.sym} 11020 170 0 1 {name=l847 lab=TOPP}
C {lab_pin.sym} 11020 200 0 1 {name=l848 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 11300 0 0 0 {name=MSNP l=0.3u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 11320 -30 0 1 {name=l849 lab=SUMP}
C {lab_pin.sym} 11280 0 0 0 {name=l850 lab=TOPSUM}
C {lab_pin.sym} 11320 30 0 1 {name=l851 lab=TOPP}
C {lab_pin.sym} 11320 0 0 1 {name=l852 lab=VSS}
T {top plates to the summing node in phase 2e} 11350 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 11300 200 0 0 {name=MSPP l=0.3u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 11320 230 0 1 {name=l853 lab=SUMP}
C {lab_pin.sym} 11280 200 0 0 {name=l854 lab=TOPSUM_B}
C {lab_pin.sym} 11320 170 0 1 {name=l855 lab=TOPP}
C {lab_pin.sym} 11320 200 0 1 {name=l856 lab=VDDA}
C {sg13g2_pr/cap_cpara.sym} 11600 0 0 0 {name=CTP model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 11600 -30 0 1 {name=l857 lab=TOPP}
C {lab_pin.sym} 11600 30 0 1 {name=l858 lab=VSS}
T {shared top plate wiring} 11620 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 11000 400 0 0 {name=MTNN l=0.3u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 11020 370 0 1 {name=l859 lab=VCM}
C {lab_pin.sym} 10980 400 0 0 {name=l860 lab=TOPCM}
C {lab_pin.sym} 11020 430 0 1 {name=l861 lab=TOPN}
C {lab_pin.sym} 11020 400 0 1 {name=l862 lab=VSS}
T {top plates to VCM in phase 1e and the reset phase 2} 11050 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 11000 600 0 0 {name=MTPN l=0.3u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 11020 630 0 1 {name=l863 lab=VCM}
C {lab_pin.sym} 10980 600 0 0 {name=l864 lab=TOPCM_B}
C {lab_pin.sym} 11020 570 0 1 {name=l865 lab=TOPN}
C {lab_pin.sym} 11020 600 0 1 {name=l866 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 11300 400 0 0 {name=MSNN l=0.3u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 11320 370 0 1 {name=l867 lab=SUMN}
C {lab_pin.sym} 11280 400 0 0 {name=l868 lab=TOPSUM}
C {lab_pin.sym} 11320 430 0 1 {name=l869 lab=TOPN}
C {lab_pin.sym} 11320 400 0 1 {name=l870 lab=VSS}
T {top plates to the summing node in phase 2e} 11350 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 11300 600 0 0 {name=MSPN l=0.3u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 11320 630 0 1 {name=l871 lab=SUMN}
C {lab_pin.sym} 11280 600 0 0 {name=l872 lab=TOPSUM_B}
C {lab_pin.sym} 11320 570 0 1 {name=l873 lab=TOPN}
C {lab_pin.sym} 11320 600 0 1 {name=l874 lab=VDDA}
C {sg13g2_pr/cap_cpara.sym} 11600 400 0 0 {name=CTN model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 11600 370 0 1 {name=l875 lab=TOPN}
C {lab_pin.sym} 11600 430 0 1 {name=l876 lab=VSS}
T {shared top plate wiring} 11620 440 0 0 0.2 0.2 {}
