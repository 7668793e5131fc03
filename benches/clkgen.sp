clkgen phases, control latches and power
.include ../build/xschem/wavstep_clkgen.spice

* SUPPLIES
* The bench's own kit gates sit on a second source at the same voltage, so clkgen_uw holds the generator alone.
vdda VDDA 0 {vdd}
vdrivers VDD_DRIVERS 0 {vdd}

* CLOCK
* CLK rises at 5.1 ns + (k - 1) * 50 ns to start cycle k.
* Cycle 1 is the last loop cycle, cycle 2 the reset cycle, and cycles 3 and 4 carry the forced decisions n = 0 and n = 1.
vclk CLK_SOURCE 0 pulse(0 {vdd} 5n 200p 200p 24.8n 50n)
xclkbuffer CLK CLK_SOURCE VDD_DRIVERS 0 sg13g2_buf_2

* CLOCK LOAD
* Two generators once shared this clock buffer. These gates stand in for the second one's clock inputs,
* so the clock edge, and every timing against CLK, stays within 2 ps of the figures taken with it.
xclockloadinvert CLOCK_LOAD_INVERTED CLK VDD_DRIVERS 0 sg13g2_inv_1
xclockloadfirst CLOCK_LOAD_FIRST CLOCK_LOAD_INVERTED VDD_DRIVERS 0 0 sg13g2_nor2b_2
xclockloadsecond CLOCK_LOAD_SECOND CLK VDD_DRIVERS VDD_DRIVERS 0 sg13g2_nor2b_2
xclockloadwire CLOCK_LOAD_SECOND 0 cparasitic C=20f

* LATE CONTROLS
* The logic launches its controls on the falling edge of CLK. Here every control reaches the generator
* 12 ns after that edge, the window to which the logic's flow constrains its control outputs, and must
* still act in its intended cycle. An earlier control passes the same first latch in the same phase 2,
* so it acts in the same cycle.
.param late=12n
.csparam late_arrival_ns={late*1e9}
vreset RESET_SOURCE 0 pulse(0 {vdd} {30.1n + late} 200p 200p 49.8n 1u)
vforce FORCE_SOURCE 0 pulse(0 {vdd} {80.1n + late} 200p 200p 99.8n 1u)
vforceval FORCEVAL_SOURCE 0 pulse(0 {vdd} {80.1n + late} 200p 200p 49.8n 1u)
xresetbuffer RESET RESET_SOURCE VDD_DRIVERS 0 sg13g2_buf_2
xforcebuffer FORCE FORCE_SOURCE VDD_DRIVERS 0 sg13g2_buf_2
xforcevalbuffer FORCEVAL FORCEVAL_SOURCE VDD_DRIVERS 0 sg13g2_buf_2

* GENERATOR
xdut CLK RESET FORCE FORCEVAL PHI1 PHI1_B PHI1E PHI1E_B PHI2 PHI2_B TOPCM TOPCM_B TOPSUM TOPSUM_B
+ RESET2 RESET2_B COMPCLK DACFORCE DACFORCEVAL VDDA 0 wavstep_clkgen

* SWITCH LOADS
xloadphi1 PHI1 0 cparasitic C=150f
xloadphi1b PHI1_B 0 cparasitic C=150f
xloadphi1e PHI1E 0 cparasitic C=100f
xloadphi1eb PHI1E_B 0 cparasitic C=100f
xloadphi2 PHI2 0 cparasitic C=150f
xloadphi2b PHI2_B 0 cparasitic C=150f
xloadtopcm TOPCM 0 cparasitic C=100f
xloadtopcmb TOPCM_B 0 cparasitic C=100f
xloadtopsum TOPSUM 0 cparasitic C=100f
xloadtopsumb TOPSUM_B 0 cparasitic C=100f
xloadreset2 RESET2 0 cparasitic C=60f
xloadreset2b RESET2_B 0 cparasitic C=60f
xloadcompclk COMPCLK 0 cparasitic C=100f
xloaddacforce DACFORCE 0 cparasitic C=60f
xloaddacforceval DACFORCEVAL 0 cparasitic C=60f

