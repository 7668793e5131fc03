WAVSTEP first integrator, full-scale DAC step
* The first integrator with the second as its load and the clock generator driving both. The run
* starts from a power-up, since ngspice finds no operating point at slow_cold: supplies, references
* and bias ramp from 0 V in 20 ns. Six reset cycles let both CMFB loops settle, then one loop cycle
* with m = 7 and the input at VCM steps x1 by a1 v = -0.3 V in phase 2 of the seventh cycle.

.param period=50n
.param ramp=20n
.csparam half={vdd/2}
.csparam ramp_end={ramp}
.csparam clock_period={period}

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
vreset reset_source 0 pwl(0 0 {ramp} {vdd} 275n {vdd} 275.2n 0)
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
.tran 0.05n 360n 0 {step_cap} uic
.control
run
linearize
let x1 = v(x1p) - v(x1n)
meas tran start when v(topsum)=$&half rise=1 from=310n
meas tran finish when v(topsum)=$&half fall=1 from=310n
meas tran before find x1 at=$&start
meas tran final find x1 at=$&finish
let outside = abs(x1 - final) gt 3e-4
let window = (time gt start) * (time lt finish)
let settle_ns = (vecmax(outside * window * time) - start) * 1e9
let step_mv = (final - before) * 1000
* Design review R2: the DAC bottom plates leave the reference only after their top plates have left
* the summing node.
meas tran plates_free when v(pupb1)=$&half rise=1 from=$&finish
let dac_margin_ns = (plates_free - finish) * 1e9
print settle_ns step_mv dac_margin_ns
* Output common modes at the end of the step, and the cycles after the ramp until both stay within
* 5 mV of VCM, sampled in the middle of every phase before the step.
let cm1 = (v(x1p) + v(x1n))/2 - v(vcm)
let cm2 = (v(x2p) + v(x2n))/2 - v(vcm)
meas tran cm1_final find cm1 at=$&finish
meas tran cm2_final find cm2 at=$&finish
let cm1_error_mv = 1000*cm1_final
let cm2_error_mv = 1000*cm2_final
let cm1_error_abs_mv = abs(cm1_error_mv)
let cm2_error_abs_mv = abs(cm2_error_mv)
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
echo "cm1_lock_cycles = $&cm1_lock_cycles"
echo "cm2_lock_cycles = $&cm2_lock_cycles"
echo "cm_lock_cycles = $&cm_lock_cycles"
.endc
