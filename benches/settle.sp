WAVSTEP first integrator, full-scale DAC step and reset
* The first integrator with the second as its load and the clock generator driving both. The run
* starts from a power-up, since ngspice finds no operating point at slow_cold: supplies, references
* and bias ramp from 0 V in 20 ns. Six reset cycles let both CMFB loops settle, then one loop cycle
* with m = 7 and the input at VCM steps x1 by a1 v = -0.3 V and x2 by -a2 v in phase 2 of the
* seventh cycle. The eighth cycle resets both integrators again, and the ninth shows what is left.

.param period=50n
.param ramp=20n
.csparam half={vdd/2}
.csparam upper={0.9*vdd}
.csparam ramp_end={ramp}
.csparam clock_period={period}

* LOAD BLOCKS
* The deck carries the netlists of the blocks around the first integrator, so that the drawn
* block's own configuration can list it alone. Where these blocks are listed cells, signoff puts
* its own copies in their place.
.include ../netlist/wavstep_int2.spice
.include ../build/xschem/wavstep_sampler2.spice
.include ../build/xschem/wavstep_cdac2.spice
.include ../build/xschem/wavstep_ota2.spice
.include ../build/xschem/wavstep_clkgen.spice
.include ../build/xschem/wavstep_bias.spice

* SUPPLIES AND REFERENCES
vvdda vdda_source 0 pwl(0 0 {ramp} {vdd})
rvdda vdda_source vdda 0.5
cvdda vdda 0 1n
vrefp refp_source 0 pwl(0 0 {ramp} {vdd/2 + 0.3})
rrefp refp_source vrefp 10
crefp vrefp 0 1n
vrefn refn_source 0 pwl(0 0 {ramp} {vdd/2 - 0.3})
rrefn refn_source vrefn 10
crefn vrefn 0 1n
vcm cm_source 0 pwl(0 0 {ramp} {vdd/2})
rcm cm_source vcm 100
ibias 0 ibias pwl(0 0 {ramp} 10u)
xbias ibias ib1 ib2 0 wavstep_bias

* INPUT AT VCM
rinp cm_source inp 50
rinn cm_source inn 50

* CLOCK AND CONTROLS
vclock clock_source 0 pulse(0 {vdd} 0 200p 200p {period/2 - 200p} {period})
xclockbuffer clk clock_source vdda 0 sg13g2_buf_4
* Reset cycles 1 to 6 and 8. Controls change on the falling edge of CLK and act one cycle later.
vreset reset_source 0 pwl(0 0 {ramp} {vdd} 275n {vdd} 275.2n 0 325n 0 325.2n {vdd} 375n {vdd} 375.2n 0)
xresetbuffer reset reset_source vdda 0 sg13g2_buf_1
vforce force_source 0 0
xforcebuffer force force_source vdda 0 sg13g2_buf_1
xforcevalbuffer forceval force_source vdda 0 sg13g2_buf_1
xclock clk reset force forceval phi1 phi1_b phi1e phi1e_b phi2 phi2_b topcm topcm_b topsum topsum_b
+ reset2 reset2_b compclk dacforce dacforceval vdda 0 wavstep_clkgen

* CODE m = 7 FROM KIT BUFFERS
* The flash's own DAC drivers, with every comparator output high.
.include ../build/xschem/wavstep_dacdrive.spice
vcode code_source 0 pwl(0 0 {ramp} {vdd})
xcodebuffer code code_source vdda 0 sg13g2_buf_2
xdrive code code code code code code code dacforce dacforceval phi2 phi2_b
+ pupb1 pdn1 nupb1 ndn1 pupb2 pdn2 nupb2 ndn2 pupb3 pdn3 nupb3 ndn3 pupb4 pdn4 nupb4 ndn4 pupb5 pdn5 nupb5 ndn5 pupb6 pdn6 nupb6 ndn6 pupb7 pdn7 nupb7 ndn7
+ vdda 0 wavstep_dacdrive

* INTEGRATORS
xint1 inp inn x1p x1n vcm vrefp vrefn
+ pupb1 pdn1 nupb1 ndn1 pupb2 pdn2 nupb2 ndn2 pupb3 pdn3 nupb3 ndn3 pupb4 pdn4 nupb4 ndn4 pupb5 pdn5 nupb5 ndn5 pupb6 pdn6 nupb6 ndn6 pupb7 pdn7 nupb7 ndn7
+ phi1 phi1_b phi2 phi2_b topcm topcm_b topsum topsum_b reset2 reset2_b ib1 vdda 0 wavstep_int1
xint2 x1p x1n x2p x2n vcm vrefp vrefn
+ pupb1 pdn1 nupb1 ndn1 pupb2 pdn2 nupb2 ndn2 pupb3 pdn3 nupb3 ndn3 pupb4 pdn4 nupb4 ndn4 pupb5 pdn5 nupb5 ndn5 pupb6 pdn6 nupb6 ndn6 pupb7 pdn7 nupb7 ndn7
+ phi1 phi1_b phi2 phi2_b topcm topcm_b topsum topsum_b reset2 reset2_b ib2 vdda 0 wavstep_int2

* MEASUREMENTS
* Steps are held to 50 ps, and every measure reads the waveform interpolated to 50 ps. Steps of up
* to 0.2 ns moved settle_ns at tt by 1.65 ns, because x1 recovers from the step's common-mode kick
* to within 0.1 mV of the band's edge there (doc/failures.rst).
.param step_cap=5e-11
.tran 0.05n 415n 0 {step_cap} uic
.control
run
linearize
let x1 = v(x1p) - v(x1n)
let x2 = v(x2p) - v(x2n)