* START
* CLK starts low, so the second latch stage holds a state that the operating point cannot choose alone.
* Despite the nodeset some latched controls come out high. PHI1E loads the staged zeros into them as
* cycle 1 begins, and a control that falls there adds no pulse to the counts.
* Both kinds of gmin stepping fail here, and source stepping finds the operating point.
* Each edge sets its own steps of 5 to 20 ps, so the print step caps only the quiet stretches.
.nodeset v(xdut.RESET_LATCHED)=0 v(xdut.FORCE_LATCHED)=0 v(xdut.FORCEVAL_LATCHED)=0
.options gminsteps=0
.tran 1n 305.1n

.control
save v(xdut.force_staged_b) v(xdut.reset_staged) v(xdut.phase1_enable) v(VDDA) v(PHI1) v(PHI1_B) v(PHI1E) v(PHI1E_B) v(PHI2) v(PHI2_B) v(TOPCM) v(TOPCM_B) v(TOPSUM) v(TOPSUM_B) v(RESET2) v(RESET2_B) v(COMPCLK) v(DACFORCE) v(DACFORCEVAL) i(vdda)
run
meas tran supply find v(VDDA) at=1n
let half = supply / 2
let low = supply * 0.1
let high = supply * 0.9

* NORMAL CYCLE, CLK FALLING AT 230.1 NS
meas tran n1_phi1 when v(PHI1)=$&half fall=1 td=229n
meas tran n1_phi1b when v(PHI1_B)=$&half rise=1 td=229n
meas tran n1_phi1e when v(PHI1E)=$&half fall=1 td=229n
meas tran n1_phi1eb when v(PHI1E_B)=$&half rise=1 td=229n
meas tran n1_compclk when v(COMPCLK)=$&half fall=1 td=229n
meas tran n1_topcm when v(TOPCM)=$&half fall=1 td=229n
meas tran n1_topcmb when v(TOPCM_B)=$&half rise=1 td=229n
meas tran n1_phi2 when v(PHI2)=$&half rise=1 td=229n
meas tran n1_phi2b when v(PHI2_B)=$&half fall=1 td=229n
meas tran n1_topsum when v(TOPSUM)=$&half rise=1 td=229n
meas tran n1_topsumb when v(TOPSUM_B)=$&half fall=1 td=229n

* NORMAL CYCLE, CLK RISING AT 255.1 NS
meas tran n2_phi2 when v(PHI2)=$&half fall=1 td=254n
meas tran n2_phi2b when v(PHI2_B)=$&half rise=1 td=254n
meas tran n2_topsum when v(TOPSUM)=$&half fall=1 td=254n
meas tran n2_topsumb when v(TOPSUM_B)=$&half rise=1 td=254n
meas tran n2_phi1 when v(PHI1)=$&half rise=1 td=254n
meas tran n2_phi1b when v(PHI1_B)=$&half fall=1 td=254n
meas tran n2_phi1e when v(PHI1E)=$&half rise=1 td=254n
meas tran n2_phi1eb when v(PHI1E_B)=$&half fall=1 td=254n
meas tran n2_compclk when v(COMPCLK)=$&half rise=1 td=254n
meas tran n2_topcm when v(TOPCM)=$&half rise=1 td=254n
meas tran n2_topcmb when v(TOPCM_B)=$&half fall=1 td=254n

* RESET CYCLE, CLK FALLING AT 80.1 NS
meas tran r1_phi1 when v(PHI1)=$&half fall=1 td=79n
meas tran r1_phi1b when v(PHI1_B)=$&half rise=1 td=79n
meas tran r1_phi1e when v(PHI1E)=$&half fall=1 td=79n
meas tran r1_compclk when v(COMPCLK)=$&half fall=1 td=79n
meas tran r1_topcm_off when v(TOPCM)=$&half fall=1 td=79n
meas tran r1_phi2 when v(PHI2)=$&half rise=1 td=79n
meas tran r1_phi2b when v(PHI2_B)=$&half fall=1 td=79n
meas tran r1_reset2 when v(RESET2)=$&half rise=1 td=79n
meas tran r1_reset2b when v(RESET2_B)=$&half fall=1 td=79n
meas tran r1_topcm_on when v(TOPCM)=$&half rise=1 td=79n

