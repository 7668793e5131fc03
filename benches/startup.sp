WAVSTEP start-up of the integrators, clock generator and bias
* Supply, references and common mode ramp from 0 V in 200 ns. The clock runs throughout and the
* controls hold the integrators in reset, as the logic does while START is low.

.param period=50n
.csparam clock_period={period}

* SUPPLIES AND REFERENCES
vvdda vdda_source 0 pwl(0 0 200n {vdd})
rvdda vdda_source vdda 0.5
cvdda vdda 0 1n
vrefp refp_source 0 pwl(0 0 200n {vdd/2 + 0.3})
rrefp refp_source vrefp 10
crefp vrefp 0 1n
vrefn refn_source 0 pwl(0 0 200n {vdd/2 - 0.3})
rrefn refn_source vrefn 10
crefn vrefn 0 1n
vcm cm_source 0 pwl(0 0 200n {vdd/2})
rcm cm_source vcm 100
ibias 0 ibias pwl(0 0 200n 10u)
xbias ibias ib1 ib2 0 wavstep_bias
rinp cm_source inp 50
rinn cm_source inn 50

* CLOCK AND CONTROLS
vclock clock_source 0 pulse(0 {vdd} 0 200p 200p {period/2 - 200p} {period})
xclockbuffer clk clock_source vdda 0 sg13g2_buf_4
xresetbuffer reset vdda vdda 0 sg13g2_buf_1
xforcebuffer force 0 vdda 0 sg13g2_buf_1
xclock clk reset force force phi1 phi1_b phi1e phi1e_b phi2 phi2_b topcm topcm_b topsum topsum_b
+ reset2 reset2_b compclk dacforce dacforceval vdda 0 wavstep_clkgen

* LOOP
xint1 inp inn x1p x1n vcm vrefp vrefn
+ pupb1 pdn1 nupb1 ndn1 pupb2 pdn2 nupb2 ndn2 pupb3 pdn3 nupb3 ndn3 pupb4 pdn4 nupb4 ndn4 pupb5 pdn5 nupb5 ndn5 pupb6 pdn6 nupb6 ndn6 pupb7 pdn7 nupb7 ndn7
+ phi1 phi1_b phi2 phi2_b topcm topcm_b topsum topsum_b reset2 reset2_b ib1 vdda 0 wavstep_int1
xint2 x1p x1n x2p x2n vcm vrefp vrefn
+ pupb1 pdn1 nupb1 ndn1 pupb2 pdn2 nupb2 ndn2 pupb3 pdn3 nupb3 ndn3 pupb4 pdn4 nupb4 ndn4 pupb5 pdn5 nupb5 ndn5 pupb6 pdn6 nupb6 ndn6 pupb7 pdn7 nupb7 ndn7
+ phi1 phi1_b phi2 phi2_b topcm topcm_b topsum topsum_b reset2 reset2_b ib2 vdda 0 wavstep_int2
* FLASH OFFSET
* Both integrators sit in reset, so in a run without mismatch x2 is exactly zero and comparator 4,
* whose references are both tap 14, has no input at all. At ss_fast_passives, with the first
* integrator's schematic, ngspice stopped with "timestep too small" while that comparator came out
* of metastability in the supply ramp. A real comparator has an offset, so the flash sees x2
* shifted by 1 mV, the plan's resolution figure.
vflashoffset flash_x2p x2p dc 1m
xflash flash_x2p x2n vrefp vrefn compclk dacforce dacforceval phi2 phi2_b d1 d2 d3 d4 d5 d6 d7
+ pupb1 pdn1 nupb1 ndn1 pupb2 pdn2 nupb2 ndn2 pupb3 pdn3 nupb3 ndn3 pupb4 pdn4 nupb4 ndn4 pupb5 pdn5 nupb5 ndn5 pupb6 pdn6 nupb6 ndn6 pupb7 pdn7 nupb7 ndn7
+ vdda 0 wavstep_flash

* SOLVER
* Gear at reltol 1e-3 with a 1 ns print step, as in the whole-core benches. make solver-check runs
* the same deck at the header's reltol (solver_reltol=1e-4). The setting goes through the control
* block, because a .options line with a parameter does not override the header's literal one.
.param solver_reltol=1e-3
.csparam solver_reltol={solver_reltol}

* MEASUREMENTS
* Read 1 us after the ramp, in the middle of phase 1. The lock count takes a sample in the middle of
* every phase after the ramp and counts the cycles until both common modes stay within 5 mV of VCM.
* It needs the 1 ns print step, which keeps a time point in each sample's 1.5 ns window.
* Supplies, references, bias and clock all start at 0 V, so the run starts from 0 V on every node
* instead of an operating point. It ends with the last sample window, 0.75 ns after the reading.
.tran 1n 1.2135u uic
.control
option reltol=$&solver_reltol
save v(x1p) v(x1n) v(x2p) v(x2n) v(vcm)
run
let cm1 = (v(x1p) + v(x1n))/2 - v(vcm)
let cm2 = (v(x2p) + v(x2n))/2 - v(vcm)
meas tran cm1_error find cm1 at=1.2125u
meas tran cm2_error find cm2 at=1.2125u
let cm1_error_mv = 1000*cm1_error
let cm2_error_mv = 1000*cm2_error
let cm1_error_abs_mv = abs(cm1_error_mv)
let cm2_error_abs_mv = abs(cm2_error_mv)
let cm_error_mv = max(cm1_error_abs_mv, cm2_error_abs_mv)
* lock count
let ramp_end = 200e-9
let half = $&clock_period/2
let phase = (time - half/2)/half
let offset = phase - floor(phase)
let sampled = (offset lt 0.03) + (offset gt 0.97)
let after = time gt ramp_end
let inside1 = abs(cm1) lt 5e-3
let last_outside1 = vecmax((1 - inside1) * sampled * after * time)
let cm1_lock_cycles = (last_outside1 + half - ramp_end)/$&clock_period
if cm1_lock_cycles lt 0
  let cm1_lock_cycles = 0
end
let inside2 = abs(cm2) lt 5e-3
let last_outside2 = vecmax((1 - inside2) * sampled * after * time)
let cm2_lock_cycles = (last_outside2 + half - ramp_end)/$&clock_period
if cm2_lock_cycles lt 0
  let cm2_lock_cycles = 0
end
let inside = (abs(cm1) lt 5e-3) * (abs(cm2) lt 5e-3)
let last_outside = vecmax((1 - inside) * sampled * after * time)
let cm_lock_cycles = (last_outside + half - ramp_end)/$&clock_period
if cm_lock_cycles lt 0
  let cm_lock_cycles = 0
end
echo "cm1_error_mv = $&cm1_error_mv"
echo "cm2_error_mv = $&cm2_error_mv"
echo "cm1_error_abs_mv = $&cm1_error_abs_mv"
echo "cm2_error_abs_mv = $&cm2_error_abs_mv"
echo "cm_error_mv = $&cm_error_mv"
echo "cm1_lock_cycles = $&cm1_lock_cycles"
echo "cm2_lock_cycles = $&cm2_lock_cycles"
echo "cm_lock_cycles = $&cm_lock_cycles"
quit
.endc
.end