* STEP
* The final value is read where TOPSUM starts to fall (90 % of the supply), before its switches
* begin to open. What the opening adds is read in the middle of the next phase 1, where x1 holds.
meas tran start when v(topsum)=$&half rise=1 from=310n
meas tran finish when v(topsum)=$&upper fall=1 from=310n
meas tran opened when v(topsum)=$&half fall=1 from=310n
meas tran before find x1 at=$&start
meas tran final find x1 at=$&finish
meas tran held find x1 at=362.5n
let outside = abs(x1 - final) gt 3e-4
let window = (time gt start) * (time lt finish)
let settle_ns = (vecmax(outside * window * time) - start) * 1e9
let step_mv = (final - before) * 1000
let opening_step_mv = (held - final) * 1000
* Design review R2: the DAC bottom plates leave the reference only after their top plates have left
* the summing node.
meas tran plates_free when v(pupb1)=$&half rise=1 from=$&opened
let dac_margin_ns = (plates_free - opened) * 1e9
print settle_ns step_mv opening_step_mv dac_margin_ns

* SECOND INTEGRATOR
* x2 takes c1 x1 - a2 v, with x1 as sampled in phase 1 and VREF at the pins. Its error at the end
* of the phase is the per-cycle error that reaches the input as 4 times itself over P.
meas tran before2 find x2 at=$&start
meas tran final2 find x2 at=$&finish
meas tran held2 find x2 at=362.5n
meas tran reference find v(vrefp) at=$&finish
meas tran reference_low find v(vrefn) at=$&finish
let target2 = before + (reference_low - reference)
let step2_mv = (final2 - before2) * 1000
let outside2 = abs(x2 - final2) gt abs(0.01 * (final2 - before2))
let settle2_ns = (vecmax(outside2 * window * time) - start) * 1e9
let error2_pct = 100 * (final2 - before2 - target2) / target2
let opening_step2_mv = (held2 - final2) * 1000
print settle2_ns step2_mv error2_pct opening_step2_mv

* RESET RESIDUE
* Each integrator's output in the middle of phase 1 after reset cycle 6 (its reset state), before
* reset cycle 8 and after it. The residue is the part of the step that the reset leaves, so the
* reset state's own offset does not count.
meas tran rest1 find x1 at=312.5n
meas tran rest2 find x2 at=312.5n
meas tran after1 find x1 at=412.5n
meas tran after2 find x2 at=412.5n
let residue1_pct = 100 * (after1 - rest1) / (held - rest1)
let residue2_pct = 100 * (after2 - rest2) / (held2 - rest2)
let residue1_abs_pct = abs(residue1_pct)
let residue2_abs_pct = abs(residue2_pct)
let rest1_mv = 1000 * rest1
let rest2_mv = 1000 * rest2
print residue1_pct residue2_pct residue1_abs_pct residue2_abs_pct rest1_mv rest2_mv

* COMMON MODE
* Output common modes at the end of the step and after the last reset, and the cycles after the
* ramp until both stay within 5 mV of VCM, sampled in the middle of every phase before the step.
let cm1 = (v(x1p) + v(x1n))/2 - v(vcm)
let cm2 = (v(x2p) + v(x2n))/2 - v(vcm)
meas tran cm1_final find cm1 at=$&finish
meas tran cm2_final find cm2 at=$&finish
meas tran cm1_after find cm1 at=412.5n
meas tran cm2_after find cm2 at=412.5n
let cm1_error_mv = 1000*cm1_final
let cm2_error_mv = 1000*cm2_final
let cm1_error_abs_mv = abs(cm1_error_mv)
let cm2_error_abs_mv = abs(cm2_error_mv)
let cm1_after_mv = 1000*cm1_after
let cm2_after_mv = 1000*cm2_after
let phase_length = clock_period/2
let phase = (time - phase_length/2)/phase_length
let offset = phase - floor(phase)
let sampled = (offset lt 0.03) + (offset gt 0.97)
let window = (time gt ramp_end) * (time lt start)
let inside1 = abs(cm1) lt 5e-3
let last_outside1 = vecmax((1 - inside1) * sampled * window * time)
let cm1_lock_cycles = (last_outside1 + phase_length - ramp_end)/clock_period
if cm1_lock_cycles lt 0
  let cm1_lock_cycles = 0
end
let inside2 = abs(cm2) lt 5e-3
let last_outside2 = vecmax((1 - inside2) * sampled * window * time)
let cm2_lock_cycles = (last_outside2 + phase_length - ramp_end)/clock_period
if cm2_lock_cycles lt 0
  let cm2_lock_cycles = 0
end
let inside = (abs(cm1) lt 5e-3) * (abs(cm2) lt 5e-3)
let last_outside = vecmax((1 - inside) * sampled * window * time)
let cm_lock_cycles = (last_outside + phase_length - ramp_end)/clock_period
if cm_lock_cycles lt 0
  let cm_lock_cycles = 0
end
echo "cm1_error_mv = $&cm1_error_mv"
echo "cm2_error_mv = $&cm2_error_mv"
echo "cm1_error_abs_mv = $&cm1_error_abs_mv"
echo "cm2_error_abs_mv = $&cm2_error_abs_mv"
echo "cm1_after_mv = $&cm1_after_mv"
echo "cm2_after_mv = $&cm2_after_mv"
echo "cm1_lock_cycles = $&cm1_lock_cycles"
echo "cm2_lock_cycles = $&cm2_lock_cycles"
echo "cm_lock_cycles = $&cm_lock_cycles"
.endc