* RESET CYCLE, CLK RISING AT 105.1 NS
meas tran r2_phi2 when v(PHI2)=$&half fall=1 td=104n
meas tran r2_phi2b when v(PHI2_B)=$&half rise=1 td=104n
meas tran r2_reset2 when v(RESET2)=$&half fall=1 td=104n
meas tran r2_reset2b when v(RESET2_B)=$&half rise=1 td=104n
meas tran r2_topcm_off when v(TOPCM)=$&half fall=1 td=104n
meas tran r2_phi1 when v(PHI1)=$&half rise=1 td=104n
meas tran r2_phi1e when v(PHI1E)=$&half rise=1 td=104n
meas tran r2_topcm_on when v(TOPCM)=$&half rise=1 td=104n

* NAMED NON-OVERLAPS AND EARLY MARGINS
let nonoverlap_12_ns = (n1_phi2 - n1_phi1) * 1e9
let nonoverlap_21_ns = (n2_phi1 - n2_phi2) * 1e9
let nonoverlap_12_early_ns = (n1_topsum - n1_phi1e) * 1e9
let nonoverlap_21_early_ns = (n2_phi1e - n2_topsum) * 1e9
let early1_ns = (n1_phi1 - n1_phi1e) * 1e9
let early2_ns = (n2_phi2 - n2_topsum) * 1e9
print nonoverlap_12_ns nonoverlap_21_ns nonoverlap_12_early_ns nonoverlap_21_early_ns early1_ns early2_ns

* WORST PAIRS
* Each set holds the instants when one phase's switches finish turning off and the other's start turning on, complements included.
compose n1_off values $&n1_phi1 $&n1_phi1b $&n1_phi1e $&n1_phi1eb $&n1_compclk $&n1_topcm $&n1_topcmb
compose n1_on values $&n1_phi2 $&n1_phi2b $&n1_topsum $&n1_topsumb
compose n2_off values $&n2_phi2 $&n2_phi2b $&n2_topsum $&n2_topsumb
compose n2_on values $&n2_phi1 $&n2_phi1b $&n2_phi1e $&n2_phi1eb $&n2_compclk $&n2_topcm $&n2_topcmb
compose r1_off values $&r1_phi1 $&r1_phi1b $&r1_phi1e $&r1_compclk $&r1_topcm_off
compose r1_on values $&r1_phi2 $&r1_phi2b $&r1_reset2 $&r1_reset2b $&r1_topcm_on
compose r2_off values $&r2_phi2 $&r2_phi2b $&r2_reset2 $&r2_reset2b $&r2_topcm_off
compose r2_on values $&r2_phi1 $&r2_phi1e $&r2_topcm_on
let n1_min = vecmin(n1_on) - vecmax(n1_off)
let n2_min = vecmin(n2_on) - vecmax(n2_off)
let r1_min = vecmin(r1_on) - vecmax(r1_off)
let r2_min = vecmin(r2_on) - vecmax(r2_off)
let n1_max = vecmax(n1_on) - vecmin(n1_off)
let n2_max = vecmax(n2_on) - vecmin(n2_off)
let r1_max = vecmax(r1_on) - vecmin(r1_off)
let r2_max = vecmax(r2_on) - vecmin(r2_off)
compose shortest values $&n1_min $&n2_min $&r1_min $&r2_min
compose longest values $&n1_max $&n2_max $&r1_max $&r2_max
let nonoverlap_min_ns = vecmin(shortest) * 1e9
let nonoverlap_max_ns = vecmax(longest) * 1e9
let phi1_skew = n1_phi1b - n1_phi1
let phi2_skew = n2_phi2b - n2_phi2
compose skews values $&phi1_skew $&phi2_skew
let complement_skew_ps = vecmax(skews) * 1e12
print nonoverlap_min_ns nonoverlap_max_ns

