WAVSTEP start-up of the integrators from outputs and summing nodes forced to a rail
* As the startup bench, but the supplies ramp in 20 ns and ideal switches hold both outputs and both
* summing nodes of each integrator at ground until the release. The run is then repeated with them held
* at VDDA. The common modes must reach VCM within 5 mV in 10 cycles from the release.

.param period=50n
.param ramp=20n
.param release=30n
.param rail=0
.csparam clock_period={period}
.csparam release_time={release}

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
xflash x2p x2n vrefp vrefn compclk dacforce dacforceval phi2 phi2_b d1 d2 d3 d4 d5 d6 d7
+ pupb1 pdn1 nupb1 ndn1 pupb2 pdn2 nupb2 ndn2 pupb3 pdn3 nupb3 ndn3 pupb4 pdn4 nupb4 ndn4 pupb5 pdn5 nupb5 ndn5 pupb6 pdn6 nupb6 ndn6 pupb7 pdn7 nupb7 ndn7
+ vdda 0 wavstep_flash

* FORCING SWITCHES
vhold hold 0 pwl(0 1 {release} 1 {release + 0.5n} 0)
vrail rail_source 0 pwl(0 0 {ramp} {rail*vdd})
.model forcing sw vt=0.5 vh=0.05 ron=10 roff=1e12
sx1p x1p rail_source hold 0 forcing
sx1n x1n rail_source hold 0 forcing
sx2p x2p rail_source hold 0 forcing
sx2n x2n rail_source hold 0 forcing
ssum1p xint1.sump rail_source hold 0 forcing
ssum1n xint1.sumn rail_source hold 0 forcing
ssum2p xint2.sump rail_source hold 0 forcing
ssum2n xint2.sumn rail_source hold 0 forcing

* MEASUREMENTS
* Read in the middle of phase 1 ten cycles after the release. The lock count samples the middle of
* every phase after the release.
.tran 0.5n 580n
.control
* ground first, then VDDA
let count = 0
while count lt 2
  if count eq 1
    alterparam rail=1
    reset
  end
  run
  let cm1 = (v(x1p) + v(x1n))/2 - v(vcm)
  let cm2 = (v(x2p) + v(x2n))/2 - v(vcm)
  let phase_length = clock_period/2
  let reading = release_time + 10*clock_period
  let reading = phase_length*(floor(reading/clock_period)*2 + 2.5)
  meas tran cm1_reading find cm1 at=$&reading
  meas tran cm2_reading find cm2 at=$&reading
  let cm1_error_mv = 1000*cm1_reading
  let cm2_error_mv = 1000*cm2_reading
  let phase = (time - phase_length/2)/phase_length
  let offset = phase - floor(phase)
  let sampled = (offset lt 0.03) + (offset gt 0.97)
  let after = time gt release_time
  let inside1 = abs(cm1) lt 5e-3
  let last_outside1 = vecmax((1 - inside1) * sampled * after * time)
  let cm1_lock_cycles = (last_outside1 + phase_length - release_time)/clock_period
  if cm1_lock_cycles lt 0
    let cm1_lock_cycles = 0
  end
  let inside2 = abs(cm2) lt 5e-3
  let last_outside2 = vecmax((1 - inside2) * sampled * after * time)
  let cm2_lock_cycles = (last_outside2 + phase_length - release_time)/clock_period
  if cm2_lock_cycles lt 0
    let cm2_lock_cycles = 0
  end
  let inside = (abs(cm1) lt 5e-3) * (abs(cm2) lt 5e-3)
  let last_outside = vecmax((1 - inside) * sampled * after * time)
  let cm_lock_cycles = (last_outside + phase_length - release_time)/clock_period
  if cm_lock_cycles lt 0
    let cm_lock_cycles = 0
  end
  if count eq 0
    echo "cm1_ground_error_mv = $&cm1_error_mv"
    echo "cm2_ground_error_mv = $&cm2_error_mv"
    echo "cm1_ground_lock_cycles = $&cm1_lock_cycles"
    echo "cm2_ground_lock_cycles = $&cm2_lock_cycles"
    echo "cm_ground_lock_cycles = $&cm_lock_cycles"
  else
    echo "cm1_vdda_error_mv = $&cm1_error_mv"
    echo "cm2_vdda_error_mv = $&cm2_error_mv"
    echo "cm1_vdda_lock_cycles = $&cm1_lock_cycles"
    echo "cm2_vdda_lock_cycles = $&cm2_lock_cycles"
    echo "cm_vdda_lock_cycles = $&cm_lock_cycles"
  end
  let count = count + 1
end
quit
.endc
.end
