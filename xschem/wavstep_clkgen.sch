v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -1200 0 0 {name=p1 lab=CLK}
C {ipin.sym} -600 -1160 0 0 {name=p2 lab=RESET}
C {ipin.sym} -600 -1120 0 0 {name=p3 lab=FORCE}
C {ipin.sym} -600 -1080 0 0 {name=p4 lab=FORCEVAL}
C {opin.sym} 3400 -1040 0 0 {name=p5 lab=PHI1}
C {opin.sym} 3400 -1000 0 0 {name=p6 lab=PHI1_B}
C {opin.sym} 3400 -960 0 0 {name=p7 lab=PHI1E}
C {opin.sym} 3400 -920 0 0 {name=p8 lab=PHI1E_B}
C {opin.sym} 3400 -880 0 0 {name=p9 lab=PHI2}
C {opin.sym} 3400 -840 0 0 {name=p10 lab=PHI2_B}
C {opin.sym} 3400 -800 0 0 {name=p11 lab=TOPCM}
C {opin.sym} 3400 -760 0 0 {name=p12 lab=TOPCM_B}
C {opin.sym} 3400 -720 0 0 {name=p13 lab=TOPSUM}
C {opin.sym} 3400 -680 0 0 {name=p14 lab=TOPSUM_B}
C {opin.sym} 3400 -640 0 0 {name=p15 lab=RESET2}
C {opin.sym} 3400 -600 0 0 {name=p16 lab=RESET2_B}
C {opin.sym} 3400 -560 0 0 {name=p17 lab=COMPCLK}
C {opin.sym} 3400 -520 0 0 {name=p18 lab=DACFORCE}
C {opin.sym} 3400 -480 0 0 {name=p19 lab=DACFORCEVAL}
C {iopin.sym} -600 -440 0 0 {name=p20 lab=VDDA}
C {iopin.sym} -600 -400 0 0 {name=p21 lab=VSS}
T {NON-OVERLAP CORE} -300 -1000 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -300 -900 0 0 {name=XCLOCK_INVERT VDD=VDDA VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -340 -900 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} -260 -900 0 1 {name=l2 lab=CLOCK_INVERTED}
T {inv_1, drives one gate input} -380 -850 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2b_2.sym} 100 -900 0 0 {name=XPHASE1_ENABLE VDD=VDDA VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 40 -920 0 0 {name=l3 lab=CLOCK_INVERTED}
C {lab_pin.sym} 40 -880 0 0 {name=l4 lab=PHASE2_FEEDBACK}
C {lab_pin.sym} 160 -900 0 1 {name=l5 lab=PHASE1_ENABLE}
T {x2 drive for five gate inputs and the delay line} 20 -850 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2b_2.sym} 100 -300 0 0 {name=XPHASE2_ENABLE VDD=VDDA VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 40 -320 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} 40 -280 0 0 {name=l7 lab=PHASE1_FEEDBACK}
C {lab_pin.sym} 160 -300 0 1 {name=l8 lab=PHASE2_ENABLE}
T {x2 drive for five gate inputs and the delay line} 20 -250 0 0 0.2 0.2 {}
T {FEEDBACK DELAYS} -300 -700 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} -300 -600 0 0 {name=XPHASE1_FEEDBACK_FIRST VDD=VDDA VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -340 -600 0 0 {name=l9 lab=PHI1_B}
C {lab_pin.sym} -260 -600 0 1 {name=l10 lab=PHASE1_FEEDBACK_MIDDLE}
T {taken from PHI1_B, the last phase 1 net to turn off} -380 -550 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} -100 -600 0 0 {name=XPHASE1_FEEDBACK_SECOND VDD=VDDA VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -140 -600 0 0 {name=l11 lab=PHASE1_FEEDBACK_MIDDLE}
C {lab_pin.sym} -60 -600 0 1 {name=l12 lab=PHASE1_FEEDBACK}
T {two sd3 stages give about 0.8 ns of non-overlap} -180 -550 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} -300 -500 0 0 {name=XPHASE2_FEEDBACK_FIRST VDD=VDDA VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -340 -500 0 0 {name=l13 lab=PHI2_B}
C {lab_pin.sym} -260 -500 0 1 {name=l14 lab=PHASE2_FEEDBACK_MIDDLE}
T {taken from PHI2_B, the last phase 2 net to turn off} -380 -450 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} -100 -500 0 0 {name=XPHASE2_FEEDBACK_SECOND VDD=VDDA VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -140 -500 0 0 {name=l15 lab=PHASE2_FEEDBACK_MIDDLE}
C {lab_pin.sym} -60 -500 0 1 {name=l16 lab=PHASE2_FEEDBACK}
T {two sd3 stages give about 0.8 ns of non-overlap} -180 -450 0 0 0.2 0.2 {}
T {EARLY PHASE DELAYS} 500 -1000 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 500 -900 0 0 {name=XPHASE1_LATE_FIRST VDD=VDDA VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 460 -900 0 0 {name=l17 lab=PHASE1_ENABLE}
C {lab_pin.sym} 540 -900 0 1 {name=l18 lab=PHASE1_LATE_MIDDLE}
T {sd3 plus sd2 hold the late phase about 0.6 ns} 420 -850 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 700 -900 0 0 {name=XPHASE1_LATE_SECOND VDD=VDDA VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 660 -900 0 0 {name=l19 lab=PHASE1_LATE_MIDDLE}
C {lab_pin.sym} 740 -900 0 1 {name=l20 lab=PHASE1_LATE}
T {sets the early margin with the stage before} 620 -850 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 500 -300 0 0 {name=XPHASE2_LATE_FIRST VDD=VDDA VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 460 -300 0 0 {name=l21 lab=PHASE2_ENABLE}
C {lab_pin.sym} 540 -300 0 1 {name=l22 lab=PHASE2_LATE_MIDDLE}
T {sd3 plus sd2 hold the late phase about 0.6 ns} 420 -250 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 700 -300 0 0 {name=XPHASE2_LATE_SECOND VDD=VDDA VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 660 -300 0 0 {name=l23 lab=PHASE2_LATE_MIDDLE}
C {lab_pin.sym} 740 -300 0 1 {name=l24 lab=PHASE2_LATE}
T {sets the early margin with the stage before} 620 -250 0 0 0.2 0.2 {}
T {PHASE 1 OUTPUTS} 1000 -1100 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 1000 -1000 0 0 {name=XPHI1_GATE VDD=VDDA VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 940 -1020 0 0 {name=l25 lab=PHASE1_ENABLE}
C {lab_pin.sym} 940 -980 0 0 {name=l26 lab=PHASE1_LATE}
C {lab_pin.sym} 1060 -1000 0 1 {name=l27 lab=PHI1_DRIVE}
T {x2 drive into inv_8 and buf_8} 920 -950 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 1500 -1000 0 0 {name=XPHI1_DRIVER VDD=VDDA VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1460 -1000 0 0 {name=l28 lab=PHI1_DRIVE}
C {lab_pin.sym} 1540 -1000 0 1 {name=l29 lab=PHI1}
T {150 fF at about 150 ps edges} 1420 -950 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_8.sym} 2000 -1000 0 0 {name=XPHI1_B_DRIVER VDD=VDDA VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1960 -1000 0 0 {name=l30 lab=PHI1_DRIVE}
C {lab_pin.sym} 2040 -1000 0 1 {name=l31 lab=PHI1_B}
T {150 fF, one stage later than PHI1} 1920 -950 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1000 -850 0 0 {name=XPHI1E_GATE VDD=VDDA VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 940 -870 0 0 {name=l32 lab=PHASE1_ENABLE}
C {lab_pin.sym} 940 -830 0 0 {name=l33 lab=VDDA}
C {lab_pin.sym} 1060 -850 0 1 {name=l34 lab=PHI1E_DRIVE}
T {B tied high, matches the TOPSUM gate delay} 920 -800 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1500 -850 0 0 {name=XPHI1E_DRIVER VDD=VDDA VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1460 -850 0 0 {name=l35 lab=PHI1E_DRIVE}
C {lab_pin.sym} 1540 -850 0 1 {name=l36 lab=PHI1E}
T {100 fF at about 160 ps edges} 1420 -800 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 2000 -850 0 0 {name=XPHI1E_B_DRIVER VDD=VDDA VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1960 -850 0 0 {name=l37 lab=PHI1E_DRIVE}
C {lab_pin.sym} 2040 -850 0 1 {name=l38 lab=PHI1E_B}
T {100 fF} 1920 -800 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 1000 -700 0 0 {name=XCOMPCLK_GATE VDD=VDDA VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 920 -740 0 0 {name=l39 lab=PHASE1_ENABLE}
C {lab_pin.sym} 920 -700 0 0 {name=l40 lab=PHASE1_LATE}
C {lab_pin.sym} 920 -660 0 0 {name=l41 lab=FORCE_STAGED_B}
C {lab_pin.sym} 1080 -700 0 1 {name=l42 lab=COMPCLK_DRIVE}
T {late phase 1 while the staged force is low} 920 -650 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1500 -700 0 0 {name=XCOMPCLK_DRIVER VDD=VDDA VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1460 -700 0 0 {name=l43 lab=COMPCLK_DRIVE}
C {lab_pin.sym} 1540 -700 0 1 {name=l44 lab=COMPCLK}
T {100 fF} 1420 -650 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 1000 -550 0 0 {name=XTOPCM_GATE VDD=VDDA VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 920 -590 0 0 {name=l45 lab=PHASE2_ENABLE}
C {lab_pin.sym} 920 -550 0 0 {name=l46 lab=RESET_LATCHED}
C {lab_pin.sym} 920 -510 0 0 {name=l47 lab=PHASE1_ENABLE}
C {lab_pin.sym} 1080 -550 0 1 {name=l48 lab=TOPCM_DRIVE}
T {early phase 1, or early phase 2 in reset} 920 -500 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1500 -550 0 0 {name=XTOPCM_DRIVER VDD=VDDA VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1460 -550 0 0 {name=l49 lab=TOPCM_DRIVE}
C {lab_pin.sym} 1540 -550 0 1 {name=l50 lab=TOPCM}
T {100 fF} 1420 -500 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 2000 -550 0 0 {name=XTOPCM_B_DRIVER VDD=VDDA VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1960 -550 0 0 {name=l51 lab=TOPCM_DRIVE}
C {lab_pin.sym} 2040 -550 0 1 {name=l52 lab=TOPCM_B}
T {100 fF} 1920 -500 0 0 0.2 0.2 {}
T {PHASE 2 OUTPUTS} 1000 -400 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 1000 -300 0 0 {name=XPHI2_GATE VDD=VDDA VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 940 -320 0 0 {name=l53 lab=PHASE2_ENABLE}
C {lab_pin.sym} 940 -280 0 0 {name=l54 lab=PHASE2_LATE}
C {lab_pin.sym} 1060 -300 0 1 {name=l55 lab=PHI2_DRIVE}
T {x2 drive into inv_8 and buf_8} 920 -250 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 1500 -300 0 0 {name=XPHI2_DRIVER VDD=VDDA VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1460 -300 0 0 {name=l56 lab=PHI2_DRIVE}
C {lab_pin.sym} 1540 -300 0 1 {name=l57 lab=PHI2}
T {150 fF at about 150 ps edges} 1420 -250 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_8.sym} 2000 -300 0 0 {name=XPHI2_B_DRIVER VDD=VDDA VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1960 -300 0 0 {name=l58 lab=PHI2_DRIVE}
C {lab_pin.sym} 2040 -300 0 1 {name=l59 lab=PHI2_B}
T {150 fF, one stage later than PHI2} 1920 -250 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1000 -150 0 0 {name=XTOPSUM_GATE VDD=VDDA VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 940 -170 0 0 {name=l60 lab=PHASE2_ENABLE}
C {lab_pin.sym} 940 -130 0 0 {name=l61 lab=RESET_LATCHED_B}
C {lab_pin.sym} 1060 -150 0 1 {name=l62 lab=TOPSUM_DRIVE}
T {early phase 2 outside reset} 920 -100 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1500 -150 0 0 {name=XTOPSUM_DRIVER VDD=VDDA VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1460 -150 0 0 {name=l63 lab=TOPSUM_DRIVE}
C {lab_pin.sym} 1540 -150 0 1 {name=l64 lab=TOPSUM}
T {100 fF} 1420 -100 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 2000 -150 0 0 {name=XTOPSUM_B_DRIVER VDD=VDDA VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1960 -150 0 0 {name=l65 lab=TOPSUM_DRIVE}
C {lab_pin.sym} 2040 -150 0 1 {name=l66 lab=TOPSUM_B}
T {100 fF} 1920 -100 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 1000 0 0 0 {name=XRESET2_GATE VDD=VDDA VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 920 -40 0 0 {name=l67 lab=PHASE2_ENABLE}
C {lab_pin.sym} 920 0 0 0 {name=l68 lab=PHASE2_LATE}
C {lab_pin.sym} 920 40 0 0 {name=l69 lab=RESET_LATCHED}
C {lab_pin.sym} 1080 0 0 1 {name=l70 lab=RESET2_DRIVE}
T {late phase 2 in reset} 920 50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1500 0 0 0 {name=XRESET2_DRIVER VDD=VDDA VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1460 0 0 0 {name=l71 lab=RESET2_DRIVE}
C {lab_pin.sym} 1540 0 0 1 {name=l72 lab=RESET2}
T {60 fF, faster than PHI2 so PHI2_B closes the loop} 1420 50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 2000 0 0 0 {name=XRESET2_B_DRIVER VDD=VDDA VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1960 0 0 0 {name=l73 lab=RESET2_DRIVE}
C {lab_pin.sym} 2040 0 0 1 {name=l74 lab=RESET2_B}
T {60 fF} 1920 50 0 0 0.2 0.2 {}
T {CONTROL LATCHES} -300 200 0 0 0.4 0.4 {}
T {The logic launches its controls on the falling edge of CLK, about 2 ns before PHI2 rises. A single latch open while PHI2 is low would pass a new control into that same PHI2. Each control therefore waits in a stage open while PHI1 is low, then in a latch open while PHI1E is high.} 900 180 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} -300 300 0 0 {name=XRESET_STAGE VDD=VDDA VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -390 320 0 0 {name=l75 lab=RESET}
C {lab_pin.sym} -390 280 0 0 {name=l76 lab=PHI1_B}
C {lab_pin.sym} -210 280 0 1 {name=l77 lab=RESET_STAGED}
T {open while PHI1 is low} -380 350 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 500 300 0 0 {name=XRESET_LATCH VDD=VDDA VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 410 320 0 0 {name=l78 lab=RESET_STAGED}
C {lab_pin.sym} 410 280 0 0 {name=l79 lab=PHI1E}
C {lab_pin.sym} 590 280 0 1 {name=l80 lab=RESET_LATCHED}
T {open while PHI1E is high, so PHI2 is low} 420 350 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 300 0 0 {name=XRESET_INVERT VDD=VDDA VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1160 300 0 0 {name=l81 lab=RESET_LATCHED}
C {lab_pin.sym} 1240 300 0 1 {name=l82 lab=RESET_LATCHED_B}
T {one gate input} 1120 350 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} -300 450 0 0 {name=XFORCE_STAGE VDD=VDDA VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -390 470 0 0 {name=l83 lab=FORCE}
C {lab_pin.sym} -390 430 0 0 {name=l84 lab=PHI1_B}
C {lab_pin.sym} -210 430 0 1 {name=l85 lab=FORCE_STAGED}
T {open while PHI1 is low} -380 500 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 550 0 0 {name=XFORCE_INVERT VDD=VDDA VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 550 0 0 {name=l86 lab=FORCE_STAGED}
C {lab_pin.sym} 40 550 0 1 {name=l87 lab=FORCE_STAGED_B}
T {one gate input} -80 600 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 500 450 0 0 {name=XFORCE_LATCH VDD=VDDA VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 410 470 0 0 {name=l88 lab=FORCE_STAGED}
C {lab_pin.sym} 410 430 0 0 {name=l89 lab=PHI1E}
C {lab_pin.sym} 590 430 0 1 {name=l90 lab=FORCE_LATCHED}
T {open while PHI1E is high, so PHI2 is low} 420 500 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 1200 450 0 0 {name=XDACFORCE_DRIVER VDD=VDDA VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1160 450 0 0 {name=l91 lab=FORCE_LATCHED}
C {lab_pin.sym} 1240 450 0 1 {name=l92 lab=DACFORCE}
T {60 fF of driver inputs} 1120 500 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} -300 650 0 0 {name=XFORCEVAL_STAGE VDD=VDDA VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -390 670 0 0 {name=l93 lab=FORCEVAL}
C {lab_pin.sym} -390 630 0 0 {name=l94 lab=PHI1_B}
C {lab_pin.sym} -210 630 0 1 {name=l95 lab=FORCEVAL_STAGED}
T {open while PHI1 is low} -380 700 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 500 650 0 0 {name=XFORCEVAL_LATCH VDD=VDDA VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 410 670 0 0 {name=l96 lab=FORCEVAL_STAGED}
C {lab_pin.sym} 410 630 0 0 {name=l97 lab=PHI1E}
C {lab_pin.sym} 590 630 0 1 {name=l98 lab=FORCEVAL_LATCHED}
T {open while PHI1E is high, so PHI2 is low} 420 700 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 1200 650 0 0 {name=XDACFORCEVAL_DRIVER VDD=VDDA VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1160 650 0 0 {name=l99 lab=FORCEVAL_LATCHED}
C {lab_pin.sym} 1240 650 0 1 {name=l100 lab=DACFORCEVAL}
T {60 fF of driver inputs} 1120 700 0 0 0.2 0.2 {}
T {WIRE LOADS} -300 850 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} -300 1000 0 0 {name=CWIRE1 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} -300 970 0 1 {name=l101 lab=PHASE1_ENABLE}
C {lab_pin.sym} -300 1030 0 1 {name=l102 lab=VSS}
T {gate fan-out across the block} -270 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -80 1000 0 0 {name=CWIRE2 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} -80 970 0 1 {name=l103 lab=PHASE2_ENABLE}
C {lab_pin.sym} -80 1030 0 1 {name=l104 lab=VSS}
T {gate fan-out across the block} -50 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 140 1000 0 0 {name=CWIRE3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 140 970 0 1 {name=l105 lab=PHASE1_LATE}
C {lab_pin.sym} 140 1030 0 1 {name=l106 lab=VSS}
T {short route} 170 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 360 1000 0 0 {name=CWIRE4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 360 970 0 1 {name=l107 lab=PHASE2_LATE}
C {lab_pin.sym} 360 1030 0 1 {name=l108 lab=VSS}
T {short route} 390 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 580 1000 0 0 {name=CWIRE5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 580 970 0 1 {name=l109 lab=PHASE1_FEEDBACK}
C {lab_pin.sym} 580 1030 0 1 {name=l110 lab=VSS}
T {short route} 610 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 1000 0 0 {name=CWIRE6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 970 0 1 {name=l111 lab=PHASE2_FEEDBACK}
C {lab_pin.sym} 800 1030 0 1 {name=l112 lab=VSS}
T {short route} 830 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1020 1000 0 0 {name=CWIRE7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1020 970 0 1 {name=l113 lab=PHI1_DRIVE}
C {lab_pin.sym} 1020 1030 0 1 {name=l114 lab=VSS}
T {short route} 1050 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1240 1000 0 0 {name=CWIRE8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1240 970 0 1 {name=l115 lab=PHI2_DRIVE}
C {lab_pin.sym} 1240 1030 0 1 {name=l116 lab=VSS}
T {short route} 1270 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -300 1150 0 0 {name=CWIRE9 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -300 1120 0 1 {name=l117 lab=PHI1E_DRIVE}
C {lab_pin.sym} -300 1180 0 1 {name=l118 lab=VSS}
T {short route} -270 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -80 1150 0 0 {name=CWIRE10 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -80 1120 0 1 {name=l119 lab=COMPCLK_DRIVE}
C {lab_pin.sym} -80 1180 0 1 {name=l120 lab=VSS}
T {short route} -50 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 140 1150 0 0 {name=CWIRE11 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 140 1120 0 1 {name=l121 lab=TOPCM_DRIVE}
C {lab_pin.sym} 140 1180 0 1 {name=l122 lab=VSS}
T {short route} 170 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 360 1150 0 0 {name=CWIRE12 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 360 1120 0 1 {name=l123 lab=TOPSUM_DRIVE}
C {lab_pin.sym} 360 1180 0 1 {name=l124 lab=VSS}
T {short route} 390 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 580 1150 0 0 {name=CWIRE13 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 580 1120 0 1 {name=l125 lab=RESET2_DRIVE}
C {lab_pin.sym} 580 1180 0 1 {name=l126 lab=VSS}
T {short route} 610 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 1150 0 0 {name=CWIRE14 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 1120 0 1 {name=l127 lab=RESET_LATCHED}
C {lab_pin.sym} 800 1180 0 1 {name=l128 lab=VSS}
T {short route} 830 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1020 1150 0 0 {name=CWIRE15 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1020 1120 0 1 {name=l129 lab=RESET_LATCHED_B}
C {lab_pin.sym} 1020 1180 0 1 {name=l130 lab=VSS}
T {short route} 1050 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1240 1150 0 0 {name=CWIRE16 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1240 1120 0 1 {name=l131 lab=FORCE_STAGED_B}
C {lab_pin.sym} 1240 1180 0 1 {name=l132 lab=VSS}
T {short route} 1270 1140 0 0 0.2 0.2 {}