* GATED PULSE WIDTHS
* After 50 ns the first TOPCM pulse is phase 1 of the reset cycle, the second its phase 2 and the third phase 1 of cycle 3.
meas tran reset2_width trig v(RESET2) val=$&half rise=1 td=50n targ v(RESET2) val=$&half fall=1 td=50n
meas tran topcm_reset_width trig v(TOPCM) val=$&half rise=2 td=50n targ v(TOPCM) val=$&half fall=2 td=50n
meas tran topcm_release_width trig v(TOPCM) val=$&half rise=3 td=50n targ v(TOPCM) val=$&half fall=3 td=50n
meas tran topsum_release_width trig v(TOPSUM) val=$&half rise=1 td=110n targ v(TOPSUM) val=$&half fall=1 td=110n
meas tran compclk_force_width trig v(COMPCLK) val=$&half rise=1 td=50n targ v(COMPCLK) val=$&half fall=1 td=50n
meas tran compclk_release_width trig v(COMPCLK) val=$&half rise=1 td=200n targ v(COMPCLK) val=$&half fall=1 td=200n
let reset2_width_ns = reset2_width * 1e9
compose widths values $&reset2_width $&topcm_reset_width $&topcm_release_width $&topsum_release_width $&compclk_force_width $&compclk_release_width
let gated_min_width_ns = vecmin(widths) * 1e9
print reset2_width_ns gated_min_width_ns

* PULSE COUNTS
* Cycles 1 to 6 should give 4 COMPCLK pulses, none in the forced cycles 3 and 4, with 1 RESET2, 5 TOPSUM and 7 TOPCM pulses.
let points = length(time)
let above = v(COMPCLK) gt half
let steps = above[1,points-1] - above[0,points-2]
let compclk_pulses = mean(steps gt 0.5) * (points - 1)
let above = v(RESET2) gt half
let steps = above[1,points-1] - above[0,points-2]
let reset2_pulses = mean(steps gt 0.5) * (points - 1)
let above = v(TOPSUM) gt half
let steps = above[1,points-1] - above[0,points-2]
let topsum_pulses = mean(steps gt 0.5) * (points - 1)
let above = v(TOPCM) gt half
let steps = above[1,points-1] - above[0,points-2]
let topcm_pulses = mean(steps gt 0.5) * (points - 1)
let above = v(DACFORCE) gt half
let steps = above[1,points-1] - above[0,points-2]
let dacforce_pulses = mean(steps gt 0.5) * (points - 1)
print compclk_pulses reset2_pulses topsum_pulses topcm_pulses dacforce_pulses

* DAC FORCE TIMING
* Both forced PHI2 instances must see DACFORCE high, DACFORCEVAL high in the first and low in the second.
meas tran dacforce_n0 find v(DACFORCE) at=145n
meas tran dacforce_n1 find v(DACFORCE) at=195n
meas tran dacforce_after find v(DACFORCE) at=245n
meas tran dacforceval_n0 find v(DACFORCEVAL) at=145n
meas tran dacforceval_n1 find v(DACFORCEVAL) at=195n
let dac_force_ok = (dacforce_n0 gt half) * (dacforce_n1 gt half) * (dacforce_after lt half) * (dacforceval_n0 gt half) * (dacforceval_n1 lt half)
print dac_force_ok

* EDGES AT THE LOADS, 10 TO 90 PERCENT
meas tran phi1_rise trig v(PHI1) val=$&low rise=1 td=254n targ v(PHI1) val=$&high rise=1 td=254n
meas tran phi1_fall trig v(PHI1) val=$&high fall=1 td=229n targ v(PHI1) val=$&low fall=1 td=229n
meas tran phi1b_rise trig v(PHI1_B) val=$&low rise=1 td=229n targ v(PHI1_B) val=$&high rise=1 td=229n
meas tran phi1b_fall trig v(PHI1_B) val=$&high fall=1 td=254n targ v(PHI1_B) val=$&low fall=1 td=254n
meas tran phi2_rise trig v(PHI2) val=$&low rise=1 td=229n targ v(PHI2) val=$&high rise=1 td=229n
meas tran phi2_fall trig v(PHI2) val=$&high fall=1 td=254n targ v(PHI2) val=$&low fall=1 td=254n
meas tran phi1e_rise trig v(PHI1E) val=$&low rise=1 td=254n targ v(PHI1E) val=$&high rise=1 td=254n
meas tran phi1e_fall trig v(PHI1E) val=$&high fall=1 td=229n targ v(PHI1E) val=$&low fall=1 td=229n
meas tran topsum_rise trig v(TOPSUM) val=$&low rise=1 td=229n targ v(TOPSUM) val=$&high rise=1 td=229n
meas tran topsum_fall trig v(TOPSUM) val=$&high fall=1 td=254n targ v(TOPSUM) val=$&low fall=1 td=254n
meas tran compclk_rise trig v(COMPCLK) val=$&low rise=1 td=254n targ v(COMPCLK) val=$&high rise=1 td=254n
meas tran reset2_rise trig v(RESET2) val=$&low rise=1 td=79n targ v(RESET2) val=$&high rise=1 td=79n
compose edges values $&phi1_rise $&phi1_fall $&phi1b_rise $&phi1b_fall $&phi2_rise $&phi2_fall $&phi1e_rise $&phi1e_fall $&topsum_rise $&topsum_fall $&compclk_rise $&reset2_rise
let edge_max_ps = vecmax(edges) * 1e12
print edge_max_ps complement_skew_ps

* CONTROL WINDOW
* The late controls must give the reset pulse in phase 2 of cycle 2, hold COMPCLK low through phase 1
* of cycles 3 and 4 but not of cycles 2 and 5, and force the DAC in cycles 3 and 4.
* Each margin runs from a staged control settling to the instant that would let it act a cycle late:
* the staged force against PHASE1_ENABLE, which lets COMPCLK rise, and the staged reset against PHI1_B
* closing its first latch.
meas tran late_reset2 when v(RESET2)=$&half rise=1 td=50n
meas tran late_compclk_forced max v(COMPCLK) from=105.1n to=155.1n
meas tran late_compclk_before max v(COMPCLK) from=55.1n to=80.1n
meas tran late_compclk_after max v(COMPCLK) from=205.1n to=230.1n
let late_ok = (late_reset2 gt 80.1e-9) * (late_reset2 lt 105.1e-9) * (late_compclk_forced lt low) * (late_compclk_before gt high) * (late_compclk_after gt high) * dac_force_ok
meas tran late_force_staged when v(xdut.force_staged_b)=$&half fall=1 td=80.1n
meas tran late_enable when v(xdut.phase1_enable)=$&half rise=1 td=100.1n
meas tran late_reset_staged when v(xdut.reset_staged)=$&half rise=1 td=30.1n
meas tran late_latch_closed when v(PHI1_B)=$&half fall=1 td=50.1n
let late_force_margin_ns = (late_enable - late_force_staged) * 1e9
let late_reset_margin_ns = (late_latch_closed - late_reset_staged) * 1e9
compose late_margins values $&late_force_margin_ns $&late_reset_margin_ns
let control_window_ns = late_arrival_ns + vecmin(late_margins)
print late_ok late_arrival_ns late_force_margin_ns late_reset_margin_ns control_window_ns

* POWER OVER CYCLES 5 AND 6
meas tran supply_current avg i(vdda) from=205.1n to=305.1n
let clkgen_uw = -supply_current * supply * 1e6
print clkgen_uw
.endc
.end
